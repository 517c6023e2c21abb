* trim: mux4 phase trim (F7). The trim code of phase c1 is stepped through all 64 codes;
* for each code the delay from the first c1 crossing to the out rise (window W_1 opening with
* q1 = 1 after q0 = 0) is measured. Prints trim_range_ps (code 63 - code 0),
* trim_step_max_ps, trim_step_min_ps and trim_monotonic (1 when every step is > 0).
* Limits (architecture, mux4 row): range >= 36 ps at ff_cold, step <= 1.3 ps at ss_hot,
* monotonic at every corner.
* Drivers and loads as in the lane: the bench's phases (50 ps edges) through clkbuf; each data
* bit through a minimum inverter and a flop's output stage (dffr: 0.6 / 1.2 um); out and outp
* each into a predrv (DCD code 8) loaded by 700 fF, sst_drv's input (24 x 24.7 fF) and wire.
* The split bench carries sst_drv itself behind its predrivers; with 700 fF in its place its
* figures move by less than 0.01 ps at tt, and sst_drv would cost this bench about 30 minutes.
.param code=0
.subckt ddrv a y vdd vss
XMN1 n a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 n a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 y n vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
XMP2 y n vdd vdd sg13_lv_pmos w=1.2u l=0.13u ng=1 m=1
.ends ddrv
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
ven en 0 {vdd}
* bench phases: 500 MHz, 500 ps apart, 50 ps edges, each through clkbuf onto c_k
vphi0 phi0 0 pulse(0 {vdd} 0p    50p 50p 950p 2n)
vphi1 phi1 0 pulse(0 {vdd} 500p  50p 50p 950p 2n)
vphi2 phi2 0 pulse(0 {vdd} 1000p 50p 50p 950p 2n)
vphi3 phi3 0 pulse(0 {vdd} 1500p 50p 50p 950p 2n)
xcb0 phi0 c0 vdd vss clkbuf
xcb1 phi1 c1 vdd vss clkbuf
xcb2 phi2 c2 vdd vss clkbuf
xcb3 phi3 c3 vdd vss clkbuf
* data: only q1 = 1 (and p1 = 1), so out rises when W_1 opens (c1') and falls when it closes (c2')
xdq3 vss q3 vdd vss ddrv
xdq2 vss q2 vdd vss ddrv
xdq1 hi  q1 vdd vss ddrv
xdq0 vss q0 vdd vss ddrv
xdp3 vss p3 vdd vss ddrv
xdp2 vss p2 vdd vss ddrv
xdp1 hi  p1 vdd vss ddrv
xdp0 vss p0 vdd vss ddrv
* trim code of phase 1, bit by bit
vb5 t1_5 0 {vdd*floor(code/32)}
vb4 t1_4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 t1_3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 t1_2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 t1_1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 t1_0 0 {vdd*(code-2*floor(code/2))}
xdut q3 q2 q1 q0 p3 p2 p1 p0 c0 c1 c2 c3
+ vss vss vss vss vss vss  t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ vss vss vss vss vss vss  vss vss vss vss vss vss  en out outp vdd vss mux4
* next stages: the main and post predrivers (DCD code 8), each into sst_drv's input and wire
xpm out  hi vss vss vss en dmain vdd vss predrv
xpp outp hi vss vss vss en dpost vdd vss predrv
cdm dmain 0 700f
cdp dpost 0 700f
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
