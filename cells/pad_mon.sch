v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pad_mon: the DQ pad against Vref, swapped after a first gain stage, the DCD loop's eye on the pad (F15, F19)} -2500 -1040 0 0 0.5 0.5 {}
T {out follows the pad at swap = 0 and is its inverse at swap = 1: the swap exchanges stage 1's outputs ahead of stage 2, so
stage 2's and the converter's offset and rise/fall difference change sign and cancel over the two readings; stage 1's do not.
Vref = 0.70 VDDQ. en = 0: bias and tails off, o1 = o2 = o3 = o4 = vdd, y high, out = 0: leakage only.} -2500 -980 0 0 0.28 0.28 {}
C {devices/ipin.sym} -480 -560 0 0 {name=p1 lab=pad}
C {devices/ipin.sym} -480 -240 0 0 {name=p2 lab=vref}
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
C {sg13g2_pr/sg13_lv_nmos.sym} -740 -400 0 0 {name=MB l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -720 -400 -720 -370 {lab=vss}
N -760 -400 -760 -450 {lab=bn}
N -760 -450 -720 -450 {lab=bn}
N -720 -450 -620 -450 {lab=bn}
C {devices/lab_pin.sym} -620 -450 0 1 {name=l24 sig_type=std_logic lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 -300 0 0 {name=MBD l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -660 -300 -700 -300 {lab=enb}
C {devices/lab_pin.sym} -700 -300 0 0 {name=l25 sig_type=std_logic lab=enb}
N -620 -300 -620 -270 {lab=vss}
N -620 -330 -620 -350 {lab=bn}
C {devices/lab_pin.sym} -620 -350 0 1 {name=l26 sig_type=std_logic lab=bn}
T {MPB, RB, MB: about 20 uA
while en (RB 31 kohm from
vdd less a Vgs), MB 2 / 1 um;
MBD 2 um: bn = 0 within a ns
of en falling (the tails'
40 um2 of gate)} -760 -200 0 0 0.2 0.2 {}
N -480 -560 -440 -560 {lab=pad}
C {devices/lab_pin.sym} -440 -560 0 1 {name=l51 sig_type=std_logic lab=pad}
N -480 -240 -440 -240 {lab=vref}
C {devices/lab_pin.sym} -440 -240 0 1 {name=l52 sig_type=std_logic lab=vref}
T {stage 1: pad and vref on the gates, rppd loads} -480 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -360 -660 0 0 {name=R1 w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=3.6k}
N -360 -690 -360 -800 {lab=vdd}
N -360 -630 -360 -430 {lab=o1}
N -360 -540 -300 -540 {lab=o1}
C {devices/lab_pin.sym} -300 -540 0 1 {name=l81 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} -380 -400 0 0 {name=M1 l=0.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -400 -400 -440 -400 {lab=pad}
C {devices/lab_pin.sym} -440 -400 0 0 {name=l82 sig_type=std_logic lab=pad}
N -360 -400 -330 -400 {lab=vss}
C {devices/lab_pin.sym} -330 -400 0 1 {name=l83 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} -100 -660 0 0 {name=R2 w=1e-6 l=14e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=3.6k}
N -100 -690 -100 -800 {lab=vdd}
N -100 -630 -100 -430 {lab=o2}
N -100 -540 -40 -540 {lab=o2}
C {devices/lab_pin.sym} -40 -540 0 1 {name=l85 sig_type=std_logic lab=o2}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -400 0 0 {name=M2 l=0.2u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
N -140 -400 -180 -400 {lab=vref}
C {devices/lab_pin.sym} -180 -400 0 0 {name=l86 sig_type=std_logic lab=vref}
N -100 -400 -70 -400 {lab=vss}
C {devices/lab_pin.sym} -70 -400 0 1 {name=l87 sig_type=std_logic lab=vss}
N -360 -370 -360 -330 {lab=t1}
N -100 -370 -100 -330 {lab=t1}
N -360 -330 -100 -330 {lab=t1}
N -230 -330 -230 -230 {lab=t1}
C {devices/lab_wire.sym} -290 -330 0 0 {name=lw1 sig_type=std_logic lab=t1}
C {sg13g2_pr/sg13_lv_nmos.sym} -250 -200 0 0 {name=MT1 l=1u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -270 -200 -310 -200 {lab=bn}
C {devices/lab_pin.sym} -310 -200 0 0 {name=l88 sig_type=std_logic lab=bn}
N -230 -200 -200 -200 {lab=vss}
N -230 -170 -230 -140 {lab=vss}
C {devices/lab_pin.sym} -230 -140 0 1 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -200 -200 0 1 {name=l89 sig_type=std_logic lab=vss}
T {The swap follows this stage: a swap at the inputs put
the pad's full swing (0.48 to 1.2 V) through switches that
read 36 to 61 ps of RC and 25 fF on the pad (doc/failures.md).
M1, M2: 6 / 0.2 um in 2 fingers: the pad sees one gate, about
10 fF; 1.2 um2 a device, Vt mismatch about 5 mV over the pair.
R1, R2: rppd 14 / 1 um, about 3.6 kohm: 0.36 V a side at
100 uA, gain near 3 at the crossing (gm near 1 mS a side).
MT1: tail, 10 / 1 um, 5 x MB (about 100 uA): more current
read a larger edge asymmetry (160 to 480 uA, doc/failures.md).
en = 0: bn = 0, no tail; o1 = o2 = vdd through R1, R2.
Nothing odd in the pad's direction cancels in the swap:
the pad's rise and fall through stage 1 stay in the reading} -480 -80 0 0 0.2 0.2 {}
T {stage 2: the swap steers one tail between two pairs} 300 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 -620 0 0 {name=MD1 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 300 -620 300 -560 {lab=o3}
N 300 -560 340 -560 {lab=o3}
N 340 -620 340 -650 {lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 580 -620 0 0 {name=MD2 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 560 -620 560 -560 {lab=o4}
N 560 -560 600 -560 {lab=o4}
N 600 -620 600 -650 {lab=vdd}
N 340 -590 340 -430 {lab=o3}
N 600 -590 600 -430 {lab=o4}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -620 0 0 {name=MPU1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 420 -620 380 -620 {lab=en}
C {devices/lab_pin.sym} 380 -620 0 0 {name=l55 sig_type=std_logic lab=en}
N 460 -620 460 -650 {lab=vdd}
N 460 -590 460 -560 {lab=o3}
N 460 -560 340 -560 {lab=o3}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -620 0 0 {name=MPU2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 680 -620 640 -620 {lab=en}
C {devices/lab_pin.sym} 640 -620 0 0 {name=l56 sig_type=std_logic lab=en}
N 720 -620 720 -650 {lab=vdd}
N 720 -590 720 -560 {lab=o4}
N 720 -560 600 -560 {lab=o4}
C {devices/lab_pin.sym} 340 -500 0 0 {name=l62 sig_type=std_logic lab=o3}
C {devices/lab_pin.sym} 600 -500 0 1 {name=l63 sig_type=std_logic lab=o4}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 -400 0 0 {name=M3A l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 300 -400 260 -400 {lab=o2}
C {devices/lab_pin.sym} 260 -400 0 0 {name=l57 sig_type=std_logic lab=o2}
N 340 -400 370 -400 {lab=vss}
C {devices/lab_pin.sym} 370 -400 0 1 {name=l58 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 -400 0 0 {name=M4A l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 560 -400 520 -400 {lab=o1}
C {devices/lab_pin.sym} 520 -400 0 0 {name=l59 sig_type=std_logic lab=o1}
N 600 -400 630 -400 {lab=vss}
C {devices/lab_pin.sym} 630 -400 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -400 0 0 {name=M3B l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 800 -400 760 -400 {lab=o1}
C {devices/lab_pin.sym} 760 -400 0 0 {name=l95 sig_type=std_logic lab=o1}
N 840 -400 870 -400 {lab=vss}
C {devices/lab_pin.sym} 870 -400 0 1 {name=l96 sig_type=std_logic lab=vss}
N 840 -430 840 -480 {lab=o3}
C {devices/lab_pin.sym} 840 -480 0 1 {name=l97 sig_type=std_logic lab=o3}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 -400 0 0 {name=M4B l=0.25u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 940 -400 900 -400 {lab=o2}
C {devices/lab_pin.sym} 900 -400 0 0 {name=l98 sig_type=std_logic lab=o2}
N 980 -400 1010 -400 {lab=vss}
C {devices/lab_pin.sym} 1010 -400 0 1 {name=l99 sig_type=std_logic lab=vss}
N 980 -430 980 -480 {lab=o4}
C {devices/lab_pin.sym} 980 -480 0 1 {name=l100 sig_type=std_logic lab=o4}
N 340 -370 340 -330 {lab=t2a}
N 600 -370 600 -330 {lab=t2a}
N 340 -330 600 -330 {lab=t2a}
N 470 -330 470 -290 {lab=t2a}
C {devices/lab_wire.sym} 420 -330 0 0 {name=lw2 sig_type=std_logic lab=t2a}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -260 0 0 {name=MSA l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 430 -260 390 -260 {lab=g0}
C {devices/lab_pin.sym} 390 -260 0 0 {name=l101 sig_type=std_logic lab=g0}
N 470 -260 500 -260 {lab=vss}
C {devices/lab_pin.sym} 500 -260 0 1 {name=l102 sig_type=std_logic lab=vss}
N 840 -370 840 -330 {lab=t2b}
N 980 -370 980 -330 {lab=t2b}
N 840 -330 980 -330 {lab=t2b}
N 910 -330 910 -290 {lab=t2b}
C {devices/lab_wire.sym} 890 -330 0 0 {name=lw3 sig_type=std_logic lab=t2b}
C {sg13g2_pr/sg13_lv_nmos.sym} 890 -260 0 0 {name=MSB l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 870 -260 830 -260 {lab=g1}
C {devices/lab_pin.sym} 830 -260 0 0 {name=l103 sig_type=std_logic lab=g1}
N 910 -260 940 -260 {lab=vss}
C {devices/lab_pin.sym} 940 -260 0 1 {name=l104 sig_type=std_logic lab=vss}
N 470 -230 470 -200 {lab=t2}
N 910 -230 910 -200 {lab=t2}
N 470 -200 910 -200 {lab=t2}
N 640 -200 640 -130 {lab=t2}
C {devices/lab_wire.sym} 560 -200 0 0 {name=lw4 sig_type=std_logic lab=t2}
C {sg13g2_pr/sg13_lv_nmos.sym} 620 -100 0 0 {name=MT2 l=1u w=30u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 600 -100 560 -100 {lab=bn}
C {devices/lab_pin.sym} 560 -100 0 0 {name=l61 sig_type=std_logic lab=bn}
N 640 -100 670 -100 {lab=vss}
C {devices/lab_pin.sym} 670 -100 0 1 {name=l105 sig_type=std_logic lab=vss}
N 640 -70 640 -40 {lab=vss}
C {devices/lab_pin.sym} 640 -40 0 1 {name=l106 sig_type=std_logic lab=vss}
T {swap 0 (g0): M3A on o2, M4A on o1; swap 1 (g1): M3B on o1,
M4B on o2: the tail switch picks the pair, so stage 1's
outputs are exchanged with no switch in the signal path.
M3A..M4B: 2 / 0.25 um, their mismatch divided by stage 1.
MSA, MSB: 4 / 0.13 um tail switches, static during a read.
MD1, MD2: 6 um diodes; MT2 30 / 1 um, 15 x MB.
MPU1, MPU2: o3 = o4 = vdd while en = 0} 300 20 0 0 0.2 0.2 {}
T {converter: y = I(MD2 copy) - I(MD1 copy)} 1200 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1220 -620 0 0 {name=M7 l=0.16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1200 -620 1160 -620 {lab=o3}
C {devices/lab_pin.sym} 1160 -620 0 0 {name=l64 sig_type=std_logic lab=o3}
N 1240 -620 1240 -650 {lab=vdd}
N 1240 -590 1240 -570 {lab=n1}
C {devices/lab_pin.sym} 1240 -570 0 1 {name=l65 sig_type=std_logic lab=n1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -620 0 0 {name=M6 l=0.16u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1500 -620 1460 -620 {lab=o4}
C {devices/lab_pin.sym} 1460 -620 0 0 {name=l66 sig_type=std_logic lab=o4}
N 1540 -620 1540 -650 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1220 -300 0 0 {name=M8 l=0.16u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1240 -300 1240 -270 {lab=vss}
N 1240 -590 1240 -330 {lab=n1}
N 1200 -300 1200 -360 {lab=n1}
N 1200 -360 1240 -360 {lab=n1}
N 1240 -360 1460 -360 {lab=n1}
N 1460 -360 1460 -300 {lab=n1}
N 1460 -300 1500 -300 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -160 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1300 -160 1260 -160 {lab=enb}
C {devices/lab_pin.sym} 1260 -160 0 0 {name=l67 sig_type=std_logic lab=enb}
N 1340 -160 1340 -130 {lab=vss}
N 1340 -190 1340 -360 {lab=n1}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -300 0 0 {name=M9 l=0.16u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1540 -300 1540 -270 {lab=vss}
N 1540 -590 1540 -330 {lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -620 0 0 {name=MYU l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1660 -620 1620 -620 {lab=en}
C {devices/lab_pin.sym} 1620 -620 0 0 {name=l68 sig_type=std_logic lab=en}
N 1700 -620 1700 -650 {lab=vdd}
N 1700 -590 1700 -460 {lab=y}
N 1540 -460 1700 -460 {lab=y}
N 1700 -460 1900 -460 {lab=y}
N 1900 -460 1900 -230 {lab=y}
T {M6, M7: 12 / 0.16 um, twice the diodes: the pair current x 2
into y; M8, M9: NMOS mirror 6 / 0.16 um; L 0.16 um balances
y at the inverter threshold (offset without mismatch -1.8 mV)
pad up -> o1 down -> (swap 0) o4 up, o3 down -> M7 up,
M9 pulls y down, out up
MYU, MND: y = vdd, n1 = 0 while en = 0} 1000 60 0 0 0.2 0.2 {}
T {output} 2000 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -320 0 0 {name=MOP l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2020 -320 2020 -320 {lab=y}
C {devices/lab_pin.sym} 2020 -320 0 0 {name=l69 sig_type=std_logic lab=y}
N 2060 -320 2060 -350 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 -140 0 0 {name=MON l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2020 -140 2020 -140 {lab=y}
C {devices/lab_pin.sym} 2020 -140 0 0 {name=l70 sig_type=std_logic lab=y}
N 2060 -140 2060 -110 {lab=vss}
N 2020 -320 2020 -140 {lab=y}
N 1900 -230 2020 -230 {lab=y}
N 2060 -290 2060 -170 {lab=out}
N 2060 -230 2500 -230 {lab=out}
C {devices/capa.sym} 2400 -200 0 0 {name=CWo value=2f m=1}
N 2400 -230 2400 -230 {lab=out}
C {devices/lab_pin.sym} 2400 -170 0 1 {name=l71 sig_type=std_logic lab=vss}
T {MOP, MON: 4 / 2 um into psdl's pm input
(one psdl_sel input and its route)
CWo: wire estimate} 1800 -60 0 0 0.2 0.2 {}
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
N 340 -650 340 -800 {lab=vdd}
N 600 -650 600 -800 {lab=vdd}
N 460 -650 460 -800 {lab=vdd}
N 720 -650 720 -800 {lab=vdd}
N 1240 -650 1240 -800 {lab=vdd}
N 1540 -650 1540 -800 {lab=vdd}
N 1240 -270 1240 500 {lab=vss}
N 1340 -130 1340 500 {lab=vss}
N 1540 -270 1540 500 {lab=vss}
N 1700 -650 1700 -800 {lab=vdd}
N 2060 -350 2060 -800 {lab=vdd}
N 2060 -110 2060 500 {lab=vss}
