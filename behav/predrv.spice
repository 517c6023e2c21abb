* predrv (behavioural view): non-inverting predriver with rise/fall skew (DCD) trim.
* Same ports as cells/predrv.sch.
*   rise delay = td0 + (code - 16) * tdcd/2,  fall delay = td0 - (code - 16) * tdcd/2
*   (code = dcd4..dcd0; code 16 = no skew; rise - fall = (code - 16) * tdcd, 0.68 ps a step at tt)
*   en = 0 holds dout low.
* Output: an ideal level behind rout, so the edge follows the load: with 600 fF of slice
* inputs and 100 fF of wire, tau = 27 ps, 20-80 % = 37 ps (transistor view at tt, benches/predrv.sp:
* 38 ps rise, 36 ps fall, delay 200 ps; the 5-bit trim: DCD span 21.1 ps over codes 0..31 and
* 13 ps more delay than the 4-bit one at tt, build/signoff/predrv5_tt).
.subckt predrv din dcd4 dcd3 dcd2 dcd1 dcd0 en dout vdd vss
.param td0=194p tdcd=0.68p rout=38
* rise and fall ramps, 1 V/ns from each input edge, held near 0.6 V (smooth clamp) so the
* operating point is defined
bup vss rup i = (v(din,vss) > 0.5*v(vdd,vss)) ? 1m*0.5*(1-tanh((v(rup,vss)-0.6)/0.01)) : -v(rup,vss)
cup rup vss 1p
rup rup vss 1g
bdn vss rdn i = (v(din,vss) > 0.5*v(vdd,vss)) ? -v(rdn,vss) : 1m*0.5*(1-tanh((v(rdn,vss)-0.6)/0.01))
cdn rdn vss 1p
rdn rdn vss 1g
bcode code vss v = 16*(v(dcd4,vss)>0.5*v(vdd,vss)) + 8*(v(dcd3,vss)>0.5*v(vdd,vss)) + 4*(v(dcd2,vss)>0.5*v(vdd,vss))
+  + 2*(v(dcd1,vss)>0.5*v(vdd,vss)) + (v(dcd0,vss)>0.5*v(vdd,vss))
* thresholds in volts = delay in ns at 1 V/ns
bthr thr vss v = 1e9*({td0} + (v(code,vss)-16)*{tdcd}/2)
bthf thf vss v = 1e9*({td0} - (v(code,vss)-16)*{tdcd}/2)
bo no vss v = v(vdd,vss) * (v(en,vss) > 0.5*v(vdd,vss)) * ((v(din,vss) > 0.5*v(vdd,vss))
+  ? 0.5*(1+tanh((v(rup,vss)-v(thr,vss))/0.5m)) : 0.5*(1-tanh((v(rdn,vss)-v(thf,vss))/0.5m)))
ro no dout {rout}
* din load of the transistor view (benches/predrv.sp, predrv_cin_ff at tt)
cin din vss 13.5f
.ends predrv
