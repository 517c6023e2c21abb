* mux4 (behavioural view): quarter-rate 4:1 mux for main (out) and post (outp) bits
* through one set of trimmed phases. Same ports as cells/mux4.sch.
*   c'_k = c_k delayed by td0 + code_k * tstep  (code_k = t_k5..t_k0, binary, 0 = least delay)
*   W_k  = c'_k AND NOT c'_(k+1)   (c'_4 = c'_0)
*   out  = OR_k (q_k AND W_k),  outp = OR_k (NOT p_k AND W_k)  (outp serialises the inverted post bits)
*   en = 0 parks every phase low, so out and outp stay low.
* A phase delay is exact: a 1 V/ns ramp starts at each input edge (one ramp for the rise,
* one for the fall) and the phase flips when the ramp passes (td0 + code*tstep) * 1 V/ns.
* td0 and tstep follow the tt figures of the transistor view: c-to-out 247 ps (benches/split.sp
* mux_delay_ps, second pass), 0.815 ps a code (benches/trim.sp codes 0, 31, 32, 63 at tt with the
* 0.70 um trim caps: 51.3 ps over 63 codes).
.subckt mux4 q3 q2 q1 q0 p3 p2 p1 p0 c0 c1 c2 c3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ en out outp vdd vss
.param td0=223p tstep=0.815p
x0 c0 n0 t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 en vdd vss mux4_tphase td0={td0} tstep={tstep}
x1 c1 n1 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0 en vdd vss mux4_tphase td0={td0} tstep={tstep}
x2 c2 n2 t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 en vdd vss mux4_tphase td0={td0} tstep={tstep}
x3 c3 n3 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 en vdd vss mux4_tphase td0={td0} tstep={tstep}
* windows (0..1), then main and post data through the same windows
bw0 w0 vss v = v(n0,vss)*(1-v(n1,vss))
bw1 w1 vss v = v(n1,vss)*(1-v(n2,vss))
bw2 w2 vss v = v(n2,vss)*(1-v(n3,vss))
bw3 w3 vss v = v(n3,vss)*(1-v(n0,vss))
bo  no0 vss v = v(vdd,vss)*min(1, (v(q0,vss)>0.5*v(vdd,vss))*v(w0,vss) + (v(q1,vss)>0.5*v(vdd,vss))*v(w1,vss)
+  + (v(q2,vss)>0.5*v(vdd,vss))*v(w2,vss) + (v(q3,vss)>0.5*v(vdd,vss))*v(w3,vss))
bop npo0 vss v = v(vdd,vss)*min(1, (v(p0,vss)<0.5*v(vdd,vss))*v(w0,vss) + (v(p1,vss)<0.5*v(vdd,vss))*v(w1,vss)
+  + (v(p2,vss)<0.5*v(vdd,vss))*v(w2,vss) + (v(p3,vss)<0.5*v(vdd,vss))*v(w3,vss))
* output stage: about 25 ps (20-80 %) into one predrv input and 20 fF of wire
ro  no0 out 1k
co  out vss 10f
rop npo0 outp 1k
cop outp vss 10f
.ends mux4

* One trimmed phase: n = c delayed by td0 + code*tstep, as a 0..1 level; 0 while en = 0.
.subckt mux4_tphase a n t5 t4 t3 t2 t1 t0 en vdd vss td0=380p tstep=0.775p
* rising-edge ramp (runs while a is high) and falling-edge ramp (runs while a is low), 1 V/ns,
* held near 0.6 V (smooth clamp) so the operating point is defined
bup vss rup i = (v(a,vss) > 0.5*v(vdd,vss)) ? 1m*0.5*(1-tanh((v(rup,vss)-0.6)/0.01)) : -v(rup,vss)
cup rup vss 1p
rup rup vss 1g
bdn vss rdn i = (v(a,vss) > 0.5*v(vdd,vss)) ? -v(rdn,vss) : 1m*0.5*(1-tanh((v(rdn,vss)-0.6)/0.01))
cdn rdn vss 1p
rdn rdn vss 1g
* threshold in volts = delay in ns
bth th vss v = 1e9*({td0} + {tstep}*(32*(v(t5,vss)>0.5*v(vdd,vss)) + 16*(v(t4,vss)>0.5*v(vdd,vss))
+  + 8*(v(t3,vss)>0.5*v(vdd,vss)) + 4*(v(t2,vss)>0.5*v(vdd,vss)) + 2*(v(t1,vss)>0.5*v(vdd,vss))
+  + (v(t0,vss)>0.5*v(vdd,vss))))
bn ni vss v = (v(en,vss) > 0.5*v(vdd,vss)) * ((v(a,vss) > 0.5*v(vdd,vss))
+  ? 0.5*(1+tanh((v(rup,vss)-v(th,vss))/0.5m)) : 0.5*(1-tanh((v(rdn,vss)-v(th,vss))/0.5m)))
* phase edge of about 20 ps (2.2 tau = 20 ps); its 7 ps of delay is part of td0
rn ni n 1k
cn n vss 9f
.ends mux4_tphase
