* ser8to4, behavioural view with the transistor view's structure (cells/ser8to4.sch):
*   R[7:0] <- d[7:0] on the ld rise; H[3:0] <- R[7:4] on the ld fall; lr <- ld on c2.
*   q0 = (ld ? R0 : H0) on c2   p1 = (ld ? R0 : H0) on c3   q1 = (ld ? R1 : H1) on c3
*   p0 = (ld ? H3 : R3) on c2   q2 = (lr ? R2 : H2) on c0   p2 = (lr ? R1 : H1) on c0
*   q3 = (lr ? R3 : H3) on c1   p3 = (lr ? R2 : H2) on c1
* So p_k = q_(k-1 mod 4), p0 = bit 3 of the previous nibble. rst_n low clears every flop.
.subckt ser8to4 d7 d6 d5 d4 d3 d2 d1 d0 ld c0 c1 c2 c3 rst_n q3 q2 q1 q0 p3 p2 p1 p0 vdd vss
.model s84_adc adc_bridge (in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model s84_dac dac_bridge (out_low=0 out_high=1 t_rise=30p t_fall=30p)
.model s84_ff d_dff (clk_delay=60p reset_delay=60p rise_delay=1p fall_delay=1p)
.model s84_and d_and (rise_delay=10p fall_delay=10p)
.model s84_or d_or (rise_delay=10p fall_delay=10p)
Bi0 i0 0 v = (v(d0)-v(vss))/(v(vdd)-v(vss))
Bi1 i1 0 v = (v(d1)-v(vss))/(v(vdd)-v(vss))
Bi2 i2 0 v = (v(d2)-v(vss))/(v(vdd)-v(vss))
Bi3 i3 0 v = (v(d3)-v(vss))/(v(vdd)-v(vss))
Bi4 i4 0 v = (v(d4)-v(vss))/(v(vdd)-v(vss))
Bi5 i5 0 v = (v(d5)-v(vss))/(v(vdd)-v(vss))
Bi6 i6 0 v = (v(d6)-v(vss))/(v(vdd)-v(vss))
Bi7 i7 0 v = (v(d7)-v(vss))/(v(vdd)-v(vss))
Bi8 i8 0 v = (v(ld)-v(vss))/(v(vdd)-v(vss))
Bi9 i9 0 v = (v(c0)-v(vss))/(v(vdd)-v(vss))
Bia ia 0 v = (v(c1)-v(vss))/(v(vdd)-v(vss))
Bib ib 0 v = (v(c2)-v(vss))/(v(vdd)-v(vss))
Bic ic 0 v = (v(c3)-v(vss))/(v(vdd)-v(vss))
Bid id 0 v = (v(rst_n)-v(vss))/(v(vdd)-v(vss))
Aadc [i0 i1 i2 i3 i4 i5 i6 i7 i8 i9 ia ib ic id]
+ [dd0 dd1 dd2 dd3 dd4 dd5 dd6 dd7 dld dc0 dc1 dc2 dc3 drn] s84_adc
* capture register R on the ld rise, holding register H on the ld fall, lr = ld retimed on c3
Ar0 dd0 dld null ~drn r0 nr0 s84_ff
Ar1 dd1 dld null ~drn r1 nr1 s84_ff
Ar2 dd2 dld null ~drn r2 nr2 s84_ff
Ar3 dd3 dld null ~drn r3 nr3 s84_ff
Ar4 dd4 dld null ~drn r4 nr4 s84_ff
Ar5 dd5 dld null ~drn r5 nr5 s84_ff
Ar6 dd6 dld null ~drn r6 nr6 s84_ff
Ar7 dd7 dld null ~drn r7 nr7 s84_ff
Ah0 r4 ~dld null ~drn h0 nh0 s84_ff
Ah1 r5 ~dld null ~drn h1 nh1 s84_ff
Ah2 r6 ~dld null ~drn h2 nh2 s84_ff
Ah3 r7 ~dld null ~drn h3 nh3 s84_ff
Alr dld dc2 null ~drn lr nlr s84_ff
* selects: m0 = ld?R0:H0, m1 = ld?R1:H1, mp = ld?H3:R3, m2 = lr?R2:H2, m3 = lr?R3:H3, mq = lr?R1:H1
Xm0 r0 h0 dld m0 s84_mux
Xm1 r1 h1 dld m1 s84_mux
Xmp h3 r3 dld mp s84_mux
Xm2 r2 h2 lr m2 s84_mux
Xm3 r3 h3 lr m3 s84_mux
Xmq r1 h1 lr mq s84_mux
* retiming on c_(k+2 mod 4)
Aq0 m0 dc2 null ~drn oq0 nq0 s84_ff
Ap0 mp dc2 null ~drn op0 np0 s84_ff
Aq1 m1 dc3 null ~drn oq1 nq1 s84_ff
Ap1 m0 dc3 null ~drn op1 np1 s84_ff
Aq2 m2 dc0 null ~drn oq2 nq2 s84_ff
Ap2 mq dc0 null ~drn op2 np2 s84_ff
Aq3 m3 dc1 null ~drn oq3 nq3 s84_ff
Ap3 m2 dc1 null ~drn op3 np3 s84_ff
Adac [oq3 oq2 oq1 oq0 op3 op2 op1 op0] [n3 n2 n1 n0 m3n m2n m1n m0n] s84_dac
Bq3 q3 vss v = (v(vdd)-v(vss))*v(n3)
Bq2 q2 vss v = (v(vdd)-v(vss))*v(n2)
Bq1 q1 vss v = (v(vdd)-v(vss))*v(n1)
Bq0 q0 vss v = (v(vdd)-v(vss))*v(n0)
Bp3 p3 vss v = (v(vdd)-v(vss))*v(m3n)
Bp2 p2 vss v = (v(vdd)-v(vss))*v(m2n)
Bp1 p1 vss v = (v(vdd)-v(vss))*v(m1n)
Bp0 p0 vss v = (v(vdd)-v(vss))*v(m0n)
* y = s ? a : b
.subckt s84_mux a b s y
Aa [a s] x s84_and
Ab [b ~s] z s84_and
Ao [x z] y s84_or
.ends s84_mux
.ends ser8to4
