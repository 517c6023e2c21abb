* dqs_rx (behavioural view): DQS receiver, pad against Vref, restored to CMOS
* levels on vdd. Same ports as cells/dqs_rx.sch.
*   dqs_t = en AND (pad > vref), dqs_c = NOT dqs_t, both td_rx after the pad
*   crosses Vref (a lossless line gives a pure delay); disabled: dqs_t = 0,
*   dqs_c = 1, and iref is shorted to vss (bias off).
*   iref: a diode-like 5.5 kohm to vss (0.55 V at the bench's 100 uA) when
*   enabled, 100 ohm when disabled.
* td_rx = 174 ps: the transistor view at tt (signoff sim signoff/gigdq.toml rx --corner tt,
* 2026-12-20: dqsrx_delay_rise_ps 166.1, dqsrx_delay_fall_ps 182.6, mean 174). The 120 ps ss_hot
* budget is not yet met (224 ps at ss_hot).
.subckt dqs_rx pad vref iref en dqs_t dqs_c vddq vdd vss
.param td_rx=174p
* enable as a 0..1 number
ben  ken  vss  v = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.02))
* the comparator: +-0.5 V about zero, sharp (5 mV) against the pad's 360 mV swing
bcmp ncmp vss v = 0.5*tanh((v(pad)-v(vref))/0.005)
rsrc ncmp nl1 50
tdel nl1 vss nl2 vss z0=50 td={td_rx}
rterm nl2 vss 50
* restore: 2*v(nl2) spans -0.5..+0.5; edges of about 20 ps (10-90 %) through the RC
bt   nt0 vss v = v(ken)*v(vdd,vss)*0.5*(1+tanh(2*v(nl2,vss)/0.05))
bc   nc0 vss v = v(vdd,vss) - v(ken)*v(vdd,vss)*0.5*(1+tanh(2*v(nl2,vss)/0.05))
rt   nt0 dqs_t 100
rc   nc0 dqs_c 100
ct   dqs_t vss 20f
cc   dqs_c vss 20f
* bias: the bench's 100 uA sinks here
biref iref vss i = v(iref,vss)*(v(ken)/5.5k + (1-v(ken))/100)
.ends dqs_rx
