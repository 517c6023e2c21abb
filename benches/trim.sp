* trim: mux4 phase trim (F7). The trim code of phase c1 is stepped through all 64 codes;
* for each code the delay from the first c1 crossing to the out rise (window W_1 opening with
* q1 = 1 after q0 = 0) is measured. Prints trim_range_ps (code 63 - code 0),
* trim_step_max_ps, trim_step_min_ps and trim_monotonic (1 when every step is > 0).
* Limits (architecture, mux4 row): range >= 36 ps at ff_cold, step <= 1.3 ps at ss_hot,
* monotonic at every corner.
.param code=0
vdd vdd 0 {vdd}
vss vss 0 0
* bench phases: 500 MHz, 250 ps apart (c_k = phi_2k), 30 ps edges
vc0 c0 0 pulse(0 {vdd} 0p    30p 30p 970p 2n)
vc1 c1 0 pulse(0 {vdd} 500p  30p 30p 970p 2n)
vc2 c2 0 pulse(0 {vdd} 1000p 30p 30p 970p 2n)
vc3 c3 0 pulse(0 {vdd} 1500p 30p 30p 970p 2n)
ven en 0 {vdd}
* data: only q1 = 1, so out rises when W_1 opens (c1') and falls when it closes (c2')
vq1 q1 0 {vdd}
vp1 p1 0 {vdd}
* trim code of phase 1, bit by bit
vb5 t1_5 0 {vdd*floor(code/32)}
vb4 t1_4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 t1_3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 t1_2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 t1_1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 t1_0 0 {vdd*(code-2*floor(code/2))}
xdut vss q2 q1 vss  vss vss p1 vss  c0 c1 c2 c3
+ vss vss vss vss vss vss  t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ vss vss vss vss vss vss  vss vss vss vss vss vss  en out outp vdd vss mux4
vq2 q2 0 0
* loads: one predrv input (15 fF) each
cl1 out 0 15f
cl2 outp 0 15f
.tran 2p 1.15n
.control
let d = vector(64)
let k = 0
while k < 64
  alterparam code = $&k
  reset
  run
  meas tran vsup avg v(vdd) from=0 to=1n
  let half = vsup/2
  meas tran tc1 when v(c1)=$&half rise=1
  meas tran tout when v(out)=$&half rise=1
  let d[k] = (tout - tc1)*1e12
  let k = k + 1
end
let st = vector(63)
let j = 0
while j < 63
  let st[j] = d[j+1] - d[j]
  let j = j + 1
end
let trim_range = d[63] - d[0]
let smax = vecmax(st)
let smin = vecmin(st)
let mono = 0
if smin > 0
  let mono = 1
end
let d0 = d[0]
echo "trim_delay0_ps = $&d0"
echo "trim_range_ps = $&trim_range"
echo "trim_step_max_ps = $&smax"
echo "trim_step_min_ps = $&smin"
echo "trim_monotonic = $&mono"
echo "trim_delays_ps: $&d"
.endc
.end
