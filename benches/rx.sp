* rx: DRAM-side receiver (odt60, dqs_rx, sa_slicer) at one corner
* Prints: odt_ohm (VDDQ/2), dqsrx_delay_ps (pad crossing of Vref to dqs_t at VDD/2, worst
* edge), dqsrx_skew_ps (dqs_t against dqs_c, worst edge), dqsrx_duty_err_pct (dqs_t and
* dqs_c, worst, from a 50 % pad), slicer_resolve_ps (20 mV, clk rise to q at VDD/2, worst
* polarity), iref_mv, dqsrx_i_ua, and the parked levels with en = 0. The slicer's aperture is
* benches/rx_aperture.sp, its offset benches/rx_offset.sp.
.include $ROOT/spice/rx_dram.spice

vd   vdd  0 {vdd}
vq   vddq 0 {vddq}
vr   vref 0 {0.7*vddq}
ven  en   0 {vdd}

* ---- 1) ODT: a lone odt60 with its pad held at VDDQ/2
vpo  podt 0 {vddq/2}
xodt podt vddq odt60

* ---- 2) DQS receiver in rx_dram: pad 0.4..1.0 VDDQ, 150 ps ramps, 1 GHz, crossing Vref at
* 50 % duty. Each supply domain of rx_dram has its own source so that the receiver's current
* (vqrx on its input stage, vdrx on the rest) is read apart from the ODT and the slicers.
vqod  vqod  0 {vddq}
vqos  vqos  0 {vddq}
vqrx  vqrx  0 {vddq}
vdrx  vdrx  0 {vdd}
vdslc vdslc 0 {vdd}
iir  vdd iref 100u
vdqs dqspad 0 pulse({0.4*vddq} {vddq} 200p 150p 150p 350p 1n)
vdq  dqpad  0 {0.7*vddq+0.1}
xrx  dqpad dqspad vref iref en qr qbr qf qbf dqs_t dqs_c vqod vqos vqrx vdrx vdslc 0 rx_dram

* ---- 2b) the same receiver disabled: bias off, dqs_t parked low, dqs_c high; its own supplies
vqo  vddqo 0 {vddq}
vdo  vddo  0 {vdd}
iio  vdd irefo 100u
veo  eno 0 0
xoff dqspad vref irefo eno dqs_to dqs_co vddqo vddo 0 dqs_rx
cot  dqs_to 0 40f
coc  dqs_co 0 40f

* ---- 3) slicer resolution: +20 mV and -20 mV about Vref on alternate clk rises (1 GHz,
* 40 ps clock edges like dqs_t); q toggles on every rise
vck  ck 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
vin1 in1 0 pulse({0.7*vddq+0.02} {0.7*vddq-0.02} 0.75n 10p 10p 990p 2n)
xs1  in1 vref ck q1 qb1 vdd 0 sa_slicer
cs1  ck 0 20f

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
let tpf2 = tpf + 1e-9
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
let dut = abs((ttf-ttr)/(ttr2-ttr) - 0.5)*100
let duc = abs((tcr-tcf)/(tcf2-tcf) - 0.5)*100
let du = dut
if duc > dut
  let du = duc
end
echo "dqsrx_duty_err_pct = $&du"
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
* slicer resolution: clk rises at 2.5 ns (q rises) and 3.5 ns (q falls)
meas tran tk1 when v(ck)=$&half rise=1 td=2.4n
meas tran tk2 when v(ck)=$&half rise=1 td=3.4n
meas tran tq1 when v(q1)=$&half rise=1 td=2.4n
meas tran tq2 when v(q1)=$&half fall=1 td=3.4n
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
