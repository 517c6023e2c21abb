Gigdq redges: c'_k to the QEC replicas' psdl inputs, rising and falling data edge of each window, dcd 0 5 8 10 15
* Figures (ps): rise_K_dD, fall_K_dD, K = phase 0..3, D = dcd code 0, 5, 8, 10, 15: 50 % crossing
* of c'_K (phase_dly output K) to the 50 % crossing of replica A's pulse-former output (psdl pa)
* for the data edge that window W_K opens; main_rise_K_dD, main_fall_K_dD: the same edge at dmain
* (the main predrv into sst_drv), as benches/edges.sp reads it; pre_rise_K_dD, pre_fall_K_dD: the
* same edge at predrv_rep's output. Code 8 is the QEC training's (dcd at reset).
* benches/gigdq.py fills the other codes on the cubic fitted to the five (each edge a smooth
* 1/conductance curve of the code: within 0.11 ps of the 16-code deck at each corner) and prints
* rep_dcd_track_ps (worst |(rise - fall) on the replica path - (rise - fall) on the main path|
* over K and D) and rep_pre_track_ps (the same at predrv_rep's output).
* Static data as in edges.sp: q = 0101 (pat 0) and 1010 (pat 1) on the main mux4 and replica A,
* one transient each. Window n opens at about 0.5n ns; windows 0..7 settle the start; the J-th
* code (J = 0..4) is read on windows 8+5J .. 11+5J and steps 0.7 ns into window 7+5J, unread.
* Replica B is the same netlist as A (schematic or the same extracted mux4), so a run of B shows
* nothing a run of A does not; their mismatch is a mismatch-run matter. B stays as the phases'
* third mux4 with its data low; its out is still, so its predrv_rep, slice input and pform are
* left out and psdl's pb input is held low.

.param dly = 18
.param t0 = 0
.param t1 = 0
.param t2 = 0
.param t3 = 0
.param zq_pu = 16
.param zq_pd = 16
.param tr = 50p
.option klu
.include $ROOT/spice/ddrv.spice
.include $ROOT/spice/qec.spice

Vdd vdd 0 {vdd}
Vddq vddq 0 {vddq}
Vss vss 0 0
Ven en 0 {vdd}

* bench phases, 500 MHz, through the lane's phase buffers; 30 fF of wire on each phase net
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

* launch delay code dly[4:0]
Vk4 dly4 0 {vdd*floor(dly/16)}
Vk3 dly3 0 {vdd*(floor(dly/8)-2*floor(dly/16))}
Vk2 dly2 0 {vdd*(floor(dly/4)-2*floor(dly/8))}
Vk1 dly1 0 {vdd*(floor(dly/2)-2*floor(dly/4))}
Vk0 dly0 0 {vdd*(dly-2*floor(dly/2))}
Xdly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 cd0 cd1 cd2 cd3 vdd vss phase_dly

* trims t0..t3 (6 bits each)
Vt05 t0_5 0 {vdd*floor(t0/32)}
Vt04 t0_4 0 {vdd*(floor(t0/16)-2*floor(t0/32))}
Vt03 t0_3 0 {vdd*(floor(t0/8)-2*floor(t0/16))}
Vt02 t0_2 0 {vdd*(floor(t0/4)-2*floor(t0/8))}
Vt01 t0_1 0 {vdd*(floor(t0/2)-2*floor(t0/4))}
Vt00 t0_0 0 {vdd*(t0-2*floor(t0/2))}
Vt15 t1_5 0 {vdd*floor(t1/32)}
Vt14 t1_4 0 {vdd*(floor(t1/16)-2*floor(t1/32))}
Vt13 t1_3 0 {vdd*(floor(t1/8)-2*floor(t1/16))}
Vt12 t1_2 0 {vdd*(floor(t1/4)-2*floor(t1/8))}
Vt11 t1_1 0 {vdd*(floor(t1/2)-2*floor(t1/4))}
Vt10 t1_0 0 {vdd*(t1-2*floor(t1/2))}
Vt25 t2_5 0 {vdd*floor(t2/32)}
Vt24 t2_4 0 {vdd*(floor(t2/16)-2*floor(t2/32))}
Vt23 t2_3 0 {vdd*(floor(t2/8)-2*floor(t2/16))}
Vt22 t2_2 0 {vdd*(floor(t2/4)-2*floor(t2/8))}
Vt21 t2_1 0 {vdd*(floor(t2/2)-2*floor(t2/4))}
Vt20 t2_0 0 {vdd*(t2-2*floor(t2/2))}
Vt35 t3_5 0 {vdd*floor(t3/32)}
Vt34 t3_4 0 {vdd*(floor(t3/16)-2*floor(t3/32))}
Vt33 t3_3 0 {vdd*(floor(t3/8)-2*floor(t3/16))}
Vt32 t3_2 0 {vdd*(floor(t3/4)-2*floor(t3/8))}
Vt31 t3_1 0 {vdd*(floor(t3/2)-2*floor(t3/4))}
Vt30 t3_0 0 {vdd*(t3-2*floor(t3/2))}

* data: static, p_k = q_(k-1 mod 4) on the main mux4; replica A takes the same q
.param pat = 0
Vq0 aq0 0 {vdd*(1-pat)}
Vq1 aq1 0 {vdd*pat}
Vq2 aq2 0 {vdd*(1-pat)}
Vq3 aq3 0 {vdd*pat}
Vp0 ap0 0 {vdd*pat}
Vp1 ap1 0 {vdd*(1-pat)}
Vp2 ap2 0 {vdd*pat}
Vp3 ap3 0 {vdd*(1-pat)}
Xdq0 aq0 q0 vdd vss ddrv
Xdq1 aq1 q1 vdd vss ddrv
Xdq2 aq2 q2 vdd vss ddrv
Xdq3 aq3 q3 vdd vss ddrv
Xdp0 ap0 p0 vdd vss ddrv
Xdp1 ap1 p1 vdd vss ddrv
Xdp2 ap2 p2 vdd vss ddrv
Xdp3 ap3 p3 vdd vss ddrv
* replica data as the logic's flops drive it: A takes the pattern, B is held low
Vqa0 aqa0 0 {vdd*(1-pat)}
Vqa1 aqa1 0 {vdd*pat}
Vqa2 aqa2 0 {vdd*(1-pat)}
Vqa3 aqa3 0 {vdd*pat}
Vqb0 aqb0 0 0
Vqb1 aqb1 0 0
Vqb2 aqb2 0 0
Vqb3 aqb3 0 0
Xda0 aqa0 qa0 vdd vss ddrv
Xda1 aqa1 qa1 vdd vss ddrv
Xda2 aqa2 qa2 vdd vss ddrv
Xda3 aqa3 qa3 vdd vss ddrv
Xdb0 aqb0 qb0 vdd vss ddrv
Xdb1 aqb1 qb1 vdd vss ddrv
Xdb2 aqb2 qb2 vdd vss ddrv
Xdb3 aqb3 qb3 vdd vss ddrv

Xmux q3 q2 q1 q0 p3 p2 p1 p0 cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 en out outp vdd vss mux4

* DCD code dcd[3:0], both predrivers as in tx_dq: codes 0 5 8 10 15 (0000 0101 1000 1010 1111),
* the J-th from 4.2 + 2.5J ns, 50 ps edges
Vd3 dcd3 0 PWL(0 0 9.2n 0 9.25n {vdd})
Vd2 dcd2 0 PWL(0 0 6.7n 0 6.75n {vdd} 9.2n {vdd} 9.25n 0 14.2n 0 14.25n {vdd})
Vd1 dcd1 0 PWL(0 0 11.7n 0 11.75n {vdd})
Vd0 dcd0 0 PWL(0 0 6.7n 0 6.75n {vdd} 9.2n {vdd} 9.25n 0 14.2n 0 14.25n {vdd})
Xpm out dcd3 dcd2 dcd1 dcd0 en dmain vdd vss predrv
Xpp outp dcd3 dcd2 dcd1 dcd0 en dpost vdd vss predrv

* the driver at the ZQ codes, ffe 0; pad as at the channel's near end (250 fF, 60 ohm to VDDQ)
Vu4 pu4 0 {vdd*floor(zq_pu/16)}
Vu3 pu3 0 {vdd*(floor(zq_pu/8)-2*floor(zq_pu/16))}
Vu2 pu2 0 {vdd*(floor(zq_pu/4)-2*floor(zq_pu/8))}
Vu1 pu1 0 {vdd*(floor(zq_pu/2)-2*floor(zq_pu/4))}
Vu0 pu0 0 {vdd*(zq_pu-2*floor(zq_pu/2))}
Vn4 pd4 0 {vdd*floor(zq_pd/16)}
Vn3 pd3 0 {vdd*(floor(zq_pd/8)-2*floor(zq_pd/16))}
Vn2 pd2 0 {vdd*(floor(zq_pd/4)-2*floor(zq_pd/8))}
Vn1 pd1 0 {vdd*(floor(zq_pd/2)-2*floor(zq_pd/4))}
Vn0 pd0 0 {vdd*(zq_pd-2*floor(zq_pd/2))}
* sst_drv at ffe 0 is 24 identical slices in parallel (every sel low): one instance of m = 24 is
* the same circuit (ngspice puts the m on every kit device inside) at a quarter of the devices
Xdrv dmain dpost vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=24
Cpad pad 0 250f
Rt pad vddq 60


* replica A loaded as inside the psdl: pa meets only its input mux psdl_sel (the line behind it,
* 1148 devices, is left out: it would double the deck); A is selected
Vsel sel 0 0
Vselb selb 0 {vdd}
Xra qa3 qa2 qa1 qa0 cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd3 dcd2 dcd1 dcd0 en pa vdd vss qec_rep
Xrb qb3 qb2 qb1 qb0 vss vss vss vss cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 en ob obp vdd vss mux4
Vpb pb 0 0
Xin pa pb sel selb mb vdd vss psdl_sel

.save v(vdd) v(cd0) v(cd1) v(cd2) v(cd3) v(dmain) v(xra.d) v(pa)
.tran 5p 17.5n
.control
compose dcl values 0 5 8 10 15
let pt = 0
while pt < 2
  alterparam pat = $&pt
  reset
  set pn = a
  if pt eq 1
    set pn = b
  end
  run
  rusage time
  meas tran vs{$pn} avg v(vdd) from=0 to=1n
  let h = vs{$pn}/2
  let jc = 0
  while jc < 5
    let dc = dcl[jc]
    let m = 0
    while m < 4
      let n = 8 + 5*jc + m
      let kk = n - 4*floor(n/4)
      set ed = fall
      if kk - 2*floor(kk/2) eq pt
        set ed = rise
      end
      let ts = 0.5e-9*n
      meas tran c{$pn}{$&n} when v(cd{$&kk})=$&h rise=1 td=$&ts
      let s = c{$pn}{$&n}
      meas tran e{$pn}{$&n} when v(dmain)=$&h {$ed}=1 td=$&s
      meas tran r{$pn}{$&n} when v(xra.d)=$&h {$ed}=1 td=$&s
      let sr = r{$pn}{$&n}
      meas tran f{$pn}{$&n} when v(pa)=$&h cross=1 td=$&sr
      let dm = (e{$pn}{$&n} - s)*1e12
      let dp = (sr - s)*1e12
      let wa = (f{$pn}{$&n} - s)*1e12
      echo "{$ed}_{$&kk}_d{$&dc} = $&wa"
      echo "main_{$ed}_{$&kk}_d{$&dc} = $&dm"
      echo "pre_{$ed}_{$&kk}_d{$&dc} = $&dp"
      let m = m + 1
    end
    let jc = jc + 1
  end
  let pt = pt + 1
end
rusage traniter
.endc
.end
