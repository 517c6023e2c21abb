* rx: DRAM-side receiver (odt60, dqs_rx, sa_slicer) at one corner
* Prints: odt_ohm (VDDQ/2), dqsrx_delay_ps (pad crossing of Vref to dqs_t at VDD/2, worst
* edge), dqsrx_skew_ps (dqs_t against dqs_c, worst edge), dqsrx_duty_err_pct (dqs_t and
* dqs_c against the pad's own duty at Vref, worst), slicer_resolve_ps (20 mV, clk rise to q at
* VDD/2, worst polarity), iref_mv, dqsrx_i_ua, and the parked levels with en = 0. The slicer's
* aperture is benches/rx_aperture.sp, its offset benches/rx_offset.sp.
* Pads and clocks come from inverter chains of kit devices (bench phases of 50 ps edges at
* their inputs); dqs_t and dqs_c clock the two slicers inside rx_dram, and every slicer output
* carries a flop's D input (bflop).
.include $ROOT/spice/rx_dram.spice

* bench inverter, kit devices
.subckt binv a y vp vn wn=1u wp=2u ng=1
xn y a vn vn sg13_lv_nmos w={wn} l=0.13u ng={ng} m=1
xp y a vp vp sg13_lv_pmos w={wp} l=0.13u ng={ng} m=1
.ends binv
* a flop's D input: dffr's transmission gate (0.4u / 0.6u, open) into its master gate, wire
.subckt bflop d vdd vss
xn d vdd m vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xp d vss m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xa mb m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xb mb m vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
cw d vss 2f
.ends bflop

vd   vdd  0 {vdd}
vq   vddq 0 {vddq}
vr   vref 0 {0.7*vddq}
ven  en   0 {vdd}

* ---- 1) ODT: a lone odt60 with its pad held at VDDQ/2
vpo  podt 0 {vddq/2}
xodt podt vddq odt60

* ---- 2) DQS receiver in rx_dram. The DQS pad: four inverters on vddq (fan-out 4) and 27 ohm
* into the pad's 250 fF, against the 60 ohm ODT: about 40 ohm of driver, so the pad swings
* 0.39 to 1.0 VDDQ at tt (0.40 at ss_hot and ff_cold), 1 GHz, with 18 to 35 ps 20-80 % edges
* (the first bench's ideal ramps took 150 ps; the channel is left out). Each supply domain of
* rx_dram has its own source so that the receiver's current (vqrx on its input stage, vdrx on
* the rest) is read apart from the ODT and the slicers.
vqod  vqod  0 {vddq}
vqos  vqos  0 {vddq}
vqrx  vqrx  0 {vddq}
vdrx  vdrx  0 {vdd}
vdslc vdslc 0 {vdd}
vqdrv vqdrv 0 {vddq}
iir  vdd iref 100u
vph  ph 0 pulse(0 {vddq} 200p 50p 50p 450p 1n)
xd1  ph  d1 vqdrv 0 binv wn=2u wp=4u
xd2  d1  d2 vqdrv 0 binv wn=8u wp=16u ng=2
xd3  d2  d3 vqdrv 0 binv wn=32u wp=64u ng=8
xd4  d3  d4 vqdrv 0 binv wn=64u wp=128u ng=16
rds  d4  dqspad 27
cdqs dqspad 0 250f
* the DQ pad held near Vref + 0.1 V by a driver holding low through 210 ohm against the ODT
xq1  vdd dq1 vqdrv 0 binv wn=4u wp=8u
rdq  dq1 dqpad 210
cdq  dqpad 0 250f
xrx  dqpad dqspad vref iref en qr qbr qf qbf dqs_t dqs_c vqod vqos vqrx vdrx vdslc 0 rx_dram
xlr  qr  vdslc 0 bflop
xlrb qbr vdslc 0 bflop
xlf  qf  vdslc 0 bflop
xlfb qbf vdslc 0 bflop

* ---- 2b) the same receiver disabled: bias off, dqs_t parked low, dqs_c high; its own supplies
vqo  vddqo 0 {vddq}
vdo  vddo  0 {vdd}
iio  vdd irefo 100u
veo  eno 0 0
xoff dqspad vref irefo eno dqs_to dqs_co vddqo vddo 0 dqs_rx
cot  dqs_to 0 40f
coc  dqs_co 0 40f

* ---- 3) slicer resolution: +20 mV and -20 mV about Vref on alternate clk rises (1 GHz);
* q toggles on every rise. The clock: three inverters on vdd ending in 12u / 6u, like dqs_rx's
* output stage, from an inverted bench phase, plus 20 fF of wire. The input: three inverters
* ending in 64u / 128u through Rs into a pad node of 250 fF held by 27 ohm to vb, so that it
* settles at Vref +- 20 mV (Rs / (Rs + 27) = 1 - 0.04 / vdd; the last inverter's 15 to 25 ohm
* take about 0.5 mV off each side). 26 ohm at the pad, as the lane's 60 ohm ODT beside its
* 50 ohm line, take the slicer's kickback; Vref is ideal, as in the lane.
vpk  pk 0 pulse({vdd} 0 0.4n 50p 50p 450p 1n)
xk1  pk  k1 vdd 0 binv wn=1u wp=2u
xk2  k1  k2 vdd 0 binv wn=3u wp=6u
xk3  k2  ck vdd 0 binv wn=6u wp=12u ng=2
cs1  ck 0 20f
vpi  pi 0 pulse(0 {vdd} 0.75n 50p 50p 950p 2n)
xi1  pi  i1 vdd 0 binv wn=4u wp=8u
xi2  i1  i2 vdd 0 binv wn=16u wp=32u ng=4
xi3  i2  i3 vdd 0 binv wn=64u wp=128u ng=16
rsi  i3  in1 {27*(vdd/0.04-1)}
rbi  in1 vb 27
vvb  vb 0 {(0.7*vddq-0.02)/(1-0.04/vdd)}
cpi  in1 0 250f
xs1  in1 vref ck q1 qb1 vdd 0 sa_slicer
xl1  q1  vdd 0 bflop
xl1b qb1 vdd 0 bflop

.tran 1p 4n
.control
run
meas tran vsup avg v(vdd) from=1n to=2n
meas tran vqsup avg v(vddq) from=1n to=2n
let half = vsup/2
let vrf = 0.7*vqsup
* ODT
let odt = (v(vddq)[0]-v(podt)[0])/i(vpo)[0]
echo "odt_ohm = $&odt"
* DQS receiver, third and fourth periods
meas tran tpr  when v(dqspad)=$&vrf rise=1 td=1.5n
meas tran tpf  when v(dqspad)=$&vrf fall=1 td=$&tpr
* each output edge is the first one after its own pad crossing (the delay may exceed 225 ps)
let tpr2 = tpr + 1e-9
meas tran tpr3 when v(dqspad)=$&vrf rise=1 td=$&tpf
meas tran ttr  when v(dqs_t)=$&half rise=1 td=$&tpr
meas tran ttf  when v(dqs_t)=$&half fall=1 td=$&tpf
meas tran tcr  when v(dqs_c)=$&half rise=1 td=$&tpf
meas tran tcf  when v(dqs_c)=$&half fall=1 td=$&tpr
meas tran ttr2 when v(dqs_t)=$&half rise=1 td=$&tpr2
meas tran tcf2 when v(dqs_c)=$&half fall=1 td=$&tpr2
let dr = (ttr-tpr)*1e12
let df = (ttf-tpf)*1e12
let dly = dr
if df > dr
  let dly = df
end
echo "dqsrx_delay_rise_ps = $&dr"
echo "dqsrx_delay_fall_ps = $&df"
echo "dqsrx_delay_ps = $&dly"
let sk1 = abs(ttr-tcf)*1e12
let sk2 = abs(ttf-tcr)*1e12
let sk = sk1
if sk2 > sk1
  let sk = sk2
end
echo "dqsrx_skew_ps = $&sk"
* the pad's own duty at Vref (the driver's rise and fall differ a little): dqs_t's high time
* and dqs_c's low time should copy it
let dup = (tpf-tpr)/(tpr3-tpr)
let dupp = dup*100
echo "dqs_pad_duty_pct = $&dupp"
let dut = abs((ttf-ttr)/(ttr2-ttr) - dup)*100
let duc = abs((tcr-tcf)/(tcf2-tcf) - dup)*100
let du = dut
if duc > dut
  let du = duc
end
echo "dqsrx_duty_err_pct = $&du"
let v20 = 0.4*vqsup + 0.2*0.6*vqsup
let v80 = 0.4*vqsup + 0.8*0.6*vqsup
meas tran tpe trig v(dqspad) val=$&v20 rise=1 td=2n targ v(dqspad) val=$&v80 rise=1 td=2n
let tpep = tpe*1e12
echo "dqs_pad_rise_20_80_ps = $&tpep"
meas tran vpadlo min v(dqspad) from=2n to=4n
let vplo = vpadlo/vqsup
echo "dqs_pad_low_vddq = $&vplo"
let v10 = 0.1*vsup
let v90 = 0.9*vsup
meas tran tt1090r trig v(dqs_t) val=$&v10 rise=1 td=2n targ v(dqs_t) val=$&v90 rise=1 td=2n
let trt = tt1090r*1e12
echo "dqsrx_rise_10_90_ps = $&trt"
* bias and current (the receiver's two domains)
meas tran vir avg v(iref) from=2n to=4n
let virm = vir*1e3
echo "iref_mv = $&virm"
meas tran iqr avg i(vqrx) from=2n to=4n
meas tran idr avg i(vdrx) from=2n to=4n
let irx = -(iqr + idr)*1e6
echo "dqsrx_i_ua = $&irx"
meas tran vto avg v(dqs_to) from=2n to=4n
meas tran vco avg v(dqs_co) from=2n to=4n
meas tran iqo avg i(vqo) from=2n to=4n
meas tran ido avg i(vdo) from=2n to=4n
let vtom = vto*1e3
let vcom = vco*1e3
let ioff = -(iqo + ido)*1e6
echo "dqsrx_off_t_mv = $&vtom"
echo "dqsrx_off_c_mv = $&vcom"
echo "dqsrx_off_i_ua = $&ioff"
* slicer resolution: clk rises near 2.5 ns (q rises) and 3.5 ns (q falls)
meas tran tk1 when v(ck)=$&half rise=1 td=2.4n
meas tran tk2 when v(ck)=$&half rise=1 td=3.4n
meas tran tq1 when v(q1)=$&half rise=1 td=2.4n
meas tran tq2 when v(q1)=$&half fall=1 td=3.4n
let tk1e = tk1 - 50e-12
let tk2e = tk2 - 50e-12
meas tran vin1 find v(in1) at=$&tk1e
meas tran vin2 find v(in1) at=$&tk2e
let dv1 = (vin1 - vrf)*1e3
let dv2 = (vin2 - vrf)*1e3
echo "slicer_in_rise_mv = $&dv1"
echo "slicer_in_fall_mv = $&dv2"
let rr = (tq1-tk1)*1e12
let rf = (tq2-tk2)*1e12
let rs = rr
if rf > rr
  let rs = rf
end
echo "slicer_resolve_rise_ps = $&rr"
echo "slicer_resolve_fall_ps = $&rf"
echo "slicer_resolve_ps = $&rs"
.endc
.end
