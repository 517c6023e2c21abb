Gigdq rep_mm: QEC replica A against replica B, same phases, codes and data, one mismatch sample
* Both qec_rep instances (mux4, predrv_rep, slice input, pform) take the phase_dly outputs beside
* the main mux4 and the same static data 0101 (q0 = 1), so every window opens with an edge at
* pa and pb: rises in W0 and W2, falls in W1 and W3. The codes are the register block's reset
* values (trims 0, dcd 16, dly 7): no code from another bench's run.
* Period 1 (2 to 4 ns) is read: phase_dly's and mux4's edges move by up to 15 ps over period 0
* and by less than 0.05 ps from period 1 to period 2 (tt, no mismatch), so W0's edge of period 1
* closes W3's UI as period 2's would. The edge W_K opens leaves pa about 0.5 ns after c'_K, as
* late as the previous window's edge: each is found after the replica's mux4 output crosses.
* Figures (ps): rep_ab_d_K (K = 0..3), A less B delay of the edge that W_K opens (pa's crossing
* less pb's, from c'_K's); rep_ab_w_K = rep_ab_d_K+1 - rep_ab_d_K (K+1 mod 4), A less B width
* of UI K as the psdl reads it; rep_ab_ps = the largest |rep_ab_w_K|; rep_ab_edge_ps = the
* largest |rep_ab_d_K|; rep_ab_mux_ps = rep_ab_ps read at the two mux4 outputs.
* pa and pb each drive psdl's input as the replica meets it while it is read: psdl_sel3's selected
* NAND and its output NAND3 (cells/psdl_sel3.sch, the deselected legs' outputs high) into psdl's
* 2 / 1 um inverter; psdl_sel3 itself is a sub-cell of psdl, which a deck cannot take alone.

.param dly = 7
.param t0 = 0
.param t1 = 0
.param t2 = 0
.param t3 = 0
.param dcd = 16
.param tr = 50p
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.option klu
.subckt psdl_in a mb vdd vss
xpa  na a   vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xps  na vdd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
xns  na vdd n1  vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
xna  n1 a   vss vss sg13_lv_nmos w=1.25u l=0.13u ng=1 m=1
xpy1 y  na  vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpy2 y  vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xpy3 y  vdd vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xny1 y  na  n3  vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xny2 n3 vdd n4  vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xny3 n4 vdd vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xny4 y  vdd n5  vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xny5 n5 vdd n6  vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xny6 n6 na  vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xny7 y  vdd n7  vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xny8 n7 na  n8  vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xny9 n8 vdd vss vss sg13_lv_nmos w=1.1u l=0.13u ng=1 m=1
xpm  mb y   vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xnm  mb y   vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
.ends psdl_in
.include $ROOT/spice/ddrv.spice
.include $ROOT/spice/qec.spice

Vdd vdd 0 {vdd}
Vss vss 0 0
Ven en 0 {vdd}

* bench phases, 500 MHz, through the lane's clock buffers; 30 fF of wire on each phase net
Vph0 ph0 0 PULSE(0 {vdd} 0    {tr} {tr} {1n-tr} 2n)
Vph2 ph2 0 PULSE(0 {vdd} 0.5n {tr} {tr} {1n-tr} 2n)
Vph4 ph4 0 PULSE(0 {vdd} 1.0n {tr} {tr} {1n-tr} 2n)
Vph6 ph6 0 PULSE(0 {vdd} 1.5n {tr} {tr} {1n-tr} 2n)
Xb0 ph0 c0 vdd vss clkbuf
Xb1 ph2 c1 vdd vss clkbuf
Xb2 ph4 c2 vdd vss clkbuf
Xb3 ph6 c3 vdd vss clkbuf
Cw0 c0 0 30f
Cw1 c1 0 30f
Cw2 c2 0 30f
Cw3 c3 0 30f

Vk4 dly4 0 {vdd*bit(dly,4)}
Vk3 dly3 0 {vdd*bit(dly,3)}
Vk2 dly2 0 {vdd*bit(dly,2)}
Vk1 dly1 0 {vdd*bit(dly,1)}
Vk0 dly0 0 {vdd*bit(dly,0)}
Xdly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 cd0 cd1 cd2 cd3 vdd vss phase_dly

Vt05 t0_5 0 {vdd*bit(t0,5)}
Vt04 t0_4 0 {vdd*bit(t0,4)}
Vt03 t0_3 0 {vdd*bit(t0,3)}
Vt02 t0_2 0 {vdd*bit(t0,2)}
Vt01 t0_1 0 {vdd*bit(t0,1)}
Vt00 t0_0 0 {vdd*bit(t0,0)}
Vt15 t1_5 0 {vdd*bit(t1,5)}
Vt14 t1_4 0 {vdd*bit(t1,4)}
Vt13 t1_3 0 {vdd*bit(t1,3)}
Vt12 t1_2 0 {vdd*bit(t1,2)}
Vt11 t1_1 0 {vdd*bit(t1,1)}
Vt10 t1_0 0 {vdd*bit(t1,0)}
Vt25 t2_5 0 {vdd*bit(t2,5)}
Vt24 t2_4 0 {vdd*bit(t2,4)}
Vt23 t2_3 0 {vdd*bit(t2,3)}
Vt22 t2_2 0 {vdd*bit(t2,2)}
Vt21 t2_1 0 {vdd*bit(t2,1)}
Vt20 t2_0 0 {vdd*bit(t2,0)}
Vt35 t3_5 0 {vdd*bit(t3,5)}
Vt34 t3_4 0 {vdd*bit(t3,4)}
Vt33 t3_3 0 {vdd*bit(t3,3)}
Vt32 t3_2 0 {vdd*bit(t3,2)}
Vt31 t3_1 0 {vdd*bit(t3,1)}
Vt30 t3_0 0 {vdd*bit(t3,0)}
Vd4 dcd4 0 {vdd*bit(dcd,4)}
Vd3 dcd3 0 {vdd*bit(dcd,3)}
Vd2 dcd2 0 {vdd*bit(dcd,2)}
Vd1 dcd1 0 {vdd*bit(dcd,1)}
Vd0 dcd0 0 {vdd*bit(dcd,0)}

* main mux4 on the same phases, data low (its out still): the phases' third load
Xmux vss vss vss vss vss vss vss vss cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 en out outp vdd vss mux4

* replica data from the logic's flops: 0101 on both, each its own flops
Vq0 aq0 0 {vdd}
Vq1 aq1 0 0
Vq2 aq2 0 {vdd}
Vq3 aq3 0 0
Xda0 aq0 qa0 vdd vss ddrv
Xda1 aq1 qa1 vdd vss ddrv
Xda2 aq2 qa2 vdd vss ddrv
Xda3 aq3 qa3 vdd vss ddrv
Xdb0 aq0 qb0 vdd vss ddrv
Xdb1 aq1 qb1 vdd vss ddrv
Xdb2 aq2 qb2 vdd vss ddrv
Xdb3 aq3 qb3 vdd vss ddrv

Xra qa3 qa2 qa1 qa0 cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 en pa vdd vss qec_rep
Xrb qb3 qb2 qb1 qb0 cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 en pb vdd vss qec_rep

* psdl's input as each replica meets it when read
Xia pa ma vdd vss psdl_in
Xib pb mb vdd vss psdl_in

.save v(vdd) v(cd0) v(cd1) v(cd2) v(cd3) v(xra.o) v(xrb.o) v(pa) v(pb)
* TMAX 10 ps: the A less B figures within 0.09 ps of 2.5 ps steps (extracted mux4, tt, one
* sample), at 25 CPU s a sample against 37 s at 5 ps
.tran 5p 4.45n 0 10p
.control
run
rusage time
meas tran vs avg v(vdd) from=0 to=1n
let h = vs/2
let d = vector(4)
let dm = vector(4)
let k = 0
while k < 4
  let ts = 2e-9 + 0.5e-9*k
  meas tran c{$&k} when v(cd{$&k})=$&h rise=1 td=$&ts
  let s = c{$&k}
  meas tran oa{$&k} when v(xra.o)=$&h cross=1 td=$&s
  meas tran ob{$&k} when v(xrb.o)=$&h cross=1 td=$&s
  let sa = oa{$&k}
  let sb = ob{$&k}
  meas tran a{$&k} when v(pa)=$&h cross=1 td=$&sa
  meas tran b{$&k} when v(pb)=$&h cross=1 td=$&sb
  let d[k] = (a{$&k} - b{$&k})*1e12
  let dm[k] = (sa - sb)*1e12
  let k = k + 1
end
let wmax = 0
let dmax = 0
let mmax = 0
let k = 0
while k < 4
  let dk = d[k]
  let wk = d[k+1-4*floor((k+1)/4)] - d[k]
  echo "rep_ab_d_{$&k} = $&dk"
  echo "rep_ab_w_{$&k} = $&wk"
  if abs(wk) gt wmax
    let wmax = abs(wk)
  end
  if abs(dk) gt dmax
    let dmax = abs(dk)
  end
  let wm = dm[k+1-4*floor((k+1)/4)] - dm[k]
  if abs(wm) gt mmax
    let mmax = abs(wm)
  end
  let k = k + 1
end
echo "rep_ab_ps = $&wmax"
echo "rep_ab_edge_ps = $&dmax"
echo "rep_ab_mux_ps = $&mmax"
.endc
.end
