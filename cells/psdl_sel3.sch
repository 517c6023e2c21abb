v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sel decode, static (it moves only between reads):
s1 s0 = 00 takes a, 01 b, 10 c; 11 takes none (y low,
the line at rest). MPI0..MNI1: 1 u / 0.5 u; NOR2s
MPE1..MNG2: 2 u PMOS in series, 1 u NMOS, one a leg,
alike, so that a, b and c see the same enable} 400 -480 0 0 0.2 0.2 {}
T {MNA1..MNC2: 1.25 u in series, MPA1..MPC2: 1 u, as psdl_sel's
legs: a, b and c each drive only 1 u + 1.25 u of gate, on the
grounded device of its stack, so pad_mon's out meets the same
load as a replica's pulse former, and rise and fall match} -160 -470 0 0 0.2 0.2 {}
T {MNY1..MNY9: three stacks of three 1.1 u, na, nb and nc
once at each height, so the three paths see the same pull-down;
MPY1..MPY3: 2 u as psdl_sel's; 1.1 u sets y's rise against its
fall: a 500 ps pulse at a comes out within 1 ps at y, either
polarity, at tt (1.25 u: -7 / +5 ps)} 860 -470 0 0 0.2 0.2 {}
N -160 -300 1300 -300 {lab=vdd}
N -160 300 1300 300 {lab=vss}
N -160 -90 -20 -90 {lab=a}
N -20 -200 -20 -90 {lab=a}
N 20 -300 20 -230 {lab=vdd}
N 120 -300 120 -230 {lab=vdd}
N 20 -170 20 -120 {lab=na}
N 120 -170 120 -120 {lab=na}
N 20 -120 120 -120 {lab=na}
N 20 -120 20 -10 {lab=na}
N 20 50 20 100 {lab=ma}
N 20 160 20 300 {lab=vss}
N 120 -120 200 -120 {lab=na}
N 240 -90 280 -90 {lab=b}
N 280 -200 280 -90 {lab=b}
N 320 -300 320 -230 {lab=vdd}
N 420 -300 420 -230 {lab=vdd}
N 320 -170 320 -120 {lab=nb}
N 420 -170 420 -120 {lab=nb}
N 320 -120 420 -120 {lab=nb}
N 320 -120 320 -10 {lab=nb}
N 320 50 320 100 {lab=mb}
N 320 160 320 300 {lab=vss}
N 420 -120 500 -120 {lab=nb}
N 540 -90 580 -90 {lab=c}
N 580 -200 580 -90 {lab=c}
N 620 -300 620 -230 {lab=vdd}
N 720 -300 720 -230 {lab=vdd}
N 620 -170 620 -120 {lab=nc}
N 720 -170 720 -120 {lab=nc}
N 620 -120 720 -120 {lab=nc}
N 620 -120 620 -10 {lab=nc}
N 620 50 620 100 {lab=mc}
N 620 160 620 300 {lab=vss}
N 720 -120 800 -120 {lab=nc}
N 920 -300 920 -230 {lab=vdd}
N 1020 -300 1020 -230 {lab=vdd}
N 1120 -300 1120 -230 {lab=vdd}
N 920 -170 920 -120 {lab=y}
N 1020 -170 1020 -120 {lab=y}
N 1120 -170 1120 -120 {lab=y}
N 920 -120 1020 -120 {lab=y}
N 1020 -120 1120 -120 {lab=y}
N 1120 -120 1300 -120 {lab=y}
N 920 -120 920 -30 {lab=y}
N 1020 -120 1020 -30 {lab=y}
N 1120 -120 1120 -30 {lab=y}
N 920 30 920 70 {lab=my1}
N 920 130 920 170 {lab=my2}
N 920 230 920 300 {lab=vss}
N 1020 30 1020 70 {lab=my3}
N 1020 130 1020 170 {lab=my4}
N 1020 230 1020 300 {lab=vss}
N 1120 30 1120 70 {lab=my5}
N 1120 130 1120 170 {lab=my6}
N 1120 230 1120 300 {lab=vss}
N -160 -900 1180 -900 {lab=vdd}
N -160 -500 1180 -500 {lab=vss}
N -160 -700 -20 -700 {lab=s0}
N -20 -800 -20 -700 {lab=s0}
N -20 -700 -20 -600 {lab=s0}
N 20 -900 20 -830 {lab=vdd}
N 20 -770 20 -700 {lab=s0b}
N 20 -700 20 -630 {lab=s0b}
N 20 -570 20 -500 {lab=vss}
N 20 -700 80 -700 {lab=s0b}
N 160 -700 180 -700 {lab=s1}
N 180 -800 180 -700 {lab=s1}
N 180 -700 180 -600 {lab=s1}
N 220 -900 220 -830 {lab=vdd}
N 220 -770 220 -700 {lab=s1b}
N 220 -700 220 -630 {lab=s1b}
N 220 -570 220 -500 {lab=vss}
N 220 -700 260 -700 {lab=s1b}
N 370 -900 370 -850 {lab=vdd}
N 370 -790 370 -770 {lab=pea}
N 370 -710 370 -650 {lab=ea}
N 370 -650 370 -620 {lab=ea}
N 370 -650 470 -650 {lab=ea}
N 470 -650 470 -620 {lab=ea}
N 470 -650 550 -650 {lab=ea}
N 370 -560 370 -500 {lab=vss}
N 470 -560 470 -500 {lab=vss}
N 670 -900 670 -850 {lab=vdd}
N 670 -790 670 -770 {lab=peb}
N 670 -710 670 -650 {lab=eb}
N 670 -650 670 -620 {lab=eb}
N 670 -650 770 -650 {lab=eb}
N 770 -650 770 -620 {lab=eb}
N 770 -650 850 -650 {lab=eb}
N 670 -560 670 -500 {lab=vss}
N 770 -560 770 -500 {lab=vss}
N 970 -900 970 -850 {lab=vdd}
N 970 -790 970 -770 {lab=pec}
N 970 -710 970 -650 {lab=ec}
N 970 -650 970 -620 {lab=ec}
N 970 -650 1070 -650 {lab=ec}
N 1070 -650 1070 -620 {lab=ec}
N 1070 -650 1150 -650 {lab=ec}
N 970 -560 970 -500 {lab=vss}
N 1070 -560 1070 -500 {lab=vss}
C {devices/ipin.sym} -160 -90 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -160 -40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=c}
C {devices/ipin.sym} -160 -800 0 0 {name=p4 lab=s1}
C {devices/ipin.sym} -160 -700 0 0 {name=p5 lab=s0}
C {devices/opin.sym} 1300 -120 0 0 {name=p6 lab=y}
C {devices/iopin.sym} -160 -300 2 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -160 300 2 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNA1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MNA2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l24 lab=ea}
C {devices/lab_pin.sym} -20 20 0 0 {name=l25 lab=ea}
C {devices/lab_pin.sym} -20 130 0 0 {name=l26 lab=a}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l27 lab=vdd}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 20 20 2 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 20 130 2 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 200 -120 2 0 {name=l31 lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MNB1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 130 0 0 {name=MNB2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -90 0 0 {name=l32 lab=b}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l33 lab=eb}
C {devices/lab_pin.sym} 280 20 0 0 {name=l34 lab=eb}
C {devices/lab_pin.sym} 280 130 0 0 {name=l35 lab=b}
C {devices/lab_pin.sym} 320 -200 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 320 20 2 0 {name=l38 lab=vss}
C {devices/lab_pin.sym} 320 130 2 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 500 -120 2 0 {name=l40 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPC1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPC2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MNC1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 130 0 0 {name=MNC2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 540 -90 0 0 {name=l41 lab=c}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l42 lab=ec}
C {devices/lab_pin.sym} 580 20 0 0 {name=l43 lab=ec}
C {devices/lab_pin.sym} 580 130 0 0 {name=l44 lab=c}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 620 20 2 0 {name=l47 lab=vss}
C {devices/lab_pin.sym} 620 130 2 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 800 -120 2 0 {name=l49 lab=nc}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -200 0 0 {name=MPY1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=MPY2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -200 0 0 {name=MPY3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -200 0 0 {name=l50 lab=na}
C {devices/lab_pin.sym} 980 -200 0 0 {name=l51 lab=nb}
C {devices/lab_pin.sym} 1080 -200 0 0 {name=l52 lab=nc}
C {devices/lab_pin.sym} 920 -200 2 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1020 -200 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1120 -200 2 0 {name=l55 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=MNY1 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 100 0 0 {name=MNY2 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 200 0 0 {name=MNY3 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 0 0 0 {name=MNY4 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 100 0 0 {name=MNY5 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 200 0 0 {name=MNY6 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=MNY7 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 100 0 0 {name=MNY8 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 200 0 0 {name=MNY9 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 0 0 0 {name=l56 lab=na}
C {devices/lab_pin.sym} 880 100 0 0 {name=l57 lab=nb}
C {devices/lab_pin.sym} 880 200 0 0 {name=l58 lab=nc}
C {devices/lab_pin.sym} 980 0 0 0 {name=l59 lab=nb}
C {devices/lab_pin.sym} 980 100 0 0 {name=l60 lab=nc}
C {devices/lab_pin.sym} 980 200 0 0 {name=l61 lab=na}
C {devices/lab_pin.sym} 1080 0 0 0 {name=l62 lab=nc}
C {devices/lab_pin.sym} 1080 100 0 0 {name=l63 lab=na}
C {devices/lab_pin.sym} 1080 200 0 0 {name=l64 lab=nb}
C {devices/lab_pin.sym} 920 0 2 0 {name=l65 lab=vss}
C {devices/lab_pin.sym} 920 100 2 0 {name=l66 lab=vss}
C {devices/lab_pin.sym} 920 200 2 0 {name=l67 lab=vss}
C {devices/lab_pin.sym} 1020 0 2 0 {name=l68 lab=vss}
C {devices/lab_pin.sym} 1020 100 2 0 {name=l69 lab=vss}
C {devices/lab_pin.sym} 1020 200 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 1120 0 2 0 {name=l71 lab=vss}
C {devices/lab_pin.sym} 1120 100 2 0 {name=l72 lab=vss}
C {devices/lab_pin.sym} 1120 200 2 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} -160 -900 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -160 -500 0 0 {name=l2 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -800 0 0 {name=MPI0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -600 0 0 {name=MNI0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -800 2 0 {name=l101 lab=vdd}
C {devices/lab_pin.sym} 20 -600 2 0 {name=l102 lab=vss}
C {devices/lab_pin.sym} 80 -700 2 0 {name=l103 lab=s0b}
C {devices/lab_pin.sym} 160 -700 0 0 {name=l104 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -800 0 0 {name=MPI1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 -600 0 0 {name=MNI1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 220 -800 2 0 {name=l105 lab=vdd}
C {devices/lab_pin.sym} 220 -600 2 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 260 -700 2 0 {name=l107 lab=s1b}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -820 0 0 {name=MPE1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 330 -820 0 0 {name=l108 lab=s1}
C {devices/lab_pin.sym} 370 -820 2 0 {name=l109 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -740 0 0 {name=MPE2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 330 -740 0 0 {name=l110 lab=s0}
C {devices/lab_pin.sym} 370 -740 2 0 {name=l111 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -590 0 0 {name=MNE1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 330 -590 0 0 {name=l112 lab=s1}
C {devices/lab_pin.sym} 370 -590 2 0 {name=l113 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 -590 0 0 {name=MNE2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 430 -590 0 0 {name=l114 lab=s0}
C {devices/lab_pin.sym} 470 -590 2 0 {name=l115 lab=vss}
C {devices/lab_pin.sym} 550 -650 2 0 {name=l116 lab=ea}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -820 0 0 {name=MPF1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 630 -820 0 0 {name=l117 lab=s1}
C {devices/lab_pin.sym} 670 -820 2 0 {name=l118 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -740 0 0 {name=MPF2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 630 -740 0 0 {name=l119 lab=s0b}
C {devices/lab_pin.sym} 670 -740 2 0 {name=l120 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 -590 0 0 {name=MNF1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 -590 0 0 {name=l121 lab=s1}
C {devices/lab_pin.sym} 670 -590 2 0 {name=l122 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 -590 0 0 {name=MNF2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 730 -590 0 0 {name=l123 lab=s0b}
C {devices/lab_pin.sym} 770 -590 2 0 {name=l124 lab=vss}
C {devices/lab_pin.sym} 850 -650 2 0 {name=l125 lab=eb}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -820 0 0 {name=MPG1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 -820 0 0 {name=l126 lab=s1b}
C {devices/lab_pin.sym} 970 -820 2 0 {name=l127 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -740 0 0 {name=MPG2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 -740 0 0 {name=l128 lab=s0}
C {devices/lab_pin.sym} 970 -740 2 0 {name=l129 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 -590 0 0 {name=MNG1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 930 -590 0 0 {name=l130 lab=s1b}
C {devices/lab_pin.sym} 970 -590 2 0 {name=l131 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1050 -590 0 0 {name=MNG2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1030 -590 0 0 {name=l132 lab=s0}
C {devices/lab_pin.sym} 1070 -590 2 0 {name=l133 lab=vss}
C {devices/lab_pin.sym} 1150 -650 2 0 {name=l134 lab=ec}
