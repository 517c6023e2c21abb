* psdl: pulse-shrinking line behind its pulse former; tap loss, stage shrink, count against width
* Pulses from an ideal 30 ps source through two kit inverters (the predriver copy's last stages)
* into pform (replica A) and psdl's pa; replica B's pform idles at the background level; sel = 00 (pa),
* en = 1; each therm output loads the logic's synchroniser input (2 fF). P = 0: one-hot (1-in-0)
* pulses, pol 0; P = 1: one-cold (0-in-1) pulses, pol 1. Widths at 50 % of vdd.
* Run 1 a polarity, tap 0: three 2.2 ns pulses (ww, also in the control section) p1 apart, each
* after a clear that ends 20 ps before it leaves the source; the third is read, after two periods
* of the stimulus (psdl_run1_clear_gap_pP_ps: that clear's end less the second pulse's trailing
* edge at f[32], > 0 when the read pulse meets cleared latches). Its widths at pa, at every
* coarse tap c[K] and at every fine node give psdl_tap_pP_K_ps = width(pa) - width(c[K])
* + tree loss (width(c[0]) - width(f[0]); the tree's paths are alike for every tap) and
* psdl_stage_pP_N_ps (stage N's shrink, of a pulse far wider than the line's span).
* Run 2, at tap psdl_ref_tap_pP (P = 0: the tap that would put 500 ps at mid-scale by the losses
* of run 1's first pulse; P = 1 takes P = 0's, from tapsw or from the same call, so both sweeps
* share a tap):
* two warm-up pulses as wide as the first point (the first pulse after the operating point reads
* low, F23), read and printed as psdl_warm_width_pP_ps and psdl_warm_count_pP (the first) and
* psdl_warm2_width_pP_ps and psdl_warm2_count_pP (the second), kept out of the sweep, so that
* the sweep starts on the third period; then nine pulses 1 ps apart whose widths the first
* pulse's losses would put at count ctgt + wallow ps (narrow pulses lose more in the last coarse
* units), each cleared before it reaches
* f[0] and read before the next clear (times from run 1's delays): psdl_width_pP_I_ps (at pa),
* psdl_count_pP_I, psdl_f0_width_pP_I_ps (at f[0], pulses with a count),
* psdl_dead_width_pP_ps (width at f[0] that ends at count 0, from the sweep),
* psdl_tap_check_pP_ps (the sweep's direct loss at that tap less run 1's).
* Per polarity: psdl_span_pP_ps (sum of the 64 shrinks), psdl_tap_step_min_pP_ps and _max_
* (steps between adjacent taps), psdl_span_margin_pP_ps (span - 60 - largest tap step),
* psdl_monotonic_pP (1 = counts never fall as width grows, and no bubble), psdl_missing_pP
* (counts absent between the sweep's least and largest); benches/gigdq.py prints the rows from
* the worse polarity.
* F2: psdl_mid_tap_pP_W (W = 470, 530 ps at pa) is the highest tap whose count, predicted from
* the measured tap losses, stage shrinks and the sweep's dead width, is at least 32;
* psdl_mid_count_pP_W_lo and _hi are the predicted counts there and one tap higher, so a
* mid-scale tap exists while both lie inside 1..63 (psdl_mid_scale_ok_pP = 1).
.param pol=0 tap=0 sweep=0 per=2n tclr=0.6n p1=6.8n
* polarities pfirst .. plast-1 (benches/gigdq.py runs each in its own folder, at once)
.param pfirst=0 plast=2
.csparam npf={pfirst}
.csparam npl={plast}
* the sweep's tap for P = 1 (-1: P = 0's from the same call, else the rule)
.param tapsw=-1
.csparam ntsw={tapsw}
.csparam hv={vdd/2}
.csparam p1v={p1}
.param ww=2.2n ws0=495p wst=1p

vdd vdd 0 {vdd}
vss vss 0 0
vb s0 0 {vdd*pol}
* run 1: three pulses of ww, p1 apart
vw0 s1a s0 pulse(0 {vdd*(1-2*pol)*(1-sweep)} 0.3n 30p 30p {ww-30p} 1)
vw1 s1b s1a pulse(0 {vdd*(1-2*pol)*(1-sweep)} {0.3n+p1} 30p 30p {ww-30p} 1)
vw s1 s1b pulse(0 {vdd*(1-2*pol)*(1-sweep)} {0.3n+2*p1} 30p 30p {ww-30p} 1)
* vpw, vpw2: the warm-up pulses, as wide as the sweep's first (vp0)
vpw s2 s1 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+0*per} 30p 30p {ws0-30p} 1)
vpw2 s3 s2 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+1*per} 30p 30p {ws0-30p} 1)
vp0 s4 s3 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+2*per} 30p 30p {ws0+0*wst-30p} 1)
vp1 s5 s4 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+3*per} 30p 30p {ws0+1*wst-30p} 1)
vp2 s6 s5 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+4*per} 30p 30p {ws0+2*wst-30p} 1)
vp3 s7 s6 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+5*per} 30p 30p {ws0+3*wst-30p} 1)
vp4 s8 s7 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+6*per} 30p 30p {ws0+4*wst-30p} 1)
vp5 s9 s8 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+7*per} 30p 30p {ws0+5*wst-30p} 1)
vp6 s10 s9 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+8*per} 30p 30p {ws0+6*wst-30p} 1)
vp7 s11 s10 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+9*per} 30p 30p {ws0+7*wst-30p} 1)
vp8 s12 s11 pulse(0 {vdd*(1-2*pol)*sweep} {0.3n+10*per} 30p 30p {ws0+8*wst-30p} 1)

* driver: the predriver copy's last two stages
xd1n d1 s12 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
xd1p d1 s12 vdd vdd sg13_lv_pmos w=2u l=0.13u ng=1 m=1
xd2n rin d1 vss vss sg13_lv_nmos w=4u l=0.13u ng=1 m=1
xd2p rin d1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=1 m=1

ven en 0 {vdd}
* sel1 sel0 = 00 takes pa; pm (pad_mon's out in the lane) rests low
vsel1 sel1 0 0
vsel0 sel0 0 0
vpm pm 0 0
vpol polin 0 {vdd*pol}
vt4 tap4 0 {vdd*floor(tap/16)}
vt3 tap3 0 {vdd*(floor(tap/8)-2*floor(tap/16))}
vt2 tap2 0 {vdd*(floor(tap/4)-2*floor(tap/8))}
vt1 tap1 0 {vdd*(floor(tap/2)-2*floor(tap/4))}
vt0 tap0 0 {vdd*(tap-2*floor(tap/2))}
* clr: one clear at the start, then one a period: run 1's end 20 ps before its next pulse leaves
* the source, run 2's before the next pulse reaches f[0]
vclr0 clr c1 pulse(0 {vdd} 0 20p 20p 200p 1)
vclr1 c1 cl2 pulse(0 {vdd*sweep} {0.3n+tclr} 20p 20p 200p {per})
vclr2 cl2 0 pulse(0 {vdd*(1-sweep)} {0.3n+p1-260p} 20p 20p 200p {p1})

xfa rin en pa vdd vss pform
xfb s0 en pb vdd vss pform
xdut pa pb pm sel1 sel0 polin clr tap4 tap3 tap2 tap1 tap0 therm63 therm62 therm61 therm60 therm59 therm58
+ therm57 therm56 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 therm47 therm46
+ therm45 therm44 therm43 therm42 therm41 therm40 therm39 therm38 therm37 therm36 therm35 therm34
+ therm33 therm32 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 therm23 therm22
+ therm21 therm20 therm19 therm18 therm17 therm16 therm15 therm14 therm13 therm12 therm11 therm10
+ therm9 therm8 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 en vdd vss psdl

* the logic's synchroniser inputs on therm, 2 fF each
.subckt syn8 a7 a6 a5 a4 a3 a2 a1 a0
c7 a7 0 2f
c6 a6 0 2f
c5 a5 0 2f
c4 a4 0 2f
c3 a3 0 2f
c2 a2 0 2f
c1 a1 0 2f
c0 a0 0 2f
.ends syn8
xs7 therm63 therm62 therm61 therm60 therm59 therm58 therm57 therm56 syn8
xs6 therm55 therm54 therm53 therm52 therm51 therm50 therm49 therm48 syn8
xs5 therm47 therm46 therm45 therm44 therm43 therm42 therm41 therm40 syn8
xs4 therm39 therm38 therm37 therm36 therm35 therm34 therm33 therm32 syn8
xs3 therm31 therm30 therm29 therm28 therm27 therm26 therm25 therm24 syn8
xs2 therm23 therm22 therm21 therm20 therm19 therm18 therm17 therm16 syn8
xs1 therm15 therm14 therm13 therm12 therm11 therm10 therm9 therm8 syn8
xs0 therm7 therm6 therm5 therm4 therm3 therm2 therm1 therm0 syn8

.save v(vdd) v(pa) v(xdut.c[0]) v(xdut.c[1]) v(xdut.c[2]) v(xdut.c[3]) v(xdut.c[4]) v(xdut.c[5])
+ v(xdut.c[6]) v(xdut.c[7]) v(xdut.c[8]) v(xdut.c[9]) v(xdut.c[10]) v(xdut.c[11]) v(xdut.c[12])
+ v(xdut.c[13]) v(xdut.c[14]) v(xdut.c[15]) v(xdut.c[16]) v(xdut.c[17]) v(xdut.c[18])
+ v(xdut.c[19]) v(xdut.c[20]) v(xdut.c[21]) v(xdut.c[22]) v(xdut.c[23]) v(xdut.c[24])
+ v(xdut.c[25]) v(xdut.c[26]) v(xdut.c[27]) v(xdut.c[28]) v(xdut.c[29]) v(xdut.c[30])
+ v(xdut.c[31]) v(xdut.f[0]) v(xdut.f[1]) v(xdut.f[2]) v(xdut.f[3]) v(xdut.f[4]) v(xdut.f[5])
+ v(xdut.f[6]) v(xdut.f[7]) v(xdut.f[8]) v(xdut.f[9]) v(xdut.f[10]) v(xdut.f[11]) v(xdut.f[12])
+ v(xdut.f[13]) v(xdut.f[14]) v(xdut.f[15]) v(xdut.f[16]) v(xdut.f[17]) v(xdut.f[18])
+ v(xdut.f[19]) v(xdut.f[20]) v(xdut.f[21]) v(xdut.f[22]) v(xdut.f[23]) v(xdut.f[24])
+ v(xdut.f[25]) v(xdut.f[26]) v(xdut.f[27]) v(xdut.f[28]) v(xdut.f[29]) v(xdut.f[30])
+ v(xdut.f[31]) v(xdut.f[32]) v(xdut.xf[0].mid) v(xdut.xf[1].mid) v(xdut.xf[2].mid)
+ v(xdut.xf[3].mid) v(xdut.xf[4].mid) v(xdut.xf[5].mid) v(xdut.xf[6].mid) v(xdut.xf[7].mid)
+ v(xdut.xf[8].mid) v(xdut.xf[9].mid) v(xdut.xf[10].mid) v(xdut.xf[11].mid) v(xdut.xf[12].mid)
+ v(xdut.xf[13].mid) v(xdut.xf[14].mid) v(xdut.xf[15].mid) v(xdut.xf[16].mid) v(xdut.xf[17].mid)
+ v(xdut.xf[18].mid) v(xdut.xf[19].mid) v(xdut.xf[20].mid) v(xdut.xf[21].mid) v(xdut.xf[22].mid)
+ v(xdut.xf[23].mid) v(xdut.xf[24].mid) v(xdut.xf[25].mid) v(xdut.xf[26].mid) v(xdut.xf[27].mid)
+ v(xdut.xf[28].mid) v(xdut.xf[29].mid) v(xdut.xf[30].mid) v(xdut.xf[31].mid) v(therm0) v(therm1)
+ v(therm2) v(therm3) v(therm4) v(therm5) v(therm6) v(therm7) v(therm8) v(therm9) v(therm10)
+ v(therm11) v(therm12) v(therm13) v(therm14) v(therm15) v(therm16) v(therm17) v(therm18)
+ v(therm19) v(therm20) v(therm21) v(therm22) v(therm23) v(therm24) v(therm25) v(therm26)
+ v(therm27) v(therm28) v(therm29) v(therm30) v(therm31) v(therm32) v(therm33) v(therm34)
+ v(therm35) v(therm36) v(therm37) v(therm38) v(therm39) v(therm40) v(therm41) v(therm42)
+ v(therm43) v(therm44) v(therm45) v(therm46) v(therm47) v(therm48) v(therm49) v(therm50)
+ v(therm51) v(therm52) v(therm53) v(therm54) v(therm55) v(therm56) v(therm57) v(therm58)
+ v(therm59) v(therm60) v(therm61) v(therm62) v(therm63)
.option klu
.control
set tst = 5p
* count aimed at by the sweep's widths, from run 1's losses, and the allowance (ps) for the
* narrow-pulse loss of the last coarse units
let ctgt = 24
let wallow = 40
let np = npf
let tref = 0
* vectors read after run 2 are made here, before any run, so that they outlive the run-1 plot
let tl = vector(32)
let sc = vector(65)
let st = vector(64)
let pd = 0
let tcl = 0
let tp0 = -1
while np < npl
  let mono = 1
  let miss = 0
  let bubb = 0
  let midok = 1
  alterparam pol = $&np
  alterparam sweep = 0
  alterparam tap = 0
  reset
  * run 1 ends 50 ps after the third pulse's trailing edge at c[31], the last edge it reads
  * (9.5 ns after its start at most)
  let t1p = 9.5n + 2*p1v
  stop when v(xdut.c[31]) gt $&hv
  tran $tst $&t1p
  let ie = 0
  while ie < 3
    if ie > 0
      let tstp = time[length(time)-1] + 10p
      delete all
      stop when v(xdut.c[31]) gt $&hv when time gt $&tstp
      resume
    end
    let tstp = time[length(time)-1] + 10p
    delete all
    stop when v(xdut.c[31]) lt $&hv when time gt $&tstp
    resume
    let ie = ie + 1
  end
  let tstp = time[length(time)-1] + 50p
  delete all
  stop when time gt $&tstp
  resume
  delete all
  meas tran vs avg v(vdd) from=0 to=100p
  let half = vs/2
  let tsrc = 0.3n + 2*p1v + 15p
  if np = 0
    meas tran wpm trig v(pa) val=$&half rise=3 targ v(pa) val=$&half fall=3
  else
    meas tran wpm trig v(pa) val=$&half fall=3 targ v(pa) val=$&half rise=3
  end
  let wpa = wpm
  if np = 0
    meas tran wpa0 trig v(pa) val=$&half rise=1 targ v(pa) val=$&half fall=1
  else
    meas tran wpa0 trig v(pa) val=$&half fall=1 targ v(pa) val=$&half rise=1
  end
  let wc = vector(32)
  let tc = vector(32)
  let wa = vector(32)
  let k = 0
  while k < 32
    meas tran cr when v(xdut.c[$&k])=$&half rise=3
    meas tran cw trig v(xdut.c[$&k]) val=$&half rise=3 targ v(xdut.c[$&k]) val=$&half fall=3
    meas tran ca trig v(xdut.c[$&k]) val=$&half rise=1 targ v(xdut.c[$&k]) val=$&half fall=1
    let wc[k] = cw
    let tc[k] = cr
    let wa[k] = ca
    let k = k + 1
  end
  meas tran fa0 trig v(xdut.f[0]) val=$&half rise=1 targ v(xdut.f[0]) val=$&half fall=1
  let wf = vector(33)
  let tf = vector(33)
  let k = 0
  while k < 33
    meas tran fr when v(xdut.f[$&k])=$&half rise=3
    meas tran fw trig v(xdut.f[$&k]) val=$&half rise=3 targ v(xdut.f[$&k]) val=$&half fall=3
    let wf[k] = fw
    let tf[k] = fr
    let k = k + 1
  end
  * run 1's clear before the read pulse outlasts the pulse before it in the fine line
  meas tran fl2 when v(xdut.f[32])=$&half fall=2
  let cgap = (0.3n + 2*p1v - 20p - fl2)*1e12
  echo "psdl_run1_clear_gap_p{$&np}_ps = $&cgap"
  let wm = vector(32)
  let h = half
  let k = 0
  while k < 32
    meas tran mw trig v(xdut.xf[$&k].mid) val=$&h fall=3 targ v(xdut.xf[$&k].mid) val=$&h rise=3
    let wm[k] = mw
    let k = k + 1
  end
  * stage shrinks (ps) and their running sum sc[n] = shrink of stages 0..n-1
  let st = vector(64)
  let sc = vector(65)
  let sc[0] = 0
  let k = 0
  while k < 32
    let st[2*k] = (wf[k] - wm[k])*1e12
    let st[2*k+1] = (wm[k] - wf[k+1])*1e12
    let k = k + 1
  end
  let k = 0
  while k < 64
    let sc[k+1] = sc[k] + st[k]
    let val = st[k]
    echo "psdl_stage_p{$&np}_{$&k}_ps = $&val"
    let k = k + 1
  end
  * tap losses (ps) and their steps
  let ltree = wc[0] - wf[0]
  let tl = vector(32)
  let k = 0
  while k < 32
    let tl[k] = (wpa - wc[k] + ltree)*1e12
    let val = tl[k]
    echo "psdl_tap_p{$&np}_{$&k}_ps = $&val"
    let k = k + 1
  end
  let ts = vector(31)
  let k = 0
  while k < 31
    let ts[k] = tl[k+1] - tl[k]
    let k = k + 1
  end
  let dstage = (tf[32] - tf[0])/64
  let dtree = tf[0] - tc[0]
  let span = sc[64]
  let tsmin = vecmin(ts)
  let tsmax = vecmax(ts)
  let smax = vecmax(st)
  let smin = vecmin(st)
  let dps = dstage*1e12
  let ltps = ltree*1e12
  let win = wpa*1e12
  echo "psdl_in_width_p{$&np}_ps = $&win"
  echo "psdl_tree_loss_p{$&np}_ps = $&ltps"
  echo "psdl_stage_delay_p{$&np}_ps = $&dps"
  echo "psdl_span_p{$&np}_ps = $&span"
  echo "psdl_tap_step_min_p{$&np}_ps = $&tsmin"
  echo "psdl_tap_step_max_p{$&np}_ps = $&tsmax"
  let marg = span - 60 - tsmax
  echo "psdl_span_margin_p{$&np}_ps = $&marg"
  * the sweep is aimed by the first pulse's tap losses (tla), as before run 1 read the third: they
  * lie 10 to 20 ps above the steady ones, about what narrow pulses lose beyond a wide one
  let tla = vector(32)
  let k = 0
  while k < 32
    let tla[k] = (wpa0 - wa[k] + wa[0] - fa0)*1e12
    let k = k + 1
  end
  * the sweep's tap, each polarity its own: the tap that would put 500 ps at mid-scale by those
  * losses (dead width taken as two stage delays for the choice only)
  let wcen = 500 + (wpa - 2.2n)*1e12
  let best = 1e6
  let k = 0
  while k < 32
    let e = mag(wcen - tla[k] - 2*dps - sc[32])
    if e < best
      let best = e
      let tref = k
    end
    let k = k + 1
  end
  if np = 0
    let tp0 = tref
  else
    if ntsw >= 0
      let tref = ntsw
    else
      if tp0 >= 0
        let tref = tp0
      end
    end
  end
  echo "psdl_ref_tap_p{$&np} = $&tref"
  * the sweep's widths: those losses would put them at count ctgt plus an allowance for the
  * extra loss of narrow pulses in the last coarse units (wallow ps); so the counts land below
  let wfp = 2*dps + sc[ctgt] + wallow
  let w0s = (wfp + tla[tref] - (wpa - 2.2n)*1e12 - 4.5)*1e-12
  * run 2: clears end 80 ps before a pulse reaches f[0]; a pulse has the stage delays of the
  * count run 1 predicts for it, plus four, to die before the next clear
  let df0 = tc[tref] - tsrc + dtree
  let wfin = (wfp + 4.5)*1e-12
  let pd = 0.3n + wfin + (ctgt + floor(wallow/(sc[64]/64)) + 9)*dstage + 0.3n
  let tcl = df0 - 0.3n
  alterparam sweep = 1
  alterparam tap = $&tref
  alterparam per = $&pd
  alterparam tclr = $&tcl
  alterparam ws0 = $&w0s
  reset
  let tend = 0.3n + 11*pd + tcl
  tran $tst $&tend
  meas tran vs2 avg v(vdd) from=0 to=100p
  let half = vs2/2
  let cnt = vector(9)
  let wsw = vector(9)
  let ldir = 0
  let nreach = 0
  let ip = 0
  while ip < 11
    let jp = ip + 1
    let isw = ip - 2
    if np = 0
      meas tran sl when v(pa)=$&half rise=$&jp
      meas tran stl when v(pa)=$&half fall=$&jp
    else
      meas tran sl when v(pa)=$&half fall=$&jp
      meas tran stl when v(pa)=$&half rise=$&jp
    end
    let wp = (stl - sl)*1e12
    let trd = 0.3n + (ip+1)*pd + tcl - 15p
    let c = 0
    let nb = 0
    let prev = 1
    let k = 0
    while k < 64
      meas tran q find v(therm$&k) at=$&trd
      let b = 0
      if q > half
        let b = 1
      end
      if b > prev
        let nb = nb + 1
      end
      let prev = b
      let c = c + b
      let k = k + 1
    end
    if ip = 0
      echo "psdl_warm_width_p{$&np}_ps = $&wp"
      echo "psdl_warm_count_p{$&np} = $&c"
    end
    if ip = 1
      echo "psdl_warm2_width_p{$&np}_ps = $&wp"
      echo "psdl_warm2_count_p{$&np} = $&c"
    end
    if ip > 1
      let bubb = bubb + nb
      let wsw[isw] = wp
      let cnt[isw] = c
      * the direct loss pa to f[0], from the pulses that reached the fine line (count > 0), each
      * read from 150 ps ahead of its arrival at f[0] (tcl + 0.3 ns after its start): a pulse
      * that died in the coarse line has no f[0] edge
      if c > 0
        let tpl = 0.45n + ip*pd + tcl
        meas tran g0l when v(xdut.f[0])=$&half rise=1 td=$&tpl
        meas tran g0t when v(xdut.f[0])=$&half fall=1 td=$&tpl
        let ldir = ldir + (stl - sl - g0t + g0l)*1e12
        let nreach = nreach + 1
        let wg = (g0t - g0l)*1e12
        echo "psdl_f0_width_p{$&np}_{$&isw}_ps = $&wg"
      end
      echo "psdl_width_p{$&np}_{$&isw}_ps = $&wp"
      echo "psdl_count_p{$&np}_{$&isw} = $&c"
      if isw > 0
        if cnt[isw] < cnt[isw-1]
          let mono = 0
        end
      end
    end
    let ip = ip + 1
  end
  * missing counts between the least and the largest count of the sweep
  let cmin = vecmin(cnt)
  let cmax = vecmax(cnt)
  let c = cmin
  while c <= cmax
    let seen = 0
    let ip = 0
    while ip < 9
      if cnt[ip] = c
        let seen = 1
      end
      let ip = ip + 1
    end
    if seen = 0
      let miss = miss + 1
    end
    let c = c + 1
  end
  if nreach > 0
    let ldir = ldir/nreach
  end
  let chk = ldir - tl[tref]
  echo "psdl_reached_p{$&np} = $&nreach"
  echo "psdl_tap_check_p{$&np}_ps = $&chk"
  * dead width at the fine line's input, from the sweep (pulses that lived 1..63 stages)
  let wd = 0
  let nd = 0
  let ip = 0
  while ip < 9
    let c = cnt[ip]
    if c > 0
      if c < 64
        let wd = wd + wsw[ip] - tl[tref] - sc[c] - st[c]/2
        let nd = nd + 1
      end
    end
    let ip = ip + 1
  end
  if nd > 0
    let wd = wd/nd
  else
    let wd = 0
    let midok = 0
  end
  echo "psdl_dead_width_p{$&np}_ps = $&wd"
  * F2: taps that bring 470 and 530 ps to mid-scale
  let wq = 470
  while wq < 531
    let kmid = -1
    let k = 0
    while k < 32
      let c = 0
      let n = 1
      while n < 65
        if sc[n] <= wq - tl[k] - wd
          let c = n
        end
        let n = n + 1
      end
      if c >= 32
        let kmid = k
        let clo = c
      end
      if k = kmid + 1
        let chi = c
      end
      let k = k + 1
    end
    if kmid < 0
      let midok = 0
      let clo = 0
      let chi = 0
    end
    if kmid = 31
      let midok = 0
      let chi = 0
    end
    if clo > 63
      let midok = 0
    end
    if chi < 1
      let midok = 0
    end
    echo "psdl_mid_tap_p{$&np}_{$&wq} = $&kmid"
    echo "psdl_mid_count_p{$&np}_{$&wq}_lo = $&clo"
    echo "psdl_mid_count_p{$&np}_{$&wq}_hi = $&chi"
    let wq = wq + 60
  end
  if bubb > 0
    let mono = 0
  end
  echo "psdl_bubbles_p{$&np} = $&bubb"
  echo "psdl_monotonic_p{$&np} = $&mono"
  echo "psdl_missing_p{$&np} = $&miss"
  echo "psdl_mid_scale_ok_p{$&np} = $&midok"
  let np = np + 1
end
.endc
.end
