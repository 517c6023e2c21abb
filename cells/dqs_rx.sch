v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_rx: DQS receiver, pad against vref, restored to CMOS dqs_t and dqs_c} -850 -900 0 0 0.45 0.45 {}
T {NMOS pair into PMOS diodes on vddq, two current-mode converters with swapped inputs, one inverter each and a cross-coupled restore on vdd.
dqs_t and dqs_c come from one differential signal. en = 0: bias off, oa parked low and ob high: dqs_t = 0, dqs_c = 1, no static current.} -850 -850 0 0 0.28 0.28 {}
C {devices/ipin.sym} -150 -150 0 0 {name=p0 lab=pad}
C {devices/ipin.sym} -150 -100 0 0 {name=p1 lab=vref}
C {devices/ipin.sym} -580 -200 0 0 {name=p2 lab=iref}
C {devices/ipin.sym} -900 -420 0 0 {name=p3 lab=en}
C {devices/opin.sym} 2950 -350 0 0 {name=p4 lab=dqs_t}
C {devices/opin.sym} 2950 -300 0 0 {name=p5 lab=dqs_c}
C {devices/iopin.sym} -50 -600 0 1 {name=p6 lab=vddq}
C {devices/iopin.sym} -850 -680 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -850 100 0 1 {name=p8 lab=vss}
N -850 -680 2800 -680 {lab=vdd}
N -50 -600 1850 -600 {lab=vddq}
N -850 100 2800 100 {lab=vss}
T {bias and enable} -850 -740 0 0 0.35 0.35 {}
T {stage 1: pair against vref} -50 -740 0 0 0.35 0.35 {}
T {stage 2: converters, oa = I1 - I2, ob = I2 - I1} 700 -740 0 0 0.35 0.35 {}
T {parking} 1680 -740 0 0 0.35 0.35 {}
T {restore (vdd)} 2100 -740 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -780 -480 0 0 {name=MEP l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -760 -480 -760 -510 {lab=vdd}
N -760 -510 -760 -680 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -780 -360 0 0 {name=MEN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -760 -360 -760 -330 {lab=vss}
N -760 -330 -760 100 {lab=vss}
N -760 -450 -760 -420 {lab=enb}
N -760 -420 -760 -390 {lab=enb}
N -760 -420 -690 -420 {lab=enb}
C {devices/lab_pin.sym} -690 -420 0 1 {name=l1 sig_type=std_logic lab=enb}
N -800 -480 -820 -480 {lab=en}
N -820 -480 -820 -420 {lab=en}
N -820 -420 -820 -360 {lab=en}
N -820 -360 -800 -360 {lab=en}
N -900 -420 -820 -420 {lab=en}
T {MEP, MEN: enable inverter, minimum} -740 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -480 -150 0 0 {name=MBD l=0.5u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -460 -150 -460 -120 {lab=vss}
N -460 -120 -460 100 {lab=vss}
N -500 -150 -500 -200 {lab=iref}
N -500 -200 -460 -200 {lab=iref}
N -460 -200 -460 -180 {lab=iref}
N -580 -200 -500 -200 {lab=iref}
C {sg13g2_pr/sg13_lv_nmos.sym} -340 -150 0 0 {name=MBS l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -320 -180 -320 -200 {lab=iref}
N -460 -200 -320 -200 {lab=iref}
N -320 -150 -320 -120 {lab=vss}
N -320 -120 -320 100 {lab=vss}
C {devices/lab_pin.sym} -360 -150 0 0 {name=l2 sig_type=std_logic lab=enb}
N -320 -200 -250 -200 {lab=iref}
N -250 -200 -250 -20 {lab=iref}
N -250 -20 210 -20 {lab=iref}
T {MBD: bias diode for the bench 100 uA; 0.5u long so that
the tail copies it within a few %, 4u wide so that the
tail stays saturated on a 0.3 V tail node} -580 -420 0 0 0.2 0.2 {}
T {MBS: en = 0 shorts the diode: the tail is off,
the bench current goes to vss} -580 -340 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 230 -20 0 0 {name=MT1 l=0.5u w=4u ng=1 m=12 model=sg13_lv_nmos spiceprefix=X}
N 250 -20 250 10 {lab=vss}
N 250 10 250 100 {lab=vss}
N 50 -120 50 -90 {lab=st}
N 50 -90 250 -90 {lab=st}
N 250 -90 450 -90 {lab=st}
N 450 -120 450 -90 {lab=st}
N 250 -90 250 -50 {lab=st}
C {devices/lab_wire.sym} 150 -90 0 0 {name=l3 sig_type=std_logic lab=st}
T {MT1: tail, m = 12: 12 x 100 uA; the pair's
current is what the mirrors hand on, so it
sets the slew of oa and ob into the inverters} 290 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 30 -150 0 0 {name=M1P l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 50 -150 110 -150 {lab=vss}
C {devices/lab_pin.sym} 110 -150 0 1 {name=l4 sig_type=std_logic lab=vss}
N -150 -150 10 -150 {lab=pad}
C {sg13g2_pr/sg13_lv_nmos.sym} 470 -150 0 1 {name=M1R l=0.13u w=32u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 450 -150 390 -150 {lab=vss}
C {devices/lab_pin.sym} 390 -150 0 0 {name=l5 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 490 -150 0 1 {name=l16 sig_type=std_logic lab=vref}
T {M1P, M1R: input pair, 32u in 8 fingers:
half the overdrive of 16u, so the pad moves
less past vref before the pair is steered
(16u: 225 ps at ss_hot, old bench)} 100 -300 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 30 -420 0 0 {name=MDN l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 50 -420 50 -450 {lab=vddq}
N 50 -450 50 -600 {lab=vddq}
N 50 -390 50 -360 {lab=xn}
N 50 -360 50 -300 {lab=xn}
N 50 -300 50 -180 {lab=xn}
N 10 -420 10 -360 {lab=xn}
N 10 -360 50 -360 {lab=xn}
N 10 -420 10 -520 {lab=xn}
N 50 -300 -10 -300 {lab=xn}
C {devices/capa.sym} -10 -270 0 0 {name=CWxn m=1 value=2f}
N -10 -240 -10 -220 {lab=vss}
C {devices/lab_pin.sym} -10 -220 0 0 {name=l6 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 50 -330 3 0 {name=l7 sig_type=std_logic lab=xn}
C {sg13g2_pr/sg13_lv_pmos.sym} 470 -420 0 1 {name=MDP l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 450 -420 450 -450 {lab=vddq}
N 450 -450 450 -600 {lab=vddq}
N 450 -390 450 -360 {lab=xp}
N 450 -360 450 -300 {lab=xp}
N 450 -300 450 -180 {lab=xp}
N 490 -420 490 -360 {lab=xp}
N 490 -360 450 -360 {lab=xp}
N 490 -420 490 -550 {lab=xp}
N 450 -300 510 -300 {lab=xp}
C {devices/capa.sym} 510 -270 0 0 {name=CWxp m=1 value=2f}
N 510 -240 510 -220 {lab=vss}
C {devices/lab_pin.sym} 510 -220 0 0 {name=l8 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 450 -330 3 0 {name=l9 sig_type=std_logic lab=xp}
T {MDN, MDP: PMOS diodes, 20u in 5 fingers,
carry I1 (pad side) and I2 (vref side);
the stage-2 copies mirror them 1:1} 100 -380 0 0 0.2 0.2 {}
N 10 -520 710 -520 {lab=xn}
N 710 -520 1460 -520 {lab=xn}
N 490 -550 960 -550 {lab=xp}
N 960 -550 1210 -550 {lab=xp}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 -420 0 0 {name=MCAU l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 750 -420 750 -450 {lab=vddq}
N 750 -450 750 -600 {lab=vddq}
N 710 -420 710 -520 {lab=xn}
N 750 -390 750 -250 {lab=oa}
N 750 -250 750 -180 {lab=oa}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -420 0 0 {name=MCAF l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -420 1000 -450 {lab=vddq}
N 1000 -450 1000 -600 {lab=vddq}
N 960 -420 960 -550 {lab=xp}
N 1000 -390 1000 -210 {lab=nda}
N 1000 -210 1000 -180 {lab=nda}
C {sg13g2_pr/sg13_lv_nmos.sym} 770 -150 0 1 {name=MCAM l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 750 -150 750 -120 {lab=vss}
N 750 -120 750 100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 -150 0 0 {name=MCAD l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1000 -150 1000 -120 {lab=vss}
N 1000 -120 1000 100 {lab=vss}
N 790 -150 960 -150 {lab=nda}
N 960 -150 960 -210 {lab=nda}
N 960 -210 1000 -210 {lab=nda}
T {MCAU: 1:1 copy of MDN,
pulls oa up with I1.
MCAF: 1:1 copy of MDP,
feeds the mirror below} 780 -380 0 0 0.2 0.2 {}
T {MCAD, MCAM: NMOS mirror 1:1
(12u): pulls oa down with I2,
so oa switches where
I1 = I2 (pad = vref)} 1030 -380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1230 -420 0 0 {name=MCBU l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1250 -420 1250 -450 {lab=vddq}
N 1250 -450 1250 -600 {lab=vddq}
N 1210 -420 1210 -550 {lab=xp}
N 1250 -390 1250 -280 {lab=ob}
N 1250 -280 1250 -180 {lab=ob}
C {sg13g2_pr/sg13_lv_pmos.sym} 1480 -420 0 0 {name=MCBF l=0.13u w=20u ng=5 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 -420 1500 -450 {lab=vddq}
N 1500 -450 1500 -600 {lab=vddq}
N 1460 -420 1460 -520 {lab=xn}
N 1500 -390 1500 -210 {lab=ndb}
N 1500 -210 1500 -180 {lab=ndb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1270 -150 0 1 {name=MCBM l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1250 -150 1250 -120 {lab=vss}
N 1250 -120 1250 100 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1480 -150 0 0 {name=MCBD l=0.13u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 -150 1500 -120 {lab=vss}
N 1500 -120 1500 100 {lab=vss}
N 1290 -150 1460 -150 {lab=ndb}
N 1460 -150 1460 -210 {lab=ndb}
N 1460 -210 1500 -210 {lab=ndb}
T {MCBU, MCBF, MCBD, MCBM:
the same with I1 and I2
swapped: ob falls as
the pad rises} 1280 -380 0 0 0.2 0.2 {}
N 750 -250 1700 -250 {lab=oa}
N 1700 -250 1950 -250 {lab=oa}
N 1950 -250 2290 -250 {lab=oa}
N 1250 -280 1850 -280 {lab=ob}
N 1850 -280 1950 -280 {lab=ob}
N 1950 -280 2090 -280 {lab=ob}
C {devices/lab_wire.sym} 860 -250 0 0 {name=l10 sig_type=std_logic lab=oa}
C {devices/lab_wire.sym} 1360 -280 0 0 {name=l11 sig_type=std_logic lab=ob}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -420 0 0 {name=MPAD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1700 -420 1700 -450 {lab=vddq}
N 1700 -450 1700 -470 {lab=vddq}
N 1700 -470 1700 -600 {lab=vddq}
N 1660 -420 1660 -470 {lab=vddq}
N 1660 -470 1700 -470 {lab=vddq}
N 1700 -390 1700 -250 {lab=oa}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -150 0 0 {name=MPA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1700 -250 1700 -180 {lab=oa}
C {devices/lab_pin.sym} 1660 -150 0 0 {name=l12 sig_type=std_logic lab=enb}
N 1700 -150 1700 -120 {lab=vss}
N 1700 -120 1700 100 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1830 -420 0 0 {name=MPB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1850 -420 1850 -450 {lab=vddq}
N 1850 -450 1850 -600 {lab=vddq}
C {devices/lab_pin.sym} 1810 -420 0 0 {name=l13 sig_type=std_logic lab=en}
N 1850 -390 1850 -280 {lab=ob}
C {sg13g2_pr/sg13_lv_nmos.sym} 1830 -150 0 0 {name=MPBD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1850 -280 1850 -180 {lab=ob}
N 1810 -150 1810 -100 {lab=vss}
N 1810 -100 1850 -100 {lab=vss}
N 1850 -150 1850 -120 {lab=vss}
N 1850 -120 1850 -100 {lab=vss}
N 1850 -100 1850 100 {lab=vss}
T {MPA, MPB: en = 0 parks oa low and ob high (minimum devices);
MPAD, MPBD: off dummies, so that oa and ob carry equal loads} 1550 -665 0 0 0.2 0.2 {}
C {devices/capa.sym} 1950 -220 0 0 {name=CWoa m=1 value=2f}
N 1950 -190 1950 -170 {lab=vss}
C {devices/lab_pin.sym} 1950 -170 0 0 {name=l14 sig_type=std_logic lab=vss}
C {devices/capa.sym} 1950 -310 2 0 {name=CWob m=1 value=2f}
N 1950 -340 1950 -360 {lab=vss}
C {devices/lab_pin.sym} 1950 -360 0 0 {name=l15 sig_type=std_logic lab=vss}
T {CWxn, CWxp, CWoa, CWob: wire estimates} 1880 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 -420 0 0 {name=MIPt l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2150 -420 2150 -450 {lab=vdd}
N 2150 -450 2150 -680 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 -150 0 0 {name=MINt l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2150 -150 2150 -120 {lab=vss}
N 2150 -120 2150 100 {lab=vss}
N 2110 -420 2090 -420 {lab=ob}
N 2090 -420 2090 -280 {lab=ob}
N 2090 -280 2090 -150 {lab=ob}
N 2090 -150 2110 -150 {lab=ob}
N 2150 -390 2150 -350 {lab=dqs_t}
N 2150 -350 2150 -180 {lab=dqs_t}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 -420 0 0 {name=MIPc l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2350 -420 2350 -450 {lab=vdd}
N 2350 -450 2350 -680 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 -150 0 0 {name=MINc l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2350 -150 2350 -120 {lab=vss}
N 2350 -120 2350 100 {lab=vss}
N 2310 -420 2290 -420 {lab=oa}
N 2290 -420 2290 -250 {lab=oa}
N 2290 -250 2290 -150 {lab=oa}
N 2290 -150 2310 -150 {lab=oa}
N 2350 -390 2350 -300 {lab=dqs_c}
N 2350 -300 2350 -180 {lab=dqs_c}
T {MIPt, MINt, MIPc, MINc: output
inverters, 8u / 4u in 2 fingers: a
slicer clock (24u of gate, about 35 fF)
plus 20 fF of wire; P = 2 N: 2.5 N
skewed t against c by 13 to 17 ps} 2370 -100 0 0 0.2 0.2 {}
N 2150 -350 2540 -350 {lab=dqs_t}
N 2350 -300 2600 -300 {lab=dqs_c}
N 2600 -300 2740 -300 {lab=dqs_c}
C {sg13g2_pr/sg13_lv_pmos.sym} 2580 -420 0 0 {name=MXP0 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2600 -420 2600 -450 {lab=vdd}
N 2600 -450 2600 -680 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2580 -150 0 0 {name=MXN0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2600 -150 2600 -120 {lab=vss}
N 2600 -120 2600 100 {lab=vss}
N 2560 -420 2540 -420 {lab=dqs_t}
N 2540 -420 2540 -350 {lab=dqs_t}
N 2540 -350 2540 -150 {lab=dqs_t}
N 2540 -150 2560 -150 {lab=dqs_t}
N 2600 -390 2600 -300 {lab=dqs_c}
N 2600 -300 2600 -180 {lab=dqs_c}
C {sg13g2_pr/sg13_lv_pmos.sym} 2780 -420 0 0 {name=MXP1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2800 -420 2800 -450 {lab=vdd}
N 2800 -450 2800 -680 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2780 -150 0 0 {name=MXN1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2800 -150 2800 -120 {lab=vss}
N 2800 -120 2800 100 {lab=vss}
N 2760 -420 2740 -420 {lab=dqs_c}
N 2740 -420 2740 -300 {lab=dqs_c}
N 2740 -300 2740 -150 {lab=dqs_c}
N 2740 -150 2760 -150 {lab=dqs_c}
N 2800 -390 2800 -350 {lab=dqs_t}
N 2800 -350 2800 -180 {lab=dqs_t}
N 2540 -350 2800 -350 {lab=dqs_t}
N 2800 -350 2950 -350 {lab=dqs_t}
N 2740 -300 2950 -300 {lab=dqs_c}
T {MXP0, MXN0, MXP1, MXN1: cross-coupled
pair, 6u / 3u, 0.75 of the output
inverters: pulls dqs_t and dqs_c to
cross together (3u / 1.5u left 6 to
12 ps of skew, 5u / 2.5u 5.2 ps at
ss_hot); each 1u adds about 8 ps} 2830 -90 0 0 0.2 0.2 {}
