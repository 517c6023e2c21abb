* Code sources of the TX decks: each register bit a DC source at the logic's supply, from the
* integer .params zq_pu, zq_pd, dly, dcd, t0..t3 (set by benches/gigdq.py) and the enable.
ven  en  0 {vdd}
vdl4 dly4 0 {vdd*bit(dly,4)}
vdl3 dly3 0 {vdd*bit(dly,3)}
vdl2 dly2 0 {vdd*bit(dly,2)}
vdl1 dly1 0 {vdd*bit(dly,1)}
vdl0 dly0 0 {vdd*bit(dly,0)}
vdc4 dcd4 0 {vdd*bit(dcd,4)}
vdc3 dcd3 0 {vdd*bit(dcd,3)}
vdc2 dcd2 0 {vdd*bit(dcd,2)}
vdc1 dcd1 0 {vdd*bit(dcd,1)}
vdc0 dcd0 0 {vdd*bit(dcd,0)}
vpu4 pu4 0 {vdd*bit(zq_pu,4)}
vpu3 pu3 0 {vdd*bit(zq_pu,3)}
vpu2 pu2 0 {vdd*bit(zq_pu,2)}
vpu1 pu1 0 {vdd*bit(zq_pu,1)}
vpu0 pu0 0 {vdd*bit(zq_pu,0)}
vpd4 pd4 0 {vdd*bit(zq_pd,4)}
vpd3 pd3 0 {vdd*bit(zq_pd,3)}
vpd2 pd2 0 {vdd*bit(zq_pd,2)}
vpd1 pd1 0 {vdd*bit(zq_pd,1)}
vpd0 pd0 0 {vdd*bit(zq_pd,0)}
vt05 t0_5 0 {vdd*bit(t0,5)}
vt04 t0_4 0 {vdd*bit(t0,4)}
vt03 t0_3 0 {vdd*bit(t0,3)}
vt02 t0_2 0 {vdd*bit(t0,2)}
vt01 t0_1 0 {vdd*bit(t0,1)}
vt00 t0_0 0 {vdd*bit(t0,0)}
vt15 t1_5 0 {vdd*bit(t1,5)}
vt14 t1_4 0 {vdd*bit(t1,4)}
vt13 t1_3 0 {vdd*bit(t1,3)}
vt12 t1_2 0 {vdd*bit(t1,2)}
vt11 t1_1 0 {vdd*bit(t1,1)}
vt10 t1_0 0 {vdd*bit(t1,0)}
vt25 t2_5 0 {vdd*bit(t2,5)}
vt24 t2_4 0 {vdd*bit(t2,4)}
vt23 t2_3 0 {vdd*bit(t2,3)}
vt22 t2_2 0 {vdd*bit(t2,2)}
vt21 t2_1 0 {vdd*bit(t2,1)}
vt20 t2_0 0 {vdd*bit(t2,0)}
vt35 t3_5 0 {vdd*bit(t3,5)}
vt34 t3_4 0 {vdd*bit(t3,4)}
vt33 t3_3 0 {vdd*bit(t3,3)}
vt32 t3_2 0 {vdd*bit(t3,2)}
vt31 t3_1 0 {vdd*bit(t3,1)}
vt30 t3_0 0 {vdd*bit(t3,0)}
