Gigdq clk bench: clkdiv, ser8to4 and clkbuf at one corner (phase_dly: benches/dly.sp)
* Figures (unit in the name): clkdiv_ld_delay_ps (c0 rise to ld rise), clkdiv_ld_fall_delay_ps
* (c0 rise to ld fall), clkdiv_clk125_delay_ps (each on the divider's third ld period),
* ser_errors, ser_setup_slack_ps (and per path), clkbuf_rise_ps, clkbuf_fall_ps (20-80 % into
* 200 fF, third period), clkbuf_delay_ps.
* Supplies follow the corner ({vdd}); models come from signoff.
* As in tx_dq, the phase nets feed ser8to4 and phase_dly (code 7), whose outputs clock mux4;
* ser8to4's q and p feed mux4 (trims 0), whose outputs see one predrv input each (13 fF). The
* data words come through ddrv (spice/ddrv.spice, a flop's output stage) from the bench words.
*
* Timing: c0 rises at 0, 2, 4 ns ...; rst_n rises at 1.5 ns (c0 low), so ld rises on the c0 rise
* at 2 ns (word 0), 6 ns (word 1), 10 ns (word 2) and 14 ns (word 3). The data change 600 ps
* after each of those c0 rises (launch on ld, capture on the next ld). Word k's bits 0..3 leave
* in [tL+2, tL+4) ns and 4..7 in [tL+4, tL+6) ns: the serial bit n (n = 0 for word 1 bit 0) is
* checked on q(n mod 4) and, as its post bit, bit n-1 on p(n mod 4), at the middle of its
* window, 8.25 + 0.5 n ns. Words (d7..d0): W0 = 0101 0101 (the divider's and the flops' first
* period, unchecked but for its last bit), W1 = 1000 1010, W2 = 0111 0111, W3 = 1100 0101; bit
* before W1 = W0.d7 = 0. They set up the critical transitions measured for the setup slack, each
* on the third ld period or later:
*   a) word 2, ld rise -> R0 -> m0 (H0 = W1.d4 = 0 to R0 = W2.d0 = 1) against c2 at 11 ns;
*   b) word 3, ld fall -> H0 update -> m0 (R0 = W3.d0 = 1, old H0 = W2.d4 = 1, new H0 = W3.d4 = 0)
*      against c2 at 17 ns;
*   c) word 2, lr rise on c2 -> m2 (H2 = W1.d6 = 0 to R2 = W2.d2 = 1) against c0 at 12 ns.

.param tr=50p
Vdd vdd 0 {vdd}
Vss vss 0 0

* ideal bench phases: 500 MHz, 50 % duty, 50 ps edges; c_k = phi_2k
Vph0 ph0 0 PULSE(0 {vdd} 0     {tr} {tr} {1n-tr} 2n)
Vph2 ph2 0 PULSE(0 {vdd} 0.5n  {tr} {tr} {1n-tr} 2n)
Vph4 ph4 0 PULSE(0 {vdd} 1.0n  {tr} {tr} {1n-tr} 2n)
Vph6 ph6 0 PULSE(0 {vdd} 1.5n  {tr} {tr} {1n-tr} 2n)
* the lane's phase buffers, each loaded by its blocks and 30 fF of wire
Xb0 ph0 c0 vdd vss clkbuf
Xb1 ph2 c1 vdd vss clkbuf
Xb2 ph4 c2 vdd vss clkbuf
Xb3 ph6 c3 vdd vss clkbuf
* 30 fF of wire on each phase net; phase_dly at the lane's launch code 7, into mux4
Cw0 c0 0 30f
Cw1 c1 0 30f
Cw2 c2 0 30f
Cw3 c3 0 30f
Vk4 dly4 0 0
Vk3 dly3 0 0
Vk2 dly2 0 {vdd}
Vk1 dly1 0 {vdd}
Vk0 dly0 0 {vdd}
Xdly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 cd0 cd1 cd2 cd3 vdd vss phase_dly
* a separate clkbuf at its full 200 fF load for the edge figures
Xbm ph0 cbo vdd vss clkbuf
Ccb cbo 0 200f

* reset, released while c0 is low
Vrst rst_n 0 PWL(0 0 1.5n 0 {1.5n+tr} {vdd})

* clkdiv: ld to ser8to4 plus 30 fF of wire; clk125 left with 10 fF
Xdiv c0 rst_n ld clk125 vdd vss clkdiv
Cld ld 0 30f
Cck clk125 0 10f

* data words, changing 600 ps after the c0 rises that make ld rise (2, 6, 10 ns): the logic
* launches on ld, so its data move at least its clock-to-q after ld, which lags c0 by clkdiv
.param ta=2.6n tb=6.6n tc=10.6n
.include $ROOT/spice/ddrv.spice
Vd0 a0 0 PWL(0 {vdd} {ta} {vdd} {ta+tr} 0 {tb} 0 {tb+tr} {vdd})
Vd1 a1 0 PWL(0 0 {ta} 0 {ta+tr} {vdd} {tc} {vdd} {tc+tr} 0)
Vd2 a2 0 PWL(0 {vdd} {ta} {vdd} {ta+tr} 0 {tb} 0 {tb+tr} {vdd})
Vd3 a3 0 PWL(0 0 {ta} 0 {ta+tr} {vdd} {tb} {vdd} {tb+tr} 0)
Vd4 a4 0 PWL(0 {vdd} {ta} {vdd} {ta+tr} 0 {tb} 0 {tb+tr} {vdd} {tc} {vdd} {tc+tr} 0)
Vd5 a5 0 PWL(0 0 {tb} 0 {tb+tr} {vdd} {tc} {vdd} {tc+tr} 0)
Vd6 a6 0 PWL(0 {vdd} {ta} {vdd} {ta+tr} 0 {tb} 0 {tb+tr} {vdd})
Vd7 a7 0 PWL(0 0 {ta} 0 {ta+tr} {vdd} {tb} {vdd} {tb+tr} 0 {tc} 0 {tc+tr} {vdd})
Xa0 a0 d0 vdd vss ddrv
Xa1 a1 d1 vdd vss ddrv
Xa2 a2 d2 vdd vss ddrv
Xa3 a3 d3 vdd vss ddrv
Xa4 a4 d4 vdd vss ddrv
Xa5 a5 d5 vdd vss ddrv
Xa6 a6 d6 vdd vss ddrv
Xa7 a7 d7 vdd vss ddrv
Xser d7 d6 d5 d4 d3 d2 d1 d0 ld c0 c1 c2 c3 rst_n q3 q2 q1 q0 p3 p2 p1 p0 vdd vss ser8to4
* each output: mux4 plus 10 fF of wire; mux4 at trims 0, enabled
Cq3 q3 0 10f
Cq2 q2 0 10f
Cq1 q1 0 10f
Cq0 q0 0 10f
Cp3 p3 0 10f
Cp2 p2 0 10f
Cp1 p1 0 10f
Cp0 p0 0 10f
Ven en 0 {vdd}
Xmux q3 q2 q1 q0 p3 p2 p1 p0 cd0 cd1 cd2 cd3
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss en out outp vdd vss mux4
Co out 0 13f
Cop outp 0 13f

.tran 10p 20.5n
.control
run
meas tran vsup avg v(vdd) from=0 to=10n
let half = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup

* clkdiv, on a running divider: c0 rise at 10 ns (50 %) to ld's third rise and clk125's second,
* c0 rise at 12 ns to ld's third fall (the first ld rise, at 2 ns, comes out of reset)
meas tran t_c0_6 when v(c0)=$&half rise=6
meas tran t_ld_3 when v(ld)=$&half rise=1 td=9.9n
meas tran t_ck_2 when v(clk125)=$&half rise=1 td=9.9n
meas tran t_c0_7 when v(c0)=$&half rise=7
meas tran t_ld_f when v(ld)=$&half fall=1 td=11.9n
let ldd = (t_ld_3 - t_c0_6)*1e12
let ldf = (t_ld_f - t_c0_7)*1e12
let ckd = (t_ck_2 - t_c0_6)*1e12
echo "clkdiv_ld_delay_ps = $&ldd"
echo "clkdiv_ld_fall_delay_ps = $&ldf"
echo "clkdiv_clk125_delay_ps = $&ckd"

* ser8to4 function: the serial stream s(0) = bit before word 1, s(1..24) = words 1..3
compose s values 0 0 1 0 1 0 0 0 1 1 1 1 0 1 1 1 0 1 0 1 0 0 0 1 1
let nerr = 0
let n = 0
repeat 24
  let tm = 8.25e-9 + 0.5e-9*n
  let k = n - 4*floor(n/4)
  if k = 0
    meas tran vq find v(q0) at=$&tm
    meas tran vp find v(p0) at=$&tm
  end
  if k = 1
    meas tran vq find v(q1) at=$&tm
    meas tran vp find v(p1) at=$&tm
  end
  if k = 2
    meas tran vq find v(q2) at=$&tm
    meas tran vp find v(p2) at=$&tm
  end
  if k = 3
    meas tran vq find v(q3) at=$&tm
    meas tran vp find v(p3) at=$&tm
  end
  let errq = abs((vq gt half) - s[n+1])
  let errp = abs((vp gt half) - s[n])
  let nerr = nerr + errq + errp
  let n = n + 1
end
echo "ser_errors = $&nerr"

* setup slack: retiming clock edge minus the arrival of the flop's data (50 % crossings)
meas tran t_ma when v(xser.m0)=$&half rise=1 td=10n
meas tran t_ea when v(c2)=$&half rise=1 td=10.5n
meas tran t_mb when v(xser.m0)=$&half fall=1 td=16n
meas tran t_eb when v(c2)=$&half rise=1 td=16.5n
meas tran t_mc when v(xser.m2)=$&half rise=1 td=11n
meas tran t_ec when v(c0)=$&half rise=1 td=11.5n
let sa = (t_ea - t_ma)*1e12
let sb = (t_eb - t_mb)*1e12
let sc = (t_ec - t_mc)*1e12
let slack = sa
if sb lt slack
  let slack = sb
end
if sc lt slack
  let slack = sc
end
echo "ser_slack_r_path_ps = $&sa"
echo "ser_slack_h_path_ps = $&sb"
echo "ser_slack_lr_path_ps = $&sc"
echo "ser_setup_slack_ps = $&slack"

* clkbuf at 200 fF: 20-80 % edges, third period
meas tran t_r20 when v(cbo)=$&lo rise=3
meas tran t_r80 when v(cbo)=$&hi rise=3
meas tran t_f80 when v(cbo)=$&hi fall=3
meas tran t_f20 when v(cbo)=$&lo fall=3
meas tran t_ai when v(ph0)=$&half rise=3
meas tran t_ao when v(cbo)=$&half rise=3
let cbr = (t_r80 - t_r20)*1e12
let cbf = (t_f20 - t_f80)*1e12
let cbd = (t_ao - t_ai)*1e12
echo "clkbuf_rise_ps = $&cbr"
echo "clkbuf_fall_ps = $&cbf"
echo "clkbuf_delay_ps = $&cbd"
.endc
.end
