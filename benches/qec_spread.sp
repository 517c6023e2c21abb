qec_spread: UI widths at the DQ pad, phase_dly + mux4 + predrv + sst_drv + pad_mon (idle), skew on one bench phase
* Measurement definition (architecture, UI spread): the DQ pad loaded by 250 fF and 60 ohm to
* VDDQ, a repeating pattern aligned to c0, UI_k = mean interval between the mid-level crossing
* that opens W_k and the one that opens W_k+1, over 8 periods of 2 ns. The skew is a later edge
* of one bench phase ahead of its clock buffer (sk0..sk3, ps). Data static through ddrv, p_k =
* q_k-1 as ser8to4 makes it. One transient, codes and pattern switched between segments:
*   segment  from    pattern (W0..W3)  trims          dcd
*   P        0       1000              tu0..tu3       dcdu    W0's crossing: labels the windows
*   A        6 ns    1010              tu0..tu3       dcdu    untrained
*   B        27 ns   0101              tu0..tu3       dcdu    untrained
*   C        48 ns   1010              t0..t3         dcdu    trims trained, dcd not yet
*   D        69 ns   1010              t0..t3         dcd     trained
*   E        90 ns   0101              t0..t3         dcd     trained
* Each segment is read over 8 periods from its first pad edge two periods after its codes and
* pattern switch (the first edges after a switch read up to 4 ps off; benches/gigdq.py, from
* qec_spread.dat).
.param zq_pu=16 zq_pd=16 dly=7
.param t0=0 t1=0 t2=0 t3=0 dcd=16
.param tu0=0 tu1=0 tu2=0 tu3=0 dcdu=16
.param sk0=0 sk1=0 sk2=0 sk3=0
.param tr=50p ts=30p
.param ta=6n tb=27n tc=48n td=69n te=90n tend=111n
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.option klu
.include $ROOT/spice/ddrv.spice
.include $ROOT/spice/qec.spice

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vss vss 0 0
Ven en 0 {vdd}

* bench phases, 500 MHz, through the lane's clock buffers; 30 fF of wire on each phase net
Vph0 ph0 0 PULSE(0 {vdd} {0+sk0*1p}    {tr} {tr} {1n-tr} 2n)
Vph2 ph2 0 PULSE(0 {vdd} {0.5n+sk1*1p} {tr} {tr} {1n-tr} 2n)
Vph4 ph4 0 PULSE(0 {vdd} {1.0n+sk2*1p} {tr} {tr} {1n-tr} 2n)
Vph6 ph6 0 PULSE(0 {vdd} {1.5n+sk3*1p} {tr} {tr} {1n-tr} 2n)
Xb0 ph0 c0 vdd vss clkbuf
Xb1 ph2 c1 vdd vss clkbuf
Xb2 ph4 c2 vdd vss clkbuf
Xb3 ph6 c3 vdd vss clkbuf
Cw0 c0 0 30f
Cw1 c1 0 30f
Cw2 c2 0 30f
Cw3 c3 0 30f

* launch delay at its reset code
Vk4 dly4 0 {vdd*bit(dly,4)}
Vk3 dly3 0 {vdd*bit(dly,3)}
Vk2 dly2 0 {vdd*bit(dly,2)}
Vk1 dly1 0 {vdd*bit(dly,1)}
Vk0 dly0 0 {vdd*bit(dly,0)}
Xdly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 cd0 cd1 cd2 cd3 vdd vss phase_dly

* trims: tuK until segment C, tK from it
Vt05 t0_5 0 PWL(0 {vdd*bit(tu0,5)} {tc} {vdd*bit(tu0,5)} {tc+ts} {vdd*bit(t0,5)})
Vt04 t0_4 0 PWL(0 {vdd*bit(tu0,4)} {tc} {vdd*bit(tu0,4)} {tc+ts} {vdd*bit(t0,4)})
Vt03 t0_3 0 PWL(0 {vdd*bit(tu0,3)} {tc} {vdd*bit(tu0,3)} {tc+ts} {vdd*bit(t0,3)})
Vt02 t0_2 0 PWL(0 {vdd*bit(tu0,2)} {tc} {vdd*bit(tu0,2)} {tc+ts} {vdd*bit(t0,2)})
Vt01 t0_1 0 PWL(0 {vdd*bit(tu0,1)} {tc} {vdd*bit(tu0,1)} {tc+ts} {vdd*bit(t0,1)})
Vt00 t0_0 0 PWL(0 {vdd*bit(tu0,0)} {tc} {vdd*bit(tu0,0)} {tc+ts} {vdd*bit(t0,0)})
Vt15 t1_5 0 PWL(0 {vdd*bit(tu1,5)} {tc} {vdd*bit(tu1,5)} {tc+ts} {vdd*bit(t1,5)})
Vt14 t1_4 0 PWL(0 {vdd*bit(tu1,4)} {tc} {vdd*bit(tu1,4)} {tc+ts} {vdd*bit(t1,4)})
Vt13 t1_3 0 PWL(0 {vdd*bit(tu1,3)} {tc} {vdd*bit(tu1,3)} {tc+ts} {vdd*bit(t1,3)})
Vt12 t1_2 0 PWL(0 {vdd*bit(tu1,2)} {tc} {vdd*bit(tu1,2)} {tc+ts} {vdd*bit(t1,2)})
Vt11 t1_1 0 PWL(0 {vdd*bit(tu1,1)} {tc} {vdd*bit(tu1,1)} {tc+ts} {vdd*bit(t1,1)})
Vt10 t1_0 0 PWL(0 {vdd*bit(tu1,0)} {tc} {vdd*bit(tu1,0)} {tc+ts} {vdd*bit(t1,0)})
Vt25 t2_5 0 PWL(0 {vdd*bit(tu2,5)} {tc} {vdd*bit(tu2,5)} {tc+ts} {vdd*bit(t2,5)})
Vt24 t2_4 0 PWL(0 {vdd*bit(tu2,4)} {tc} {vdd*bit(tu2,4)} {tc+ts} {vdd*bit(t2,4)})
Vt23 t2_3 0 PWL(0 {vdd*bit(tu2,3)} {tc} {vdd*bit(tu2,3)} {tc+ts} {vdd*bit(t2,3)})
Vt22 t2_2 0 PWL(0 {vdd*bit(tu2,2)} {tc} {vdd*bit(tu2,2)} {tc+ts} {vdd*bit(t2,2)})
Vt21 t2_1 0 PWL(0 {vdd*bit(tu2,1)} {tc} {vdd*bit(tu2,1)} {tc+ts} {vdd*bit(t2,1)})
Vt20 t2_0 0 PWL(0 {vdd*bit(tu2,0)} {tc} {vdd*bit(tu2,0)} {tc+ts} {vdd*bit(t2,0)})
Vt35 t3_5 0 PWL(0 {vdd*bit(tu3,5)} {tc} {vdd*bit(tu3,5)} {tc+ts} {vdd*bit(t3,5)})
Vt34 t3_4 0 PWL(0 {vdd*bit(tu3,4)} {tc} {vdd*bit(tu3,4)} {tc+ts} {vdd*bit(t3,4)})
Vt33 t3_3 0 PWL(0 {vdd*bit(tu3,3)} {tc} {vdd*bit(tu3,3)} {tc+ts} {vdd*bit(t3,3)})
Vt32 t3_2 0 PWL(0 {vdd*bit(tu3,2)} {tc} {vdd*bit(tu3,2)} {tc+ts} {vdd*bit(t3,2)})
Vt31 t3_1 0 PWL(0 {vdd*bit(tu3,1)} {tc} {vdd*bit(tu3,1)} {tc+ts} {vdd*bit(t3,1)})
Vt30 t3_0 0 PWL(0 {vdd*bit(tu3,0)} {tc} {vdd*bit(tu3,0)} {tc+ts} {vdd*bit(t3,0)})

* dcd: dcdu until segment D, dcd from it
Vd4 dcd4 0 PWL(0 {vdd*bit(dcdu,4)} {td} {vdd*bit(dcdu,4)} {td+ts} {vdd*bit(dcd,4)})
Vd3 dcd3 0 PWL(0 {vdd*bit(dcdu,3)} {td} {vdd*bit(dcdu,3)} {td+ts} {vdd*bit(dcd,3)})
Vd2 dcd2 0 PWL(0 {vdd*bit(dcdu,2)} {td} {vdd*bit(dcdu,2)} {td+ts} {vdd*bit(dcd,2)})
Vd1 dcd1 0 PWL(0 {vdd*bit(dcdu,1)} {td} {vdd*bit(dcdu,1)} {td+ts} {vdd*bit(dcd,1)})
Vd0 dcd0 0 PWL(0 {vdd*bit(dcdu,0)} {td} {vdd*bit(dcdu,0)} {td+ts} {vdd*bit(dcd,0)})

* data q0..q3 by segment (table above), p_k = q_k-1
Vq0 aq0 0 PWL(0 {vdd} {tb} {vdd} {tb+ts} 0 {tc} 0 {tc+ts} {vdd} {te} {vdd} {te+ts} 0)
Vq1 aq1 0 PWL(0 0 {tb} 0 {tb+ts} {vdd} {tc} {vdd} {tc+ts} 0 {te} 0 {te+ts} {vdd})
Vq2 aq2 0 PWL(0 0 {ta} 0 {ta+ts} {vdd} {tb} {vdd} {tb+ts} 0 {tc} 0 {tc+ts} {vdd} {te} {vdd}
+ {te+ts} 0)
Vq3 aq3 0 PWL(0 0 {tb} 0 {tb+ts} {vdd} {tc} {vdd} {tc+ts} 0 {te} 0 {te+ts} {vdd})
Xdq0 aq0 q0 vdd vss ddrv
Xdq1 aq1 q1 vdd vss ddrv
Xdq2 aq2 q2 vdd vss ddrv
Xdq3 aq3 q3 vdd vss ddrv
Xdp0 aq3 p0 vdd vss ddrv
Xdp1 aq0 p1 vdd vss ddrv
Xdp2 aq1 p2 vdd vss ddrv
Xdp3 aq2 p3 vdd vss ddrv

Xmux q3 q2 q1 q0 p3 p2 p1 p0 cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 en out outp vdd vss mux4

* the QEC replicas on the same phases, idle as in mission (en 0): their load on the phases, as
* the phases see it (spice/qec.spice, qec_rep_in); the rest of each replica and psdl_sel3 sit
* behind static nodes, as in the lane
Xqra cd0 cd1 cd2 cd3 vss vdd vss qec_rep_in
Xqrb cd0 cd1 cd2 cd3 vss vdd vss qec_rep_in

Xpm out dcd4 dcd3 dcd2 dcd1 dcd0 en dmain vdd vss predrv
Xpp outp dcd4 dcd3 dcd2 dcd1 dcd0 en dpost vdd vss predrv

* the driver at the ZQ codes, ffe 0: sst_drv at ffe 0 is 24 equal slices (every sel low), one
* instance of m = 24 (ngspice puts the m on every kit device inside)
Vu4 pu4 0 {vdd*bit(zq_pu,4)}
Vu3 pu3 0 {vdd*bit(zq_pu,3)}
Vu2 pu2 0 {vdd*bit(zq_pu,2)}
Vu1 pu1 0 {vdd*bit(zq_pu,1)}
Vu0 pu0 0 {vdd*bit(zq_pu,0)}
Vn4 pd4 0 {vdd*bit(zq_pd,4)}
Vn3 pd3 0 {vdd*bit(zq_pd,3)}
Vn2 pd2 0 {vdd*bit(zq_pd,2)}
Vn1 pd1 0 {vdd*bit(zq_pd,1)}
Vn0 pd0 0 {vdd*bit(zq_pd,0)}
Xdrv dmain dpost vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=24
Cpad pad 0 250f
Rt pad vddq 60
* pad_mon on the pad, idle as in mission (swap, en 0), Vref 0.70 x VDDQ, its out into psdl's pm
* input (spice/qec.spice)
Vref vref 0 {0.70*vddq}
Xmon pad vref vss vss pmon vdd vss pad_mon
Xpmi pmon vss vdd vss psdl_pm

.save v(pad) v(cd0) v(dmain)
.param tmax=5p
.tran 5p {tend} 0 {tmax}
.control
run
rusage time
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata qec_spread.dat v(pad) v(cd0) v(dmain)
echo "qec_spread_done = 1"
rusage traniter
.endc
.end
