Gigdq dly bench: phase_dly base delay, range, step, mismatch and duty over its 5-bit code
* Figures (unit in the name): dly_base_ps (code 0, mean of the four phases), dly_range_ps (code
* 31 less code 0), dly_step_max_ps, dly_step_min_ps (monotonic if > 0), dly_mismatch_ps (largest
* spread of the four phases' delays at one code), dly_duty_pct (c0o and c1o high time at the code
* farthest from 50 %), dly_duty_err_pct (that distance). Supplies follow the corner ({vdd}).
*
* The four bench phases come through four identical clkbufs with identical loads (phase_dly and
* 30 fF of wire), so the input edges are equal and the mismatch is the cells' own. Each output
* drives mux4 (trims 0, enabled, static data, its outputs at one predrv input each) plus 110 fF:
* the two QEC replicas' phase inputs (2 x 40 fF, not built yet) and 30 fF of wire. The code counts
* 0..31, one code every 4 ns; code n is set at 4n + 1.97 ns (c0 low, between edges) and read on
* the period that starts at 4n + 4 ns, a whole period after the change.

.param tr=50p
Vdd vdd 0 {vdd}
Vss vss 0 0
Vph0 ph0 0 PULSE(0 {vdd} 0     {tr} {tr} {1n-tr} 2n)
Vph2 ph2 0 PULSE(0 {vdd} 0.5n  {tr} {tr} {1n-tr} 2n)
Vph4 ph4 0 PULSE(0 {vdd} 1.0n  {tr} {tr} {1n-tr} 2n)
Vph6 ph6 0 PULSE(0 {vdd} 1.5n  {tr} {tr} {1n-tr} 2n)
Xb0 ph0 c0 vdd vss clkbuf
Xb1 ph2 c1 vdd vss clkbuf
Xb2 ph4 c2 vdd vss clkbuf
Xb3 ph6 c3 vdd vss clkbuf
Cw0 c0 0 30f
Cw1 c1 0 30f
Cw2 c2 0 30f
Cw3 c3 0 30f

* binary code, bit i: high for codes with bit i set
Vk0 dly0 0 PULSE(0 {vdd} 5.97n  {tr} {tr} {4n-tr}  8n)
Vk1 dly1 0 PULSE(0 {vdd} 9.97n  {tr} {tr} {8n-tr}  16n)
Vk2 dly2 0 PULSE(0 {vdd} 17.97n {tr} {tr} {16n-tr} 32n)
Vk3 dly3 0 PULSE(0 {vdd} 33.97n {tr} {tr} {32n-tr} 64n)
Vk4 dly4 0 PULSE(0 {vdd} 65.97n {tr} {tr} {64n-tr} 128n)
Xdly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 c0o c1o c2o c3o vdd vss phase_dly
* each output: mux4, and two replicas (2 x 40 fF) plus 30 fF of wire
Co0 c0o 0 110f
Co1 c1o 0 110f
Co2 c2o 0 110f
Co3 c3o 0 110f
Ven en 0 {vdd}
Xmux vss vss vss vss vss vss vss vss c0o c1o c2o c3o
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss en out outp vdd vss mux4
Cmo out 0 13f
Cmp outp 0 13f

.tran 5p 131n
.control
run
meas tran vsup avg v(vdd) from=0 to=10n
let half = vsup/2
let d0 = vector(32)
let d1 = vector(32)
let d2 = vector(32)
let d3 = vector(32)
let du0 = vector(32)
let du1 = vector(32)
let n = 0
repeat 32
  let t0 = 4e-9*n + 3.97e-9
  let t1 = t0 + 0.5e-9
  let t2 = t0 + 1.0e-9
  let t3 = t0 + 1.5e-9
  meas tran a0 when v(c0)=$&half rise=1 td=$&t0
  meas tran b0 when v(c0o)=$&half rise=1 td=$&t0
  meas tran f0 when v(c0o)=$&half fall=1 td=$&t2
  meas tran a1 when v(c1)=$&half rise=1 td=$&t1
  meas tran b1 when v(c1o)=$&half rise=1 td=$&t1
  meas tran f1 when v(c1o)=$&half fall=1 td=$&t3
  meas tran a2 when v(c2)=$&half rise=1 td=$&t2
  meas tran b2 when v(c2o)=$&half rise=1 td=$&t2
  meas tran a3 when v(c3)=$&half rise=1 td=$&t3
  meas tran b3 when v(c3o)=$&half rise=1 td=$&t3
  let d0[n] = (b0 - a0)*1e12
  let d1[n] = (b1 - a1)*1e12
  let d2[n] = (b2 - a2)*1e12
  let d3[n] = (b3 - a3)*1e12
  let du0[n] = (f0 - b0)/2e-9*100
  let du1[n] = (f1 - b1)/2e-9*100
  let n = n + 1
end
let dm = (d0 + d1 + d2 + d3)/4
let base = dm[0]
let range = dm[31] - dm[0]
let stmax = 0
let stmin = 1000
let mism = 0
let duty = 50
let derr = 0
let n = 0
repeat 32
  let dmax = max(max(d0[n], d1[n]), max(d2[n], d3[n]))
  let dmin = min(min(d0[n], d1[n]), min(d2[n], d3[n]))
  if dmax - dmin gt mism
    let mism = dmax - dmin
  end
  if abs(du0[n] - 50) gt derr
    let derr = abs(du0[n] - 50)
    let duty = du0[n]
  end
  if abs(du1[n] - 50) gt derr
    let derr = abs(du1[n] - 50)
    let duty = du1[n]
  end
  if n gt 0
    let st = dm[n] - dm[n-1]
    if st gt stmax
      let stmax = st
    end
    if st lt stmin
      let stmin = st
    end
  end
  let n = n + 1
end
let dtop = dm[31]
echo "dly_base_ps = $&base"
echo "dly_max_ps = $&dtop"
echo "dly_range_ps = $&range"
echo "dly_step_max_ps = $&stmax"
echo "dly_step_min_ps = $&stmin"
echo "dly_mismatch_ps = $&mism"
echo "dly_duty_pct = $&duty"
echo "dly_duty_err_pct = $&derr"
echo "dly_curve_ps: $&dm"
.endc
.end
