* sst_slice, behavioural view: one weight-1 slice of the 40 ohm SST DQ driver.
* Same name and port order as cells/sst_slice.sch. A weight-w slice is this subcircuit
* instanced with m=w (ngspice multiplies every element inside, B and G sources included).
*
* Equations (per weight unit):
*   d      = sel ? pin : din                        (logic levels at vdd/2; pin arrives
*                                                    already inverted: the mux serialises NOT p_k)
*   Gu     = 1 / (960 * 58)                         one binary code unit of conductance
*   Gpu    = en * d     * (42 + code_pu) * Gu       base finger = 42 units, code_pu = pu4..pu0
*   Gpd    = en * (1-d) * (42 + code_pd) * Gu
*   code 16 -> 58 units -> 960 ohm; code 0 -> -27.6 %, code 31 -> +25.9 %, step <= 1/42 = 2.4 %
*   I(vddq -> pad) = Gpu * (V(vddq) - V(pad)),  I(pad -> vss) = Gpd * (V(pad) - V(vss))
* The fingers are linear (the transistor view holds slope within 3 % of chord).
* Timing: data reaches the fingers through four RC sections (a delay), a threshold and one
* 45 ps RC (the switch turn-on edge), fitted to the first transistor view (din to pad 164 ps;
* this view: 168 ps, 64 ps 20-80 %); the present transistor view reads 163 ps and 83 ps at tt
* (benches/drv_tran.sp). Codes, sel, en static.
* Loads: 25 fF on din and on pin per unit whatever sel is (the transistor view's dummy TG
* keeps the unselected input loaded as the selected one; 25.0 fF at tt), 3 fF on pad per unit.
.subckt sst_slice din pin sel pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss
.param gu = {1/(960*58)}
.param rsec = 17k
* selected data, 0/1 as a voltage, then the gating delay
Bd   dsel vss V = (v(sel,vss) > v(vdd,vss)/2) ? (v(pin,vss) > v(vdd,vss)/2 ? 1 : 0) : (v(din,vss) > v(vdd,vss)/2 ? 1 : 0)
Rd1  dsel dq1 {rsec}
Cd1  dq1 vss 1f
Rd2  dq1 dq2 {rsec}
Cd2  dq2 vss 1f
Rd3  dq2 dq3 {rsec}
Cd3  dq3 vss 1f
Rd4  dq3 dq4 {rsec}
Cd4  dq4 vss 1f
* a clean threshold after the delay, then the switch turn-on edge (~65 ps 20-80 % at the pad)
Bth  dth vss V = v(dq4,vss) > 0.5 ? 1 : 0
Rd5  dth dq 45k
Cd5  dq vss 1f
* static codes as unit counts
Bcu  cpu vss V = 16*(v(pu4,vss) > v(vdd,vss)/2) + 8*(v(pu3,vss) > v(vdd,vss)/2) + 4*(v(pu2,vss) > v(vdd,vss)/2) + 2*(v(pu1,vss) > v(vdd,vss)/2) + (v(pu0,vss) > v(vdd,vss)/2)
Bcd  cpd vss V = 16*(v(pd4,vss) > v(vdd,vss)/2) + 8*(v(pd3,vss) > v(vdd,vss)/2) + 4*(v(pd2,vss) > v(vdd,vss)/2) + 2*(v(pd1,vss) > v(vdd,vss)/2) + (v(pd0,vss) > v(vdd,vss)/2)
Ben  ena vss V = (v(en,vss) > v(vdd,vss)/2) ? 1 : 0
* pull-up and pull-down fingers
Bpu  vddq pad I = v(ena,vss) * v(dq,vss)       * (42 + v(cpu,vss)) * gu * v(vddq,pad)
Bpd  pad vss  I = v(ena,vss) * (1 - v(dq,vss)) * (42 + v(cpd,vss)) * gu * v(pad,vss)
* input and pad loads
Cdin din vss 25f
Cpin pin vss 25f
Cpad pad vss 3f
.ends sst_slice
