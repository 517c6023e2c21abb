* trim: mux4 phase trim in periodic operation (F7, F14, F22). Prints, for phase c1's 64 codes,
* from c1 (50 %) to out (50 %) at boundary 1: trim_range_rise_ps and trim_range_fall_ps (code 63
* less code 0), trim_range_ps (the smaller), trim_step_max_ps and trim_step_min_ps (both edges),
* trim_monotonic (1 when every step of both edges is > 0) and trim_edge_match_ps (the largest
* |rise(k) - rise(0) - fall(k) + fall(0)|).
* Limits: range >= 30.1 ps (locked) and >= 36 ps at ff_cold, step <= 1.3 ps at ss_hot,
* monotonic, edge match <= 0.5 ps, every corner.
* Data alternate period by period through ddrv (q0 q1 = 0 1, then 1 0; p as q; q2 = q3 = 0), so
* out rises at c1 in one period and falls at c1 in the next. Phase c1's code counts up once every
* two periods, its bits from pulse sources (50 ps edges) switching while c1 is low; each code's
* rising edge is timed in its first period, its falling edge in the second, the clocks running two
* periods before code 0. Holding each code four periods moves no delay by more than 0.003 ps (tt).
* Drivers and loads as in the lane: the phases (50 ps edges) through clkbuf; each data bit
* through ddrv; out and outp each into a predrv (DCD code 16) loaded by 700 fF, sst_drv's input
* (24 x 24.7 fF) and wire.
.include $ROOT/spice/ddrv.spice
.param tp=2n hold=2 tc={hold*tp} ts={2*tp-100p}
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
ven en 0 {vdd}
vhold hold 0 {hold}
vphi0 phi0 0 pulse(0 {vdd} 0p    50p 50p 950p {tp})
vphi1 phi1 0 pulse(0 {vdd} 500p  50p 50p 950p {tp})
vphi2 phi2 0 pulse(0 {vdd} 1000p 50p 50p 950p {tp})
vphi3 phi3 0 pulse(0 {vdd} 1500p 50p 50p 950p {tp})
xcb0 phi0 c0 vdd vss clkbuf
xcb1 phi1 c1 vdd vss clkbuf
xcb2 phi2 c2 vdd vss clkbuf
xcb3 phi3 c3 vdd vss clkbuf
* data: q1 = 1 in the periods whose c0 edge falls at 4n, 8n, ..., changing 0.4 ns after c2
vw1 w1 0 pulse({vdd} 0 1.4n 50p 50p {tp-50p} {2*tp})
vw0 w0 0 pulse(0 {vdd} 1.4n 50p 50p {tp-50p} {2*tp})
xdq1 w1 q1 vdd vss ddrv
xdq0 w0 q0 vdd vss ddrv
xdp1 w1 p1 vdd vss ddrv
xdp0 w0 p0 vdd vss ddrv
* phase c1's code: a binary counter, one count every tc, bits changing 0.4 ns after c1 falls
vb5 t5 0 pulse(0 {vdd} {ts+32*tc-25p} 50p 50p {32*tc-50p} {64*tc})
vb4 t4 0 pulse(0 {vdd} {ts+16*tc-25p} 50p 50p {16*tc-50p} {32*tc})
vb3 t3 0 pulse(0 {vdd} {ts+8*tc-25p}  50p 50p {8*tc-50p}  {16*tc})
vb2 t2 0 pulse(0 {vdd} {ts+4*tc-25p}  50p 50p {4*tc-50p}  {8*tc})
vb1 t1 0 pulse(0 {vdd} {ts+2*tc-25p}  50p 50p {2*tc-50p}  {4*tc})
vb0 t0 0 pulse(0 {vdd} {ts+tc-25p}    50p 50p {tc-50p}    {2*tc})
xdut vss vss q1 q0 vss vss p1 p0 c0 c1 c2 c3
+ vss vss vss vss vss vss  t5 t4 t3 t2 t1 t0
+ vss vss vss vss vss vss  vss vss vss vss vss vss  en out outp vdd vss mux4
xpm out  hi vss vss vss vss en dmain vdd vss predrv
xpp outp hi vss vss vss vss en dpost vdd vss predrv
cdm dmain 0 700f
cdp dpost 0 700f
.option klu
.save v(c1) v(out)
* each delay a trig/targ difference: a time near 250 ns keeps 0.1 ps in meas's 7 digits; oa
* and ob cleared before each code, so a failed meas shows as a step, never as the last code's
* 10 ps steps at most: the steps within 0.01 ps of 2 ps steps' at tt
.tran 10p {ts+64*tc+0.2n}
.control
run
rusage traniter tranpoints
let half = @vdd[dc]/2
let h = @vhold[dc]
let dr = vector(64)
let df = vector(64)
let k = 0
while k < 64
  let n = (k + 1)*h + 1
  let m = n + 1
  let oa = 0
  let ob = 0
  meas tran ta when v(c1)=$&half rise=$&n
  meas tran tb when v(c1)=$&half rise=$&m
  meas tran oa trig v(c1) val=$&half rise=$&n targ v(out) val=$&half td=$&ta rise=1
  meas tran ob trig v(c1) val=$&half rise=$&m targ v(out) val=$&half td=$&tb fall=1
  let dr[k] = oa*1e12
  let df[k] = ob*1e12
  let k = k + 1
end
let sr = vector(63)
let sf = vector(63)
let em = vector(64)
let j = 0
while j < 64
  let em[j] = abs(dr[j] - dr[0] - df[j] + df[0])
  if j < 63
    let sr[j] = dr[j+1] - dr[j]
    let sf[j] = df[j+1] - df[j]
  end
  let j = j + 1
end
let rr = dr[63] - dr[0]
let rf = df[63] - df[0]
let rng = min(rr, rf)
let smax = max(vecmax(sr), vecmax(sf))
let smin = min(vecmin(sr), vecmin(sf))
let mono = 0
if smin > 0
  let mono = 1
end
let emax = vecmax(em)
let d0r = dr[0]
let d0f = df[0]
echo "trim_delay0_rise_ps = $&d0r"
echo "trim_delay0_fall_ps = $&d0f"
echo "trim_range_rise_ps = $&rr"
echo "trim_range_fall_ps = $&rf"
echo "trim_range_ps = $&rng"
echo "trim_step_max_ps = $&smax"
echo "trim_step_min_ps = $&smin"
echo "trim_monotonic = $&mono"
echo "trim_edge_match_ps = $&emax"
let drr = dr - d0r
let dff = df - d0f
echo "trim_rise_less_code0_ps: $&drr"
echo "trim_fall_less_code0_ps: $&dff"
.endc
.end
