* sa_slicer (behavioural view): clocked comparator with an SR hold.
* Same ports as cells/sa_slicer.sch. On each clk rise q takes (inp > inn) and holds it
* until the next rise; qb = NOT q. Built as a master (tracks the decision while clk
* is low) and a slave (follows the master while clk is high), so the decision is the
* input difference at the clk rise (zero aperture here; the transistor view, with its preamp,
* samples 14.4 ps before the clk 50 % crossing at tt, benches/rx_aperture.sp), then a pure
* delay td_q to q. td_q = 145 ps: the transistor view at tt for 20 mV (signoff sim
* signoff/gigdq.toml rx --corner tt, 2026-12-20: slicer_resolve_rise_ps 140.5,
* slicer_resolve_fall_ps 148.6, mean 145); at the lane's full swing it is faster.
.subckt sa_slicer inp inn clk q qb vdd vss
.param td_q=145p
bhalf nhalf vss v = 0.5*v(vdd,vss)
* decision, 0..1, sharp (0.5 mV)
bdec  ndec vss v = 0.5*(1+tanh((v(inp)-v(inn))/0.0005))
* master: closed while clk is low; slave: closed while clk is high
sm ndec nm nhalf clk swm
cm nm vss 10f
bm nmb vss v = v(nm,vss)
ss nmb ns clk nhalf swm
cs ns vss 10f
.model swm sw vt=0 vh=0.01 ron=100 roff=1e12
* the delay to q
bsl nsl vss v = v(ns,vss) - 0.5
rsrc nsl nl1 50
tdel nl1 vss nl2 vss z0=50 td={td_q}
rterm nl2 vss 50
bq  nq0 vss v = v(vdd,vss)*0.5*(1+tanh(2*v(nl2,vss)/0.05))
bqb nb0 vss v = v(vdd,vss)*0.5*(1-tanh(2*v(nl2,vss)/0.05))
rq  nq0 q 100
rqb nb0 qb 100
cq  q vss 10f
cqb qb vss 10f
.ends sa_slicer
