* dqs_mux (behavioural view): DQS 1010 serialiser, the mux4 stack with fixed data 1,0,1,0.
* Same ports as cells/dqs_mux.sch.
*   s'_k = s_k delayed by td0 (mux4's phase delay at code 0; 247 ps c-to-out at tt, second pass)
*   dqs_ser = W_0 OR W_2 = (s'_0 AND NOT s'_1) OR (s'_2 AND NOT s'_3);  en = 0 holds it low.
.subckt dqs_mux s0 s1 s2 s3 en dqs_ser vdd vss
.param td0=223p
x0 s0 n0 vss vss vss vss vss vss en vdd vss dqs_mux_tphase td0={td0} tstep=0.775p
x1 s1 n1 vss vss vss vss vss vss en vdd vss dqs_mux_tphase td0={td0} tstep=0.775p
x2 s2 n2 vss vss vss vss vss vss en vdd vss dqs_mux_tphase td0={td0} tstep=0.775p
x3 s3 n3 vss vss vss vss vss vss en vdd vss dqs_mux_tphase td0={td0} tstep=0.775p
bo no0 vss v = v(vdd,vss)*min(1, v(n0,vss)*(1-v(n1,vss)) + v(n2,vss)*(1-v(n3,vss)))
ro no0 dqs_ser 1k
co dqs_ser vss 10f
.ends dqs_mux

* One phase, the same model as mux4_tphase in behav/mux4.spice (own name, so that both views
* can be included in one deck).
* n = s delayed by td0 + code*tstep, as a 0..1 level; 0 while en = 0.
.subckt dqs_mux_tphase a n t5 t4 t3 t2 t1 t0 en vdd vss td0=380p tstep=0.775p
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
.ends dqs_mux_tphase
