v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {out follows the pad at swap = 0 and is its inverse at swap = 1: the swap exchanges the divided pad and vref ahead of every stage, so
offsets and rise/fall differences change sign and cancel over the two readings. Vref = 0.70 VDDQ.
en = 0: dividers off (pd = pad, vd = vref), switches open, a = b = 0, bias and tails off, o1..o4 = vdd, n1 = y = vdd, out = 0.} -2500 -980 0 0 0.28 0.28 {}
C {devices/ipin.sym} -1310 -430 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -1310 -90 0 0 {name=p2 lab=vref}
C {devices/ipin.sym} -2500 -330 0 0 {name=p3 lab=en}
C {devices/ipin.sym} -2500 100 0 0 {name=p4 lab=swap}
C {devices/opin.sym} 2500 -230 0 0 {name=p5 lab=out}
C {devices/iopin.sym} -2500 -800 2 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -2500 500 2 0 {name=p7 lab=vss}
N -2500 -800 2500 -800 {lab=vdd}
N -2500 500 2500 500 {lab=vss}
T {controls} -2500 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -400 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2420 -400 -2420 -400 {lab=en}
C {devices/lab_pin.sym} -2420 -400 0 0 {name=l1 sig_type=std_logic lab=en}
N -2380 -400 -2380 -430 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 -260 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2420 -260 -2420 -260 {lab=en}
C {devices/lab_pin.sym} -2420 -260 0 0 {name=l2 sig_type=std_logic lab=en}
N -2380 -260 -2380 -230 {lab=vss}
N -2380 -370 -2380 -290 {lab=enb}
N -2380 -330 -2320 -330 {lab=enb}
C {devices/lab_pin.sym} -2320 -330 0 1 {name=l3 sig_type=std_logic lab=enb}
N -2420 -400 -2420 -260 {lab=en}
N -2500 -330 -2420 -330 {lab=en}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 40 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2420 40 -2420 40 {lab=swap}
C {devices/lab_pin.sym} -2420 40 0 0 {name=l4 sig_type=std_logic lab=swap}
N -2380 40 -2380 10 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 180 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2420 180 -2420 180 {lab=swap}
C {devices/lab_pin.sym} -2420 180 0 0 {name=l5 sig_type=std_logic lab=swap}
N -2380 180 -2380 210 {lab=vss}
N -2380 70 -2380 150 {lab=swb}
N -2380 110 -2320 110 {lab=swb}
C {devices/lab_pin.sym} -2320 110 0 1 {name=l6 sig_type=std_logic lab=swb}
N -2420 40 -2420 180 {lab=swap}
N -2500 100 -2420 100 {lab=swap}
T {MPE, MNE: enb = NOT en
MPS, MNS: swb = NOT swap
minimum} -2500 260 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2250 -560 0 0 {name=MPA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2270 -560 -2310 -560 {lab=en}
C {devices/lab_pin.sym} -2310 -560 0 0 {name=l7 sig_type=std_logic lab=en}
N -2230 -560 -2230 -590 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -2050 -560 0 0 {name=MPA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -2070 -560 -2110 -560 {lab=swb}
C {devices/lab_pin.sym} -2110 -560 0 0 {name=l8 sig_type=std_logic lab=swb}
N -2030 -560 -2030 -590 {lab=vdd}
N -2230 -530 -2230 -480 {lab=g0b}
N -2030 -530 -2030 -480 {lab=g0b}
N -2230 -480 -2030 -480 {lab=g0b}
C {sg13g2_pr/sg13_lv_nmos.sym} -2250 -380 0 0 {name=MNA1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2270 -380 -2310 -380 {lab=en}
C {devices/lab_pin.sym} -2310 -380 0 0 {name=l9 sig_type=std_logic lab=en}
N -2230 -380 -2200 -380 {lab=vss}
C {devices/lab_pin.sym} -2200 -380 0 1 {name=l10 sig_type=std_logic lab=vss}
N -2230 -480 -2230 -410 {lab=g0b}
C {sg13g2_pr/sg13_lv_nmos.sym} -2250 -260 0 0 {name=MNA2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2270 -260 -2310 -260 {lab=swb}
C {devices/lab_pin.sym} -2310 -260 0 0 {name=l11 sig_type=std_logic lab=swb}
N -2230 -260 -2230 -230 {lab=vss}
N -2230 -350 -2230 -290 {lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} -1890 -560 0 0 {name=MPA3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1910 -560 -1910 -560 {lab=g0b}
C {devices/lab_pin.sym} -1910 -560 0 0 {name=l12 sig_type=std_logic lab=g0b}
N -1870 -560 -1870 -590 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1890 -380 0 0 {name=MNA3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1910 -380 -1910 -380 {lab=g0b}
C {devices/lab_pin.sym} -1910 -380 0 0 {name=l13 sig_type=std_logic lab=g0b}
N -1870 -380 -1870 -350 {lab=vss}
N -1910 -560 -1910 -380 {lab=g0b}
N -2030 -480 -1910 -480 {lab=g0b}
N -1870 -530 -1870 -410 {lab=g0}
N -1870 -470 -1820 -470 {lab=g0}
C {devices/lab_pin.sym} -1820 -470 0 1 {name=l14 sig_type=std_logic lab=g0}
C {sg13g2_pr/sg13_lv_pmos.sym} -1760 -560 0 0 {name=MPB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1780 -560 -1820 -560 {lab=en}
C {devices/lab_pin.sym} -1820 -560 0 0 {name=l15 sig_type=std_logic lab=en}
N -1740 -560 -1740 -590 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -1560 -560 0 0 {name=MPB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1580 -560 -1620 -560 {lab=swap}
C {devices/lab_pin.sym} -1620 -560 0 0 {name=l16 sig_type=std_logic lab=swap}
N -1540 -560 -1540 -590 {lab=vdd}
N -1740 -530 -1740 -480 {lab=g1b}
N -1540 -530 -1540 -480 {lab=g1b}
N -1740 -480 -1540 -480 {lab=g1b}
C {sg13g2_pr/sg13_lv_nmos.sym} -1760 -380 0 0 {name=MNB1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1780 -380 -1820 -380 {lab=en}
C {devices/lab_pin.sym} -1820 -380 0 0 {name=l17 sig_type=std_logic lab=en}
N -1740 -380 -1710 -380 {lab=vss}
C {devices/lab_pin.sym} -1710 -380 0 1 {name=l18 sig_type=std_logic lab=vss}
N -1740 -480 -1740 -410 {lab=g1b}
C {sg13g2_pr/sg13_lv_nmos.sym} -1760 -260 0 0 {name=MNB2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1780 -260 -1820 -260 {lab=swap}
C {devices/lab_pin.sym} -1820 -260 0 0 {name=l19 sig_type=std_logic lab=swap}
N -1740 -260 -1740 -230 {lab=vss}
N -1740 -350 -1740 -290 {lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -560 0 0 {name=MPB3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1420 -560 -1420 -560 {lab=g1b}
C {devices/lab_pin.sym} -1420 -560 0 0 {name=l20 sig_type=std_logic lab=g1b}
N -1380 -560 -1380 -590 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 -380 0 0 {name=MNB3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1420 -380 -1420 -380 {lab=g1b}
C {devices/lab_pin.sym} -1420 -380 0 0 {name=l21 sig_type=std_logic lab=g1b}
N -1380 -380 -1380 -350 {lab=vss}
N -1420 -560 -1420 -380 {lab=g1b}
N -1540 -480 -1420 -480 {lab=g1b}
N -1380 -530 -1380 -410 {lab=g1}
N -1380 -470 -1330 -470 {lab=g1}
C {devices/lab_pin.sym} -1330 -470 0 1 {name=l22 sig_type=std_logic lab=g1}
T {MPA1..MNA2: g0b = NAND(en, swb)
MPB1..MNB2: g1b = NAND(en, swap)
MPA3, MNA3, MPB3, MNB3: g0, g1
0.6 / 0.3 um: static during a read} -2250 -180 0 0 0.2 0.2 {}
T {bias} -800 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -740 -620 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -760 -620 -800 -620 {lab=enb}
C {devices/lab_pin.sym} -800 -620 0 0 {name=l23 sig_type=std_logic lab=enb}
N -720 -620 -720 -650 {lab=vdd}
C {sg13g2_pr/rppd.sym} -720 -520 0 0 {name=RB w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=31k}
N -720 -590 -720 -550 {lab=rt}
N -720 -490 -720 -430 {lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -400 0 0 {name=MB l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -720 -400 -720 -370 {lab=vss}
N -760 -400 -760 -450 {lab=bn}
N -760 -450 -720 -450 {lab=bn}
N -720 -450 -620 -450 {lab=bn}
C {devices/lab_pin.sym} -620 -450 0 1 {name=l24 sig_type=std_logic lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -300 0 0 {name=MBD l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -660 -300 -700 -300 {lab=enb}
C {devices/lab_pin.sym} -700 -300 0 0 {name=l25 sig_type=std_logic lab=enb}
N -620 -300 -620 -270 {lab=vss}
N -620 -330 -620 -350 {lab=bn}
C {devices/lab_pin.sym} -620 -350 0 1 {name=l26 sig_type=std_logic lab=bn}
T {MPB, RB, MB: about 20 uA while en
(RB 31 kohm from vdd less a Vgs);
MB 2 / 0.5 um: tails at 16 x, 0.5 um
keeps their gates (48 um2) small
MBD 4 um: bn = 0 within 0.2 ns of en = 0} -760 -200 0 0 0.2 0.2 {}
T {swap switches} -480 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -620 0 0 {name=MPS1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -400 -620 -440 -620 {lab=g0b}
C {devices/lab_pin.sym} -440 -620 0 0 {name=l27 sig_type=std_logic lab=g0b}
N -360 -620 -330 -620 {lab=vdd}
C {devices/lab_pin.sym} -330 -620 0 1 {name=l28 sig_type=std_logic lab=vdd}
N -360 -650 -360 -670 {lab=pd}
N -360 -670 -290 -670 {lab=pd}
N -360 -590 -360 -550 {lab=a}
N -360 -550 -240 -550 {lab=a}
C {devices/lab_pin.sym} -240 -550 0 1 {name=l31 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} -290 -670 0 1 {name=l32 sig_type=std_logic lab=pd}
C {sg13g2_pr/sg13_lv_pmos.sym} -380 -300 0 0 {name=MPS2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -400 -300 -440 -300 {lab=g0b}
C {devices/lab_pin.sym} -440 -300 0 0 {name=l33 sig_type=std_logic lab=g0b}
N -360 -300 -330 -300 {lab=vdd}
C {devices/lab_pin.sym} -330 -300 0 1 {name=l34 sig_type=std_logic lab=vdd}
N -360 -330 -360 -350 {lab=vd}
N -360 -350 -290 -350 {lab=vd}
N -360 -270 -360 -230 {lab=b}
N -360 -230 -240 -230 {lab=b}
C {devices/lab_pin.sym} -240 -230 0 1 {name=l37 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} -290 -350 0 1 {name=l38 sig_type=std_logic lab=vd}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -620 0 0 {name=MPS3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 -620 -120 -620 {lab=g1b}
C {devices/lab_pin.sym} -120 -620 0 0 {name=l39 sig_type=std_logic lab=g1b}
N -40 -620 -10 -620 {lab=vdd}
C {devices/lab_pin.sym} -10 -620 0 1 {name=l40 sig_type=std_logic lab=vdd}
N -40 -650 -40 -670 {lab=vd}
N -40 -670 30 -670 {lab=vd}
N -40 -590 -40 -550 {lab=a}
N -40 -550 80 -550 {lab=a}
C {devices/lab_pin.sym} 80 -550 0 1 {name=l43 sig_type=std_logic lab=a}
C {devices/lab_pin.sym} 30 -670 0 1 {name=l44 sig_type=std_logic lab=vd}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -300 0 0 {name=MPS4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -80 -300 -120 -300 {lab=g1b}
C {devices/lab_pin.sym} -120 -300 0 0 {name=l45 sig_type=std_logic lab=g1b}
N -40 -300 -10 -300 {lab=vdd}
C {devices/lab_pin.sym} -10 -300 0 1 {name=l46 sig_type=std_logic lab=vdd}
N -40 -330 -40 -350 {lab=pd}
N -40 -350 30 -350 {lab=pd}
N -40 -270 -40 -230 {lab=b}
N -40 -230 80 -230 {lab=b}
C {devices/lab_pin.sym} 80 -230 0 1 {name=l49 sig_type=std_logic lab=b}
C {devices/lab_pin.sym} 30 -350 0 1 {name=l50 sig_type=std_logic lab=pd}
T {MPS1 pd to a and MPS2 vd to b on g0 (swap 0);
MPS3 vd to a and MPS4 pd to b on g1 (swap 1).
PMOS 1 / 0.13 um: pd and vd sit 0.84 to 1.2 V,
so each switch has 0.8 V of overdrive or more
MAD, MBN: a = b = 0 while en = 0 (nothing floats)} -480 50 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 -20 0 0 {name=MAD l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 -20 80 -20 {lab=enb}
C {devices/lab_pin.sym} 80 -20 0 0 {name=l80 sig_type=std_logic lab=enb}
N 160 -20 160 10 {lab=vss}
N 160 -50 160 -70 {lab=a}
C {devices/lab_pin.sym} 160 -70 0 1 {name=l81 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} 140 120 0 0 {name=MBN l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 120 120 80 120 {lab=enb}
C {devices/lab_pin.sym} 80 120 0 0 {name=l82 sig_type=std_logic lab=enb}
N 160 120 160 150 {lab=vss}
N 160 90 160 70 {lab=b}
C {devices/lab_pin.sym} 160 70 0 1 {name=l83 sig_type=std_logic lab=b}
N 160 10 160 40 {lab=vss}
C {devices/lab_pin.sym} 160 40 0 1 {name=l84 sig_type=std_logic lab=vss}
N 160 150 160 500 {lab=vss}
T {stage 1: pair into rppd loads} 300 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 340 -560 0 0 {name=R1 w=1e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.1k}
C {sg13g2_pr/rppd.sym} 600 -560 0 0 {name=R2 w=1e-6 l=3.2e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.1k}
N 340 -590 340 -800 {lab=vdd}
N 600 -590 600 -800 {lab=vdd}
N 340 -530 340 -430 {lab=o1}
N 600 -530 600 -430 {lab=o2}
C {devices/lab_pin.sym} 340 -480 0 0 {name=l62 sig_type=std_logic lab=o1}
C {devices/lab_pin.sym} 600 -480 0 1 {name=l63 sig_type=std_logic lab=o2}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=M1 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -400 260 -400 {lab=a}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l57 sig_type=std_logic lab=a}
N 340 -400 370 -400 {lab=vss}
C {devices/lab_pin.sym} 370 -400 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -400 0 0 {name=M2 l=0.13u w=4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 -400 520 -400 {lab=b}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l59 sig_type=std_logic lab=b}
N 600 -400 630 -400 {lab=vss}
C {devices/lab_pin.sym} 630 -400 0 1 {name=l60 sig_type=std_logic lab=vss}
N 340 -370 340 -330 {lab=t1}
N 600 -370 600 -330 {lab=t1}
N 340 -330 600 -330 {lab=t1}
N 460 -330 460 -230 {lab=t1}
C {devices/lab_wire.sym} 540 -330 0 0 {name=lw1 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} 440 -200 0 0 {name=MT1 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 420 -200 380 -200 {lab=bn}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l61 sig_type=std_logic lab=bn}
N 460 -200 460 -170 {lab=vss}
N 460 -170 460 500 {lab=vss}
T {M1, M2: 4 / 0.13 um in 2 fingers: small, so the
tail node (t1) follows the pad's 12 mV/ps and the
pad sees 15 fF; offset 5.4 mV a sigma,
cancelled over the two swaps (padmon_mm)
R1, R2: rppd 1 / 3.2 um, 1.1 kohm: o1, o2 >= 0.8 V
(M1 near saturation at a 1.2 V pad)
MT1: 16 x MB, 0.38 V swing at a high pad, 0.25 V at
a low pad (t1 0.09 V: MT1 in triode); gain 1.2 (tt)} 480 -80 0 0 0.2 0.2 {}
T {stage 2: o1, o2 into rppd loads} 900 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} 940 -560 0 0 {name=R3 w=1e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.2k}
C {sg13g2_pr/rppd.sym} 1200 -560 0 0 {name=R4 w=1e-6 l=3.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.2k}
N 940 -590 940 -800 {lab=vdd}
N 1200 -590 1200 -800 {lab=vdd}
N 940 -530 940 -430 {lab=o3}
N 1200 -530 1200 -430 {lab=o4}
C {devices/lab_pin.sym} 940 -480 0 0 {name=l85 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 1200 -480 0 1 {name=l86 sig_type=std_logic lab=o4}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 -400 0 0 {name=M3 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 900 -400 860 -400 {lab=o1}
C {devices/lab_pin.sym} 860 -400 0 0 {name=l87 sig_type=std_logic lab=o1}
N 940 -400 970 -400 {lab=vss}
C {devices/lab_pin.sym} 970 -400 0 1 {name=l88 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -400 0 0 {name=M4 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1160 -400 1120 -400 {lab=o2}
C {devices/lab_pin.sym} 1120 -400 0 0 {name=l89 sig_type=std_logic lab=o2}
N 1200 -400 1230 -400 {lab=vss}
C {devices/lab_pin.sym} 1230 -400 0 1 {name=l90 sig_type=std_logic lab=vss}
N 940 -370 940 -330 {lab=t2}
N 1200 -370 1200 -330 {lab=t2}
N 940 -330 1200 -330 {lab=t2}
N 1060 -330 1060 -230 {lab=t2}
C {devices/lab_wire.sym} 1140 -330 0 0 {name=lw2 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -200 0 0 {name=MT2 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1020 -200 980 -200 {lab=bn}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l91 sig_type=std_logic lab=bn}
N 1060 -200 1060 -170 {lab=vss}
N 1060 -170 1060 500 {lab=vss}
T {M3, M4: 8 / 0.13 um: gain 2 (tt) on stage 1's
common mode (o1, o2 near vdd - 0.2 V)
R3, R4: rppd 1 / 3.4 um, 1.2 kohm: o3, o4 swing
0.4 V, common mode for the converter's pair
MT2: 16 x MB, about 320 uA} 1080 -80 0 0 0.2 0.2 {}
T {converter: y = I(M6) - I(M5 mirrored)} 1460 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -620 0 0 {name=M7 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 -620 1500 -560 {lab=n1}
N 1500 -560 1540 -560 {lab=n1}
N 1540 -620 1540 -650 {lab=vdd}
N 1540 -650 1540 -800 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -620 0 0 {name=M8 l=0.13u w=8u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1760 -620 1720 -620 {lab=n1}
C {devices/lab_pin.sym} 1720 -620 0 0 {name=l92 sig_type=std_logic lab=n1}
N 1800 -620 1800 -650 {lab=vdd}
N 1800 -650 1800 -800 {lab=vdd}
N 1540 -590 1540 -430 {lab=n1}
N 1800 -590 1800 -430 {lab=y}
C {devices/lab_pin.sym} 1540 -500 0 1 {name=l93 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -400 0 0 {name=M5 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1500 -400 1460 -400 {lab=o4}
C {devices/lab_pin.sym} 1460 -400 0 0 {name=l94 sig_type=std_logic lab=o4}
N 1540 -400 1570 -400 {lab=vss}
C {devices/lab_pin.sym} 1570 -400 0 1 {name=l95 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -400 0 0 {name=M6 l=0.13u w=8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1760 -400 1720 -400 {lab=o3}
C {devices/lab_pin.sym} 1720 -400 0 0 {name=l96 sig_type=std_logic lab=o3}
N 1800 -400 1830 -400 {lab=vss}
C {devices/lab_pin.sym} 1830 -400 0 1 {name=l97 sig_type=std_logic lab=vss}
N 1540 -370 1540 -330 {lab=t3}
N 1800 -370 1800 -330 {lab=t3}
N 1540 -330 1800 -330 {lab=t3}
N 1660 -330 1660 -230 {lab=t3}
C {devices/lab_wire.sym} 1740 -330 0 0 {name=lw3 sig_type=std_logic lab=t3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1640 -200 0 0 {name=MT3 l=0.5u w=32u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1620 -200 1580 -200 {lab=bn}
C {devices/lab_pin.sym} 1580 -200 0 0 {name=l98 sig_type=std_logic lab=bn}
N 1660 -200 1660 -170 {lab=vss}
N 1660 -170 1660 500 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -620 0 0 {name=MNU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1360 -620 1320 -620 {lab=en}
C {devices/lab_pin.sym} 1320 -620 0 0 {name=l99 sig_type=std_logic lab=en}
N 1400 -620 1400 -650 {lab=vdd}
N 1400 -650 1400 -800 {lab=vdd}
N 1400 -590 1400 -560 {lab=n1}
C {devices/lab_pin.sym} 1400 -560 0 1 {name=l100 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1960 -620 0 0 {name=MYU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1940 -620 1900 -620 {lab=en}
C {devices/lab_pin.sym} 1900 -620 0 0 {name=l68 sig_type=std_logic lab=en}
N 1980 -620 1980 -650 {lab=vdd}
N 1980 -650 1980 -800 {lab=vdd}
N 1980 -590 1980 -500 {lab=y}
N 1800 -500 1980 -500 {lab=y}
N 1980 -500 2060 -500 {lab=y}
N 2060 -500 2060 -230 {lab=y}
T {M5, M6: 8 / 0.13 um on o4, o3 (pad up at swap 0: y down)
M7, M8: PMOS mirror 8 / 0.13 um; y swings rail to rail
MT3: 16 x MB: y's slew against 20 fF and the inverter
MNU, MYU: n1 = y = vdd while en = 0} 1680 -80 0 0 0.2 0.2 {}
T {output} 2100 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2140 -320 0 0 {name=MOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -320 0 0 {name=l69 sig_type=std_logic lab=y}
N 2160 -320 2160 -350 {lab=vdd}
N 2160 -350 2160 -800 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 -140 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 -140 0 0 {name=l70 sig_type=std_logic lab=y}
N 2160 -140 2160 -110 {lab=vss}
N 2160 -110 2160 500 {lab=vss}
N 2120 -320 2120 -140 {lab=y}
N 2060 -230 2120 -230 {lab=y}
N 2160 -290 2160 -170 {lab=out}
N 2160 -230 2500 -230 {lab=out}
C {devices/capa.sym} 2400 -200 0 0 {name=CWo value=2f m=1}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
T {MOP, MON: 4 / 2 um into psdl's pm input
(one psdl_sel input and its route)
CWo: wire estimate} 2200 -60 0 0 0.2 0.2 {}
N -2380 -430 -2380 -800 {lab=vdd}
N -2380 -230 -2380 -210 {lab=vss}
C {devices/lab_pin.sym} -2380 -210 0 1 {name=l72 sig_type=std_logic lab=vss}
N -2380 10 -2380 -10 {lab=vdd}
C {devices/lab_pin.sym} -2380 -10 0 1 {name=l73 sig_type=std_logic lab=vdd}
N -2380 210 -2380 500 {lab=vss}
N -2230 -590 -2230 -800 {lab=vdd}
N -2030 -590 -2030 -800 {lab=vdd}
N -2230 -230 -2230 500 {lab=vss}
N -1870 -590 -1870 -800 {lab=vdd}
N -1870 -350 -1870 500 {lab=vss}
N -1740 -590 -1740 -800 {lab=vdd}
N -1540 -590 -1540 -800 {lab=vdd}
N -1740 -230 -1740 500 {lab=vss}
N -1380 -590 -1380 -800 {lab=vdd}
N -1380 -350 -1380 500 {lab=vss}
N -720 -650 -720 -800 {lab=vdd}
N -720 -370 -720 500 {lab=vss}
N -620 -270 -620 500 {lab=vss}
T {input dividers} -1240 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 -640 0 0 {name=MPDP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1270 -640 -1300 -640 {lab=enb}
C {devices/lab_pin.sym} -1300 -640 0 0 {name=l101 sig_type=std_logic lab=enb}
N -1230 -640 -1210 -640 {lab=vdd}
C {devices/lab_pin.sym} -1210 -640 0 1 {name=l102 sig_type=std_logic lab=vdd}
N -1230 -670 -1230 -690 {lab=vdd}
C {devices/lab_pin.sym} -1230 -690 0 1 {name=l103 sig_type=std_logic lab=vdd}
N -1230 -610 -1230 -580 {lab=vrp}
C {devices/lab_pin.sym} -1230 -595 0 0 {name=l104 sig_type=std_logic lab=vrp}
C {sg13g2_pr/rhigh.sym} -1230 -550 0 0 {name=R2P w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=100k}
N -1230 -520 -1230 -490 {lab=pd}
C {sg13g2_pr/cap_cmim.sym} -1100 -550 0 0 {name=C2P model=cap_cmim w=2.4e-6 l=2.4e-6 spiceprefix=X m=1 value=9f}
N -1100 -580 -1100 -600 {lab=vdd}
C {devices/lab_pin.sym} -1100 -600 0 1 {name=l105 sig_type=std_logic lab=vdd}
N -1100 -520 -1100 -490 {lab=pd}
C {sg13g2_pr/rhigh.sym} -1230 -460 0 0 {name=R1P w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=100k}
C {sg13g2_pr/cap_cmim.sym} -1100 -460 0 0 {name=C1P model=cap_cmim w=3.3e-6 l=3.3e-6 spiceprefix=X m=1 value=17f}
C {sg13g2_pr/sg13_lv_pmos.sym} -950 -460 0 0 {name=MSP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -970 -460 -1000 -460 {lab=en}
C {devices/lab_pin.sym} -1000 -460 0 0 {name=l106 sig_type=std_logic lab=en}
N -930 -460 -910 -460 {lab=vdd}
C {devices/lab_pin.sym} -910 -460 0 1 {name=l107 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} -950 -350 0 0 {name=MSNP l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -970 -350 -1000 -350 {lab=enb}
C {devices/lab_pin.sym} -1000 -350 0 0 {name=l108 sig_type=std_logic lab=enb}
N -930 -350 -910 -350 {lab=vss}
C {devices/lab_pin.sym} -910 -350 0 1 {name=l109 sig_type=std_logic lab=vss}
N -930 -380 -930 -390 {lab=pd}
C {devices/lab_pin.sym} -930 -390 0 1 {name=l110 sig_type=std_logic lab=pd}
N -930 -320 -930 -310 {lab=pad}
C {devices/lab_pin.sym} -930 -310 0 1 {name=l111 sig_type=std_logic lab=pad}
N -1230 -490 -1100 -490 {lab=pd}
N -1230 -430 -1100 -430 {lab=pad}
N -1100 -490 -930 -490 {lab=pd}
N -1100 -430 -930 -430 {lab=pad}
N -930 -490 -840 -490 {lab=pd}
C {devices/lab_pin.sym} -840 -490 0 1 {name=l112 sig_type=std_logic lab=pd}
N -1310 -430 -1230 -430 {lab=pad}
C {sg13g2_pr/sg13_lv_pmos.sym} -1250 -300 0 0 {name=MPDV l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1270 -300 -1300 -300 {lab=enb}
C {devices/lab_pin.sym} -1300 -300 0 0 {name=l113 sig_type=std_logic lab=enb}
N -1230 -300 -1210 -300 {lab=vdd}
C {devices/lab_pin.sym} -1210 -300 0 1 {name=l114 sig_type=std_logic lab=vdd}
N -1230 -330 -1230 -350 {lab=vdd}
C {devices/lab_pin.sym} -1230 -350 0 1 {name=l115 sig_type=std_logic lab=vdd}
N -1230 -270 -1230 -240 {lab=vrv}
C {devices/lab_pin.sym} -1230 -255 0 0 {name=l116 sig_type=std_logic lab=vrv}
C {sg13g2_pr/rhigh.sym} -1230 -210 0 0 {name=R2V w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=100k}
N -1230 -180 -1230 -150 {lab=vd}
C {sg13g2_pr/cap_cmim.sym} -1100 -210 0 0 {name=C2V model=cap_cmim w=2.4e-6 l=2.4e-6 spiceprefix=X m=1 value=9f}
N -1100 -240 -1100 -260 {lab=vdd}
C {devices/lab_pin.sym} -1100 -260 0 1 {name=l117 sig_type=std_logic lab=vdd}
N -1100 -180 -1100 -150 {lab=vd}
C {sg13g2_pr/rhigh.sym} -1230 -120 0 0 {name=R1V w=0.5e-6 l=31e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=100k}
C {sg13g2_pr/cap_cmim.sym} -1100 -120 0 0 {name=C1V model=cap_cmim w=3.3e-6 l=3.3e-6 spiceprefix=X m=1 value=17f}
C {sg13g2_pr/sg13_lv_pmos.sym} -950 -120 0 0 {name=MSV l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -970 -120 -1000 -120 {lab=en}
C {devices/lab_pin.sym} -1000 -120 0 0 {name=l118 sig_type=std_logic lab=en}
N -930 -120 -910 -120 {lab=vdd}
C {devices/lab_pin.sym} -910 -120 0 1 {name=l119 sig_type=std_logic lab=vdd}
N -1230 -150 -1100 -150 {lab=vd}
N -1230 -90 -1100 -90 {lab=vref}
N -1100 -150 -930 -150 {lab=vd}
N -1100 -90 -930 -90 {lab=vref}
N -930 -150 -840 -150 {lab=vd}
C {devices/lab_pin.sym} -840 -150 0 1 {name=l120 sig_type=std_logic lab=vd}
N -1310 -90 -1230 -90 {lab=vref}
T {R1, R2 100 kohm; C1 17 fF; C2 9 fF and the switch
and pair gates: pd = (pad + vdd) / 2 at every
frequency (R1 C1 = R2 C2 in total). pd swings 0.84
to 1.2 V: the pair's tail keeps 0.2 V at the pad's
low level, the PMOS switches 0.8 V of overdrive, and
no switch carries the pad. C2 trims rise against fall
MPDP, MPDV: dividers off at en = 0
MSP, MSNP, MSV: pd = pad, vd = vref at en = 0} -1240 60 0 0 0.2 0.2 {}
