* split: matched true/complement split of the mux4 phases (F5) and out/outp lock (F6).
* All trims at code 0. For each phase k, the crossing of ct_k (true) against cb_k (complement)
* at both edges in the second period; tc_skew_ps is the worst |t(ct) - t(cb)|. mux4 serialises
* the inverted post bits (outp = OR(NOT p_k AND W_k)): with p = NOT q (q = 1,1,0,1 for bits 0..3)
* out and outp carry the same bits and should cross together:
* post_skew_ps is the worst |t(outp) - t(out)| over the two edges of the second period;
* mux_delay_ps is c3 (50 %) to out rising (50 %) with trim code 0, mux_fall_delay_ps c2 to out
* falling, mux_dcd_ps their difference (the predriver's DCD trim spans only +-8 ps).
* Limits (architecture, mux4 row): tc_skew <= 2 ps at every corner.
vdd vdd 0 {vdd}
vss vss 0 0
vc0 c0 0 pulse(0 {vdd} 0p    30p 30p 970p 2n)
vc1 c1 0 pulse(0 {vdd} 500p  30p 30p 970p 2n)
vc2 c2 0 pulse(0 {vdd} 1000p 30p 30p 970p 2n)
vc3 c3 0 pulse(0 {vdd} 1500p 30p 30p 970p 2n)
ven en 0 {vdd}
vhi hi 0 {vdd}
* q3 q2 q1 q0 = 1 0 1 1, p3 p2 p1 p0 = 0 1 0 0: out and outp rise in W_3, fall at the start of W_2
xdut hi vss hi hi  vss hi vss vss  c0 c1 c2 c3
+ vss vss vss vss vss vss  vss vss vss vss vss vss
+ vss vss vss vss vss vss  vss vss vss vss vss vss  en out outp vdd vss mux4
cl1 out 0 15f
cl2 outp 0 15f
.tran 2p 4.2n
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
* c3 to out through W_3 in the first period (out low in W_2 before it)
meas tran tc3 when v(c3)=$&half rise=1
meas tran o0 when v(out)=$&half rise=1 from=1.6n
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
.endc
.end
