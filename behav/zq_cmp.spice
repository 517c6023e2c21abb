* zq_cmp (behavioural view): clocked comparator of inp against VDDQ/2 with input swap.
* Same ports as cells/zq_cmp.sch. On each strobe rise while en = 1, cmp takes
*   (inp > VDDQ/2)  with swap = 0,    (inp < VDDQ/2)  with swap = 1,
* and holds it until the next rise; en = 0 gives cmp = 0 at once. A master tracks the
* decision while strobe is low and a slave follows it while strobe is high, then a delay td_q.
* voff: the threshold on inp against VDDQ/2 (the transistor view reads -0.3 to -0.1 mV at
* swap 0 and 1, its divider included, benches/zq_cmp.sp); the swap does not move it here.
.subckt zq_cmp inp en strobe swap cmp vddq vdd vss
.param td_q=400p voff=0
bhalf nhalf vss v = 0.5*v(vdd,vss)
ben   nen  vss v = 0.5*(1+tanh((v(en,vss)-0.5*v(vdd,vss))/0.02))
bsw   nsw  vss v = 0.5*(1+tanh((v(swap,vss)-0.5*v(vdd,vss))/0.02))
* decision, 0..1, sharp (0.2 mV)
bref  ref  vss v = 0.5*v(vddq,vss)
bup   nup  vss v = 0.5*(1+tanh((v(inp,ref)-voff)/0.0002))
bdec  ndec vss v = v(nup,vss) + v(nsw,vss)*(1 - 2*v(nup,vss))
* master: closed while strobe is low; slave: closed while strobe is high
sm ndec nm nhalf strobe swm
cm nm vss 10f
bm nmb vss v = v(nm,vss)
ss nmb ns strobe nhalf swm
cs ns vss 10f
.model swm sw vt=0 vh=0.01 ron=100 roff=1e12
* the delay to cmp
bsl nsl vss v = v(ns,vss) - 0.5
rsrc nsl nl1 50
tdel nl1 vss nl2 vss z0=50 td={td_q}
rterm nl2 vss 50
bq  nq0 vss v = v(vdd,vss)*v(nen,vss)*0.5*(1+tanh(2*v(nl2,vss)/0.05))
rq  nq0 cmp 100
cq  cmp vss 10f
.ends zq_cmp
