* split: matched true/complement split of the mux4 phases (F5) and out/outp lock (F6).
* All trims at code 0. For each phase k, the crossing of ct_k (true) against cb_k (complement)
* at both edges in the second period; tc_skew_ps is the worst |t(ct) - t(cb)|. mux4 serialises
* the inverted post bits (outp = OR(NOT p_k AND W_k)): with p = NOT q (q = 1,1,0,1 for bits 0..3)
* out and outp carry the same bits and should cross together:
* post_skew_ps is the worst |t(outp) - t(out)| over the two edges of the second period;
* mux_delay_ps is c3 (50 %) to out rising (50 %) with trim code 0, mux_fall_delay_ps c2 to out
* falling, mux_dcd_ps their difference (the predriver's DCD trim spans only +-8 ps); a second
* run on 1010 prints mux_dcd_1010_ps (fall delay in W_1 less rise delay in W_0), and
* mux_dcd_abs_ps is the larger size of the two.
* The two replicas run beside it on the same phases, as spice/qec.spice wires them (qec_rep:
* mux4 into predrv_rep, a slice input and pform; post data low), replica A on q, B on NOT q.
* mux_out_rise_ps and mux_out_fall_ps are the worst 20-80 % of out over the three mux4s,
* mux_outp_rise_ps and mux_outp_fall_ps of the main outp (the replicas' outp is static, p = 0),
* mux_out_edge_ps the largest of the four, each edge taken in the second period or later.
* Limits: tc_skew <= 2 ps (architecture, mux4 row; F5), |mux_dcd| <= 5 ps (F9), out and outp
* 20-80 % <= 100 ps (F18), every corner.
* Drivers and loads as in the lane: the bench's phases (50 ps edges) through clkbuf; each data
* bit through a minimum inverter and a flop's output stage (dffr: 0.6 / 1.2 um); out and outp
* each into a predrv (DCD code 16) and the predrivers into sst_drv (ZQ 16/16, ffe 4) with the
* pad's 250 fF and the far end's 60 ohm to VDDQ.
.param zq_pu = 16
.param zq_pd = 16
.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/ddrv.spice
.include $ROOT/spice/qec.spice
vdd vdd 0 {vdd}
vq vddq 0 {vddq}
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
* q3 q2 q1 q0 = 1 0 1 1, p3 p2 p1 p0 = 0 1 0 0: out and outp rise in W_3, fall at the start of W_2
* (second run: q = 1010 from bit 0, p = NOT q, the pattern of F5's spread: every window's
* neighbours carry the other value)
.param b3=1 b2=0 b1=1 b0=1
vb3 sq3 0 {vdd*b3}
vb2 sq2 0 {vdd*b2}
vb1 sq1 0 {vdd*b1}
vb0 sq0 0 {vdd*b0}
vn3 sp3 0 {vdd*(1-b3)}
vn2 sp2 0 {vdd*(1-b2)}
vn1 sp1 0 {vdd*(1-b1)}
vn0 sp0 0 {vdd*(1-b0)}
xdq3 sq3 q3 vdd vss ddrv
xdq2 sq2 q2 vdd vss ddrv
xdq1 sq1 q1 vdd vss ddrv
xdq0 sq0 q0 vdd vss ddrv
xdp3 sp3 p3 vdd vss ddrv
xdp2 sp2 p2 vdd vss ddrv
xdp1 sp1 p1 vdd vss ddrv
xdp0 sp0 p0 vdd vss ddrv
xdut q3 q2 q1 q0 p3 p2 p1 p0 c0 c1 c2 c3
+ vss vss vss vss vss vss  vss vss vss vss vss vss
+ vss vss vss vss vss vss  vss vss vss vss vss vss  en out outp vdd vss mux4
* the replicas (trims 0, DCD code 16), their data through ddrv
xdra3 sq3 ra3 vdd vss ddrv
xdra2 sq2 ra2 vdd vss ddrv
xdra1 sq1 ra1 vdd vss ddrv
xdra0 sq0 ra0 vdd vss ddrv
xdrb3 sp3 rb3 vdd vss ddrv
xdrb2 sp2 rb2 vdd vss ddrv
xdrb1 sp1 rb1 vdd vss ddrv
xdrb0 sp0 rb0 vdd vss ddrv
xra ra3 ra2 ra1 ra0 c0 c1 c2 c3
+ vss vss vss vss vss vss  vss vss vss vss vss vss
+ vss vss vss vss vss vss  vss vss vss vss vss vss  hi vss vss vss vss en pfa vdd vss qec_rep
xrb rb3 rb2 rb1 rb0 c0 c1 c2 c3
+ vss vss vss vss vss vss  vss vss vss vss vss vss
+ vss vss vss vss vss vss  vss vss vss vss vss vss  hi vss vss vss vss en pfb vdd vss qec_rep
* next stages: the main and post predrivers, then the driver with its pad load
xpm out  hi vss vss vss vss en dmain vdd vss predrv
xpp outp hi vss vss vss vss en dpost vdd vss predrv
vu4 pu4 0 {vdd*(floor(zq_pu/16))}
vu3 pu3 0 {vdd*(floor(zq_pu/8) - 2*floor(zq_pu/16))}
vu2 pu2 0 {vdd*(floor(zq_pu/4) - 2*floor(zq_pu/8))}
vu1 pu1 0 {vdd*(floor(zq_pu/2) - 2*floor(zq_pu/4))}
vu0 pu0 0 {vdd*(floor(zq_pu/1) - 2*floor(zq_pu/2))}
vd4 pd4 0 {vdd*(floor(zq_pd/16))}
vd3 pd3 0 {vdd*(floor(zq_pd/8) - 2*floor(zq_pd/16))}
vd2 pd2 0 {vdd*(floor(zq_pd/4) - 2*floor(zq_pd/8))}
vd1 pd1 0 {vdd*(floor(zq_pd/2) - 2*floor(zq_pd/4))}
vd0 pd0 0 {vdd*(floor(zq_pd/1) - 2*floor(zq_pd/2))}
xdrv dmain dpost hi vss vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_drv
cpad pad 0 250f
rpad pad vddq 60
.tran 2p 4.6n
.control
run
meas tran vsup avg v(vdd) from=0 to=1n
let half = vsup/2
meas tran a0r when v(xdut.ct0)=$&half rise=2
meas tran b0f when v(xdut.cb0)=$&half fall=2
meas tran a0f when v(xdut.ct0)=$&half fall=2
meas tran b0r when v(xdut.cb0)=$&half rise=2
meas tran a1r when v(xdut.ct1)=$&half rise=2
meas tran b1f when v(xdut.cb1)=$&half fall=2
meas tran a1f when v(xdut.ct1)=$&half fall=1 from=2n
meas tran b1r when v(xdut.cb1)=$&half rise=1 from=2n
meas tran a2r when v(xdut.ct2)=$&half rise=1 from=2n
meas tran b2f when v(xdut.cb2)=$&half fall=1 from=2n
meas tran a2f when v(xdut.ct2)=$&half fall=1 from=2n
meas tran b2r when v(xdut.cb2)=$&half rise=1 from=2n
meas tran a3r when v(xdut.ct3)=$&half rise=1 from=2n
meas tran b3f when v(xdut.cb3)=$&half fall=1 from=2n
meas tran a3f when v(xdut.ct3)=$&half fall=1 from=2n
meas tran b3r when v(xdut.cb3)=$&half rise=1 from=2n
let sk = abs(vector(8))
let sk[0] = abs(a0r-b0f)*1e12
let sk[1] = abs(a0f-b0r)*1e12
let sk[2] = abs(a1r-b1f)*1e12
let sk[3] = abs(a1f-b1r)*1e12
let sk[4] = abs(a2r-b2f)*1e12
let sk[5] = abs(a2f-b2r)*1e12
let sk[6] = abs(a3r-b3f)*1e12
let sk[7] = abs(a3f-b3r)*1e12
let tcs = vecmax(sk)
meas tran o1 when v(out)=$&half rise=1 from=2n
meas tran p1 when v(outp)=$&half rise=1 from=2n
meas tran o2 when v(out)=$&half fall=1 from=2n
meas tran p2 when v(outp)=$&half fall=1 from=2n
let ps = abs(vector(2))
let ps[0] = abs(p1-o1)*1e12
let ps[1] = abs(p2-o2)*1e12
let pss = vecmax(ps)
* c3 to out through W_3 in the second period (out low in W_2 before it)
meas tran tc3 when v(c3)=$&half rise=2
meas tran o0 when v(out)=$&half rise=1 from=$&tc3
let dmux = (o0 - tc3)*1e12
echo "tc_skew_ps = $&tcs"
echo "post_skew_ps = $&pss"
* the fall: c2 (second period) to out falling as W_2 (data 0) opens
meas tran tc2 when v(c2)=$&half rise=2
let dmuxf = (o2 - tc2)*1e12
let mdcd = dmuxf - dmux
echo "mux_delay_ps = $&dmux"
echo "mux_fall_delay_ps = $&dmuxf"
echo "mux_dcd_ps = $&mdcd"
let sg = vector(8)
let sg[0] = (a0r-b0f)*1e12
let sg[1] = (a0f-b0r)*1e12
let sg[2] = (a1r-b1f)*1e12
let sg[3] = (a1f-b1r)*1e12
let sg[4] = (a2r-b2f)*1e12
let sg[5] = (a2f-b2r)*1e12
let sg[6] = (a3r-b3f)*1e12
let sg[7] = (a3f-b3r)*1e12
echo "tc_skews_ps (true - complement; rise, fall per phase): $&sg"
* out and outp edges (20-80 %), second period on
let lo = vsup*0.2
let hi = vsup*0.8
meas tran eor1 when v(out)=$&lo rise=1 from=2n
meas tran eor2 when v(out)=$&hi rise=1 from=2n
meas tran eof1 when v(out)=$&hi fall=1 from=2n
meas tran eof2 when v(out)=$&lo fall=1 from=2n
meas tran epr1 when v(outp)=$&lo rise=1 from=2n
meas tran epr2 when v(outp)=$&hi rise=1 from=2n
meas tran epf1 when v(outp)=$&hi fall=1 from=2n
meas tran epf2 when v(outp)=$&lo fall=1 from=2n
meas tran ear1 when v(xra.o)=$&lo rise=1 from=2n
meas tran ear2 when v(xra.o)=$&hi rise=1 from=2n
meas tran eaf1 when v(xra.o)=$&hi fall=1 from=2n
meas tran eaf2 when v(xra.o)=$&lo fall=1 from=2n
meas tran ebr1 when v(xrb.o)=$&lo rise=1 from=2n
meas tran ebr2 when v(xrb.o)=$&hi rise=1 from=2n
meas tran ebf1 when v(xrb.o)=$&hi fall=1 from=2n
meas tran ebf2 when v(xrb.o)=$&lo fall=1 from=2n
let eor = max(max(eor2-eor1, ear2-ear1), ebr2-ebr1)*1e12
let eof = max(max(eof2-eof1, eaf2-eaf1), ebf2-ebf1)*1e12
let epr = (epr2-epr1)*1e12
let epf = (epf2-epf1)*1e12
let eall = max(max(eor, eof), max(epr, epf))
echo "mux_out_rise_ps = $&eor"
echo "mux_out_fall_ps = $&eof"
echo "mux_outp_rise_ps = $&epr"
echo "mux_outp_fall_ps = $&epf"
echo "mux_out_edge_ps = $&eall"
let ed = vector(6)
let ed[0] = (eor2-eor1)*1e12
let ed[1] = (eof2-eof1)*1e12
let ed[2] = (ear2-ear1)*1e12
let ed[3] = (eaf2-eaf1)*1e12
let ed[4] = (ebr2-ebr1)*1e12
let ed[5] = (ebf2-ebf1)*1e12
echo "mux_out_edges_ps (main, replica A, replica B; rise, fall): $&ed"
set mdcdA = $&mdcd
* 1010: rise as W_0 opens (c0), fall as W_1 opens (c1), second period
alterparam b3 = 0
alterparam b2 = 1
alterparam b1 = 0
alterparam b0 = 1
reset
run
meas tran vsupb avg v(vdd) from=0 to=1n
let halfb = vsupb/2
meas tran tc0b when v(c0)=$&halfb rise=2
meas tran tc1b when v(c1)=$&halfb rise=2
meas tran orb when v(out)=$&halfb rise=1 from=$&tc0b
meas tran ofb when v(out)=$&halfb fall=1 from=$&tc1b
let drb = (orb - tc0b)*1e12
let dfb = (ofb - tc1b)*1e12
let mdcdb = dfb - drb
echo "mux_delay_1010_ps = $&drb"
echo "mux_fall_delay_1010_ps = $&dfb"
echo "mux_dcd_1010_ps = $&mdcdb"
let mdabs = max(abs($mdcdA), abs(mdcdb))
echo "mux_dcd_abs_ps = $&mdabs"
.endc
.end
