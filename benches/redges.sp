Gigdq redges: bench phase K to the pad, dmain and the replicas' psdl input, rise and fall data edge of each window, at dcd codes and at trim codes on a running clock
* Figures (ps), each from the 50 % crossing of bench phase K (ahead of its clock buffer, so the
* clock buffers, phase_dly and the three mux4s' loads on c'_K are in it) for the data edge that
* window W_K opens:
*   rise_K_dD, fall_K_dD          replica A's pulse-former output (psdl pa), trims 0, dcd D
*   main_rise_K_dD, main_fall_K_dD  dmain (the main predrv into sst_drv)
*   pre_rise_K_dD, pre_fall_K_dD    predrv_rep's output
*   pad_rise_K_dD, pad_fall_K_dD    the pad's mid-level crossing (sst_drv at ffe 0, 250 fF, 60 ohm
*                                   to VDDQ and pad_mon, as benches/qec_spread.sp loads it; pad_mon
*                                   enabled here, idle there)
*   pm_sS_rise_K_dD, pm_sS_fall_K_dD  pad_mon's out (into psdl's pm input) at 50 %, swap S, for the
*                                   pad's rising / falling edge of window K (at swap 1 out moves
*                                   the other way), the first out edge in that direction after
*                                   dmain's (pad_mon's delay, 0.2 to 0.5 ns, is near one UI)
*   trim_PATH_E_K_jJ              PATH pad, dmain or rep, E rise or fall, dcd 16, all four trims
*                                 at the J-th code, trim_code_jJ = that code
*   skew_PATH_K                   PATH pad, dmain or rep: the same edge as PATH_E_K_d0 (E rise
*                                 for even K) with bench phase 1 30 ps late (skew part)
* D = 0, 8, 16, 24, 31 (16: the reset code, at which QEC trains); benches/gigdq.py fills the
* other dcd codes on the cubic fitted to the five (within 0.03 ps of predrv's 32 codes at tt,
* build/signoff/predrv5_tt of wt_predrv5) and the other trim codes by PCHIP through the measured.
* Two transients, static data q = 1010 (pat 0) and 0101 (pat 1) on the main mux4 and replica A.
* Window n opens at about 0.5n ns. Dcd part: windows 0..7 settle; the J-th dcd code steps 0.7 ns
* into window 7+5J and is read on windows 8+5J .. 11+5J. Trim part (pat 1 only, dcd 16 from
* 17.2 ns), block J = 0..3 at code 0, tc1..tc3: windows 36+24J .. 39+24J read 0101; every q
* and p flips to 1010 for windows 40+24J .. 51+24J (no edge at 40+24J) and windows 44+24J ..
* 47+24J read it, a period after every q has flipped (the first windows after a flip read up to
* 5 ps off, and a trim moves them differently, doc/failures.md, so every block reads the same
* windows); then back to 0101. So each phase's rising and falling edge is read at each code.
* Code J >= 1 steps at 12.75 + 12J ns, 1.25 ns after the last read window's bench phase (its
* trimmed phase edge comes 0.55 ns after it at ss_hot), so that each edge read is the third of
* its phase at its code, over two periods after the step.
* Stepping all four phases together holds while each window's edges come from its own phase's
* buffer: mK = 0 holds phase K's trims at 0 (the check run, doc/failures.md).
* Swap 1: each pattern's dcd part again (windows 0..31, 17.5 ns) in a transient of its own with
* pad_mon's swap at 1 from the start; only pm_s1 is read there.
* Skew part: a third transient, 1010 with bench phase 1 (c1) 30 ps late, read on windows 8..11
* (dcd 0, trims 0) as the first transient reads them without the skew (the clock path passes a
* skew on to the other phases, doc/failures.md).
* Replica B is the same netlist as A, so a run of B shows nothing a run of A does not; it sits
* idle on the phases as in the spread deck, psdl's pb held low.

.param dly = 7
.param zq_pu = 16
.param zq_pd = 16
.param tr = 50p
.param sk1 = 0
* pad_mon's swap
.param swp = 0
.param ts = 30p
* trim part: codes of blocks 1..3 (block 0 is code 0; PCHIP through these four is within 0.31 ps
* of the codes 8 21 37 42 48 read at tt, doc/failures.md), and which phases step (1) or stay at 0
.param tc1 = 16
.param tc2 = 32
.param tc3 = 63
.param m0 = 1
.param m1 = 1
.param m2 = 1
.param m3 = 1
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.option klu
.include $ROOT/spice/ddrv.spice
.include $ROOT/spice/qec.spice

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vss vss 0 0
Ven en 0 {vdd}

* bench phases, 500 MHz, through the lane's phase buffers; 30 fF of wire on each phase net
Vph0 ph0 0 PULSE(0 {vdd} 0    {tr} {tr} {1n-tr} 2n)
Vph2 ph2 0 PULSE(0 {vdd} {0.5n+sk1*1p} {tr} {tr} {1n-tr} 2n)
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

* launch delay code dly[4:0]
Vk4 dly4 0 {vdd*bit(dly,4)}
Vk3 dly3 0 {vdd*bit(dly,3)}
Vk2 dly2 0 {vdd*bit(dly,2)}
Vk1 dly1 0 {vdd*bit(dly,1)}
Vk0 dly0 0 {vdd*bit(dly,0)}
Xdly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 cd0 cd1 cd2 cd3 vdd vss phase_dly

* trim codes: 0, then tc1..tc3 from 12.75 + 12J ns, on phase K where mK = 1
.func tv(m, c, i) {vdd*m*bit(c, i)}
Vt05 t0_5 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m0,tc1,5)} 36.75n {tv(m0,tc1,5)} {36.75n+ts} {tv(m0,tc2,5)}
+ 48.75n {tv(m0,tc2,5)} {48.75n+ts} {tv(m0,tc3,5)})
Vt04 t0_4 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m0,tc1,4)} 36.75n {tv(m0,tc1,4)} {36.75n+ts} {tv(m0,tc2,4)}
+ 48.75n {tv(m0,tc2,4)} {48.75n+ts} {tv(m0,tc3,4)})
Vt03 t0_3 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m0,tc1,3)} 36.75n {tv(m0,tc1,3)} {36.75n+ts} {tv(m0,tc2,3)}
+ 48.75n {tv(m0,tc2,3)} {48.75n+ts} {tv(m0,tc3,3)})
Vt02 t0_2 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m0,tc1,2)} 36.75n {tv(m0,tc1,2)} {36.75n+ts} {tv(m0,tc2,2)}
+ 48.75n {tv(m0,tc2,2)} {48.75n+ts} {tv(m0,tc3,2)})
Vt01 t0_1 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m0,tc1,1)} 36.75n {tv(m0,tc1,1)} {36.75n+ts} {tv(m0,tc2,1)}
+ 48.75n {tv(m0,tc2,1)} {48.75n+ts} {tv(m0,tc3,1)})
Vt00 t0_0 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m0,tc1,0)} 36.75n {tv(m0,tc1,0)} {36.75n+ts} {tv(m0,tc2,0)}
+ 48.75n {tv(m0,tc2,0)} {48.75n+ts} {tv(m0,tc3,0)})
Vt15 t1_5 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m1,tc1,5)} 36.75n {tv(m1,tc1,5)} {36.75n+ts} {tv(m1,tc2,5)}
+ 48.75n {tv(m1,tc2,5)} {48.75n+ts} {tv(m1,tc3,5)})
Vt14 t1_4 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m1,tc1,4)} 36.75n {tv(m1,tc1,4)} {36.75n+ts} {tv(m1,tc2,4)}
+ 48.75n {tv(m1,tc2,4)} {48.75n+ts} {tv(m1,tc3,4)})
Vt13 t1_3 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m1,tc1,3)} 36.75n {tv(m1,tc1,3)} {36.75n+ts} {tv(m1,tc2,3)}
+ 48.75n {tv(m1,tc2,3)} {48.75n+ts} {tv(m1,tc3,3)})
Vt12 t1_2 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m1,tc1,2)} 36.75n {tv(m1,tc1,2)} {36.75n+ts} {tv(m1,tc2,2)}
+ 48.75n {tv(m1,tc2,2)} {48.75n+ts} {tv(m1,tc3,2)})
Vt11 t1_1 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m1,tc1,1)} 36.75n {tv(m1,tc1,1)} {36.75n+ts} {tv(m1,tc2,1)}
+ 48.75n {tv(m1,tc2,1)} {48.75n+ts} {tv(m1,tc3,1)})
Vt10 t1_0 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m1,tc1,0)} 36.75n {tv(m1,tc1,0)} {36.75n+ts} {tv(m1,tc2,0)}
+ 48.75n {tv(m1,tc2,0)} {48.75n+ts} {tv(m1,tc3,0)})
Vt25 t2_5 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m2,tc1,5)} 36.75n {tv(m2,tc1,5)} {36.75n+ts} {tv(m2,tc2,5)}
+ 48.75n {tv(m2,tc2,5)} {48.75n+ts} {tv(m2,tc3,5)})
Vt24 t2_4 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m2,tc1,4)} 36.75n {tv(m2,tc1,4)} {36.75n+ts} {tv(m2,tc2,4)}
+ 48.75n {tv(m2,tc2,4)} {48.75n+ts} {tv(m2,tc3,4)})
Vt23 t2_3 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m2,tc1,3)} 36.75n {tv(m2,tc1,3)} {36.75n+ts} {tv(m2,tc2,3)}
+ 48.75n {tv(m2,tc2,3)} {48.75n+ts} {tv(m2,tc3,3)})
Vt22 t2_2 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m2,tc1,2)} 36.75n {tv(m2,tc1,2)} {36.75n+ts} {tv(m2,tc2,2)}
+ 48.75n {tv(m2,tc2,2)} {48.75n+ts} {tv(m2,tc3,2)})
Vt21 t2_1 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m2,tc1,1)} 36.75n {tv(m2,tc1,1)} {36.75n+ts} {tv(m2,tc2,1)}
+ 48.75n {tv(m2,tc2,1)} {48.75n+ts} {tv(m2,tc3,1)})
Vt20 t2_0 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m2,tc1,0)} 36.75n {tv(m2,tc1,0)} {36.75n+ts} {tv(m2,tc2,0)}
+ 48.75n {tv(m2,tc2,0)} {48.75n+ts} {tv(m2,tc3,0)})
Vt35 t3_5 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m3,tc1,5)} 36.75n {tv(m3,tc1,5)} {36.75n+ts} {tv(m3,tc2,5)}
+ 48.75n {tv(m3,tc2,5)} {48.75n+ts} {tv(m3,tc3,5)})
Vt34 t3_4 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m3,tc1,4)} 36.75n {tv(m3,tc1,4)} {36.75n+ts} {tv(m3,tc2,4)}
+ 48.75n {tv(m3,tc2,4)} {48.75n+ts} {tv(m3,tc3,4)})
Vt33 t3_3 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m3,tc1,3)} 36.75n {tv(m3,tc1,3)} {36.75n+ts} {tv(m3,tc2,3)}
+ 48.75n {tv(m3,tc2,3)} {48.75n+ts} {tv(m3,tc3,3)})
Vt32 t3_2 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m3,tc1,2)} 36.75n {tv(m3,tc1,2)} {36.75n+ts} {tv(m3,tc2,2)}
+ 48.75n {tv(m3,tc2,2)} {48.75n+ts} {tv(m3,tc3,2)})
Vt31 t3_1 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m3,tc1,1)} 36.75n {tv(m3,tc1,1)} {36.75n+ts} {tv(m3,tc2,1)}
+ 48.75n {tv(m3,tc2,1)} {48.75n+ts} {tv(m3,tc3,1)})
Vt30 t3_0 0 PWL(0 0 24.75n 0 {24.75n+ts} {tv(m3,tc1,0)} 36.75n {tv(m3,tc1,0)} {36.75n+ts} {tv(m3,tc2,0)}
+ 48.75n {tv(m3,tc2,0)} {48.75n+ts} {tv(m3,tc3,0)})

* data: q = 1010 (pat 0) or 0101 (pat 1), p_k = q_(k-1 mod 4) on the main mux4, replica A on the
* same q; from window 40 every bit flips for 12 windows in each 24 (6 ns in 12), the value for
* window n set at 0.5n - 0.5 ns, 1 ns after window n-4 has closed: q_k from the first window
* k mod 4 at or after 40, p_k from the first at or after 41
.param pat = 0
Vq0 aq0 0 PULSE({vdd*(1-pat)} {vdd*pat} 19.5n {ts} {ts} {6n-ts} 12n)
Vq1 aq1 0 PULSE({vdd*pat} {vdd*(1-pat)} 20.0n {ts} {ts} {6n-ts} 12n)
Vq2 aq2 0 PULSE({vdd*(1-pat)} {vdd*pat} 20.5n {ts} {ts} {6n-ts} 12n)
Vq3 aq3 0 PULSE({vdd*pat} {vdd*(1-pat)} 21.0n {ts} {ts} {6n-ts} 12n)
Vp0 ap0 0 PULSE({vdd*pat} {vdd*(1-pat)} 21.5n {ts} {ts} {6n-ts} 12n)
Vp1 ap1 0 PULSE({vdd*(1-pat)} {vdd*pat} 20.0n {ts} {ts} {6n-ts} 12n)
Vp2 ap2 0 PULSE({vdd*pat} {vdd*(1-pat)} 20.5n {ts} {ts} {6n-ts} 12n)
Vp3 ap3 0 PULSE({vdd*(1-pat)} {vdd*pat} 21.0n {ts} {ts} {6n-ts} 12n)
Xdq0 aq0 q0 vdd vss ddrv
Xdq1 aq1 q1 vdd vss ddrv
Xdq2 aq2 q2 vdd vss ddrv
Xdq3 aq3 q3 vdd vss ddrv
Xdp0 ap0 p0 vdd vss ddrv
Xdp1 ap1 p1 vdd vss ddrv
Xdp2 ap2 p2 vdd vss ddrv
Xdp3 ap3 p3 vdd vss ddrv
* replica A's data as the logic's flops drive it: the pattern
Xda0 aq0 qa0 vdd vss ddrv
Xda1 aq1 qa1 vdd vss ddrv
Xda2 aq2 qa2 vdd vss ddrv
Xda3 aq3 qa3 vdd vss ddrv

Xmux q3 q2 q1 q0 p3 p2 p1 p0 cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 en out outp vdd vss mux4

* DCD code dcd[4:0], both predrivers as in tx_dq: codes 0 8 16 24 31 (00000 01000 10000 11000
* 11111), the J-th from 4.2 + 2.5J ns, then 16 from 17.2 ns for the trim part; 50 ps edges
Vd4 dcd4 0 PWL(0 0 9.2n 0 9.25n {vdd})
Vd3 dcd3 0 PWL(0 0 6.7n 0 6.75n {vdd} 9.2n {vdd} 9.25n 0 11.7n 0 11.75n {vdd} 17.2n {vdd} 17.25n 0)
Vd2 dcd2 0 PWL(0 0 14.2n 0 14.25n {vdd} 17.2n {vdd} 17.25n 0)
Vd1 dcd1 0 PWL(0 0 14.2n 0 14.25n {vdd} 17.2n {vdd} 17.25n 0)
Vd0 dcd0 0 PWL(0 0 14.2n 0 14.25n {vdd} 17.2n {vdd} 17.25n 0)
Xpm out dcd4 dcd3 dcd2 dcd1 dcd0 en dmain vdd vss predrv
Xpp outp dcd4 dcd3 dcd2 dcd1 dcd0 en dpost vdd vss predrv

* the driver at the ZQ codes, ffe 0; the pad as benches/qec_spread.sp loads it (250 fF, 60 ohm to
* VDDQ)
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
* sst_drv at ffe 0 is 24 identical slices in parallel (every sel low): one instance of m = 24 is
* the same circuit (ngspice puts the m on every kit device inside) at a quarter of the devices
Xdrv dmain dpost vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=24
Cpad pad 0 250f
Rt pad vddq 60
* pad_mon on the pad, enabled, Vref 0.70 x VDDQ; swap and en from the logic's flops; its out
* pmon into psdl's pm input selected (spice/qec.spice)
Vref vref 0 {0.70*vddq}
Vsw sws 0 {vdd*swp}
Xsw sws swap vdd vss ddrv
Xpen en pen vdd vss ddrv
Xmon pad vref swap pen pmon vdd vss pad_mon
Xpmi pmon vdd vdd vss psdl_pm

* replica A loaded as inside the psdl: pa meets only its input mux psdl_sel3 (the line behind it,
* 1148 devices, is left out: it would double the deck); A is selected (sel 00)
Xra qa3 qa2 qa1 qa0 cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 en pa vdd vss qec_rep
* replica B idle, its load on the phases as benches/qec_spread.sp has it (an active B moves every
* edge by 0.69 ps alike, within 0.09 ps, doc/failures.md)
Xqrb cd0 cd1 cd2 cd3 vss vdd vss qec_rep_in
Vpb pb 0 0
Xin pa pb vss vss vss mb vdd vss psdl_sel3

.save v(vdd) v(ph0) v(ph2) v(ph4) v(ph6) v(cd0) v(cd1) v(cd2) v(cd3) v(dmain) v(pad) v(xra.d)
+ v(pa) v(pmon)
.tran 5p 17.5n
.control
* the trim codes of the PWL above (tc1..tc3), block 0 at code 0
compose dcl values 0 8 16 24 31
compose tcl values 0 16 32 63
let ntc = length(tcl)
let pt = 0
while pt < 2
  alterparam pat = $&pt
  alterparam sk1 = 0
  reset
  set pn = a
  if pt eq 1
    set pn = b
  end
  if pt eq 0
    tran 5p 17.5n
  else
    let tend = (0.5*(47 + 24*(ntc - 1)) + 1.6)*1e-9
    tran 5p $&tend
  end
  rusage time
  meas tran vs{$pn} avg v(vdd) from=0 to=1n
  let h = vs{$pn}/2
  * the pad's levels as the spread deck takes them: its 2nd and 98th percentile on a 5 ps grid
  set tp = $curplot
  linearize v(pad)
  set lp = $curplot
  let tl = time
  let vp = v(pad)
  let w = (tl ge 5e-9) and (tl lt 7e-9)
  let nw = mean(w)*length(w)
  let a = vecmin(vp)
  let b = vecmax(vp)
  let i = 0
  while i < 30
    let x = (a + b)/2
    let f = mean(w*(vp gt x))*length(w)/nw
    if f gt 0.02
      let a = x
    else
      let b = x
    end
    let i = i + 1
  end
  set lvhi = "$&b"
  let a = vecmin(vp)
  let b = vecmax(vp)
  let i = 0
  while i < 30
    let x = (a + b)/2
    let f = mean(w*(vp lt x))*length(w)/nw
    if f lt 0.02
      let a = x
    else
      let b = x
    end
    let i = i + 1
  end
  set lvlo = "$&a"
  setplot $tp
  destroy $lp
  let padhi{$pn} = $lvhi
  let padlo{$pn} = $lvlo
  let pm = (padhi{$pn} + padlo{$pn})/2
  let jc = 0
  while jc < 5
    let dc = dcl[jc]
    let m = 0
    while m < 4
      let n = 8 + 5*jc + m
      let kk = n - 4*floor(n/4)
      let kp = 2*kk
      set ed = fall
      if kk - 2*floor(kk/2) eq pt
        set ed = rise
      end
      let ts = 0.5e-9*n - 0.1e-9
      meas tran o{$pn}{$&n} when v(ph{$&kp})=$&h rise=1 td=$&ts
      let o = o{$pn}{$&n}
      meas tran c{$pn}{$&n} when v(cd{$&kk})=$&h rise=1 td=$&o
      let s = c{$pn}{$&n}
      meas tran e{$pn}{$&n} when v(dmain)=$&h {$ed}=1 td=$&s
      let se = e{$pn}{$&n}
      meas tran g{$pn}{$&n} when v(pad)=$&pm cross=1 td=$&se
      meas tran r{$pn}{$&n} when v(xra.d)=$&h {$ed}=1 td=$&s
      let sr = r{$pn}{$&n}
      meas tran f{$pn}{$&n} when v(pa)=$&h cross=1 td=$&sr
      let dm = (se - o)*1e12
      let dg = (g{$pn}{$&n} - o)*1e12
      let dp = (sr - o)*1e12
      let wa = (f{$pn}{$&n} - o)*1e12
      meas tran q{$pn}{$&n} when v(pmon)=$&h {$ed}=1 td=$&se
      let dq = (q{$pn}{$&n} - o)*1e12
      echo "{$ed}_{$&kk}_d{$&dc} = $&wa"
      echo "pm_s0_{$ed}_{$&kk}_d{$&dc} = $&dq"
      echo "main_{$ed}_{$&kk}_d{$&dc} = $&dm"
      echo "pad_{$ed}_{$&kk}_d{$&dc} = $&dg"
      echo "pre_{$ed}_{$&kk}_d{$&dc} = $&dp"
      let m = m + 1
    end
    let jc = jc + 1
  end
  if pt eq 1
    let jt = 0
    while jt < ntc
      let tcode = tcl[jt]
      echo "trim_code_j{$&jt} = $&tcode"
      let gp = 0
      while gp < 2
        let m = 0
        while m < 4
          let n = 36 + 24*jt + 8*gp + m
          let kk = n - 4*floor(n/4)
          let kp = 2*kk
          set ed = fall
          let par = n - 2*floor(n/2) + gp
          if par - 2*floor(par/2) eq 1
            set ed = rise
          end
          let ts = 0.5e-9*n - 0.1e-9
          meas tran o{$pn}{$&n} when v(ph{$&kp})=$&h rise=1 td=$&ts
          let o = o{$pn}{$&n}
          meas tran c{$pn}{$&n} when v(cd{$&kk})=$&h rise=1 td=$&o
          let s = c{$pn}{$&n}
          meas tran e{$pn}{$&n} when v(dmain)=$&h {$ed}=1 td=$&s
          let se = e{$pn}{$&n}
          meas tran g{$pn}{$&n} when v(pad)=$&pm cross=1 td=$&se
          meas tran r{$pn}{$&n} when v(xra.d)=$&h {$ed}=1 td=$&s
          let sr = r{$pn}{$&n}
          meas tran f{$pn}{$&n} when v(pa)=$&h cross=1 td=$&sr
          let dm = (se - o)*1e12
          let dg = (g{$pn}{$&n} - o)*1e12
          let wa = (f{$pn}{$&n} - o)*1e12
          echo "trim_pad_{$ed}_{$&kk}_j{$&jt} = $&dg"
          echo "trim_dmain_{$ed}_{$&kk}_j{$&jt} = $&dm"
          echo "trim_rep_{$ed}_{$&kk}_j{$&jt} = $&wa"
          let m = m + 1
        end
        let gp = gp + 1
      end
      let jt = jt + 1
    end
  end
  * swap 1: the dcd part again, pad_mon's out read
  alterparam swp = 1
  reset
  tran 5p 17.5n
  rusage time
  meas tran vw{$pn} avg v(vdd) from=0 to=1n
  let h = vw{$pn}/2
  let jc = 0
  while jc < 5
    let dc = dcl[jc]
    let m = 0
    while m < 4
      let n = 8 + 5*jc + m
      let kk = n - 4*floor(n/4)
      let kp = 2*kk
      set ed = fall
      set eo = rise
      if kk - 2*floor(kk/2) eq pt
        set ed = rise
        set eo = fall
      end
      let ts = 0.5e-9*n - 0.1e-9
      meas tran wo{$pn}{$&n} when v(ph{$&kp})=$&h rise=1 td=$&ts
      let o = wo{$pn}{$&n}
      meas tran wc{$pn}{$&n} when v(cd{$&kk})=$&h rise=1 td=$&o
      let s = wc{$pn}{$&n}
      meas tran we{$pn}{$&n} when v(dmain)=$&h {$ed}=1 td=$&s
      let se = we{$pn}{$&n}
      meas tran wq{$pn}{$&n} when v(pmon)=$&h {$eo}=1 td=$&se
      let dq = (wq{$pn}{$&n} - o)*1e12
      echo "pm_s1_{$ed}_{$&kk}_d{$&dc} = $&dq"
      let m = m + 1
    end
    let jc = jc + 1
  end
  alterparam swp = 0
  let pt = pt + 1
end
* the skew part: 1010, c1 30 ps late, windows 8..11 against the first transient's
alterparam pat = 0
alterparam sk1 = 30
reset
tran 5p 7.2n
meas tran vss avg v(vdd) from=0 to=1n
let h = vss/2
* levels as above
set tp = $curplot
linearize v(pad)
set lp = $curplot
let tl = time
let vp = v(pad)
let w = (tl ge 5e-9) and (tl lt 7e-9)
let nw = mean(w)*length(w)
let a = vecmin(vp)
let b = vecmax(vp)
let i = 0
while i < 30
  let x = (a + b)/2
  let f = mean(w*(vp gt x))*length(w)/nw
  if f gt 0.02
    let a = x
  else
    let b = x
  end
  let i = i + 1
end
set lvhi = "$&b"
let a = vecmin(vp)
let b = vecmax(vp)
let i = 0
while i < 30
  let x = (a + b)/2
  let f = mean(w*(vp lt x))*length(w)/nw
  if f lt 0.02
    let a = x
  else
    let b = x
  end
  let i = i + 1
end
set lvlo = "$&a"
setplot $tp
destroy $lp
let padhis = $lvhi
let padlos = $lvlo
let pm = (padhis + padlos)/2
let m = 0
while m < 4
  let n = 8 + m
  let kp = 2*m
  set ed = fall
  if m - 2*floor(m/2) eq 0
    set ed = rise
  end
  let ts = 0.5e-9*n - 0.1e-9
  meas tran os{$&n} when v(ph{$&kp})=$&h rise=1 td=$&ts
  let o = os{$&n}
  meas tran cs{$&n} when v(cd{$&m})=$&h rise=1 td=$&o
  let s = cs{$&n}
  meas tran es{$&n} when v(dmain)=$&h {$ed}=1 td=$&s
  let se = es{$&n}
  meas tran gs{$&n} when v(pad)=$&pm cross=1 td=$&se
  meas tran rs{$&n} when v(xra.d)=$&h {$ed}=1 td=$&s
  let sr = rs{$&n}
  meas tran fs{$&n} when v(pa)=$&h cross=1 td=$&sr
  let dm = (se - o)*1e12
  let dg = (gs{$&n} - o)*1e12
  let wa = (fs{$&n} - o)*1e12
  echo "skew_pad_{$&m} = $&dg"
  echo "skew_dmain_{$&m} = $&dm"
  echo "skew_rep_{$&m} = $&wa"
  let m = m + 1
end
rusage traniter
.endc
.end
