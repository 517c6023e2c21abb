v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {trimph: trimmed phase buffer. c -> NAND2(c,en) -> inv -> trim driver -> x (6-bit switched MOS caps) -> inv -> matched true/complement split ct, cb. en = 0 parks ct low, cb high.} -800 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -800 0 0 0 {name=p1 lab=c}
C {devices/ipin.sym} -800 40 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -800 80 0 0 {name=p3 lab=t5}
C {devices/ipin.sym} -800 120 0 0 {name=p4 lab=t4}
C {devices/ipin.sym} -800 160 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} -800 200 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} -800 240 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} -800 280 0 0 {name=p8 lab=t0}
C {devices/opin.sym} -800 320 0 0 {name=p9 lab=ct}
C {devices/opin.sym} -800 360 0 0 {name=p10 lab=cb}
C {devices/iopin.sym} -800 400 0 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -800 440 0 0 {name=p12 lab=vss}
T {Rising c moves x down: the trimmed edge is the NMOS discharge of x; code 0 = least delay.} -800 520 0 0 0.25 0.25 {}
T {Each trim unit: an NMOS switch (gate t_i) to a PMOS gate cap tied to vdd, m = 2^i units for bit i.} -800 560 0 0 0.25 0.25 {}
T {The PMOS cap inverts only below vdd - |Vtp|: less of it at ss (high Vt, low vdd) than at ff, which} -800 600 0 0 0.25 0.25 {}
T {partly cancels the driver's corner spread (delay per code ss_hot / ff_cold about 2.0 instead of 2.3).} -800 640 0 0 0.25 0.25 {}
T {Split: true = two inverters, complement = transmission gate + inverter (same stage count, F5);} -800 680 0 0 0.25 0.25 {}
T {weak cross-coupled inverter pairs at the middle and at the outputs pull the crossings together.} -800 720 0 0 0.25 0.25 {}
T {input NAND2: en = 0 holds a high, so ct stays low and cb high (phases parked)} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=a}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=m1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=c}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MN1: phase input; c input about 4 fF (limit 40 fF)} -40 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=m1}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {MN2: en at the bottom of the stack, static} 280 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=a}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=c}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {MP1: rise matched to the 2-high stack fall} 600 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=a}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {MP2: en} 920 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 0 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l17 lab=b}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 1260 0 0 0 {name=l19 lab=a}
C {devices/lab_pin.sym} 1300 0 0 0 {name=l20 lab=vss}
T {MN3: sharpens the bench edge so that the trim step does not depend on it} 1240 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 0 0 0 {name=MP3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 30 0 0 {name=l21 lab=b}
C {devices/lab_pin.sym} 1620 -30 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1580 0 0 0 {name=l23 lab=a}
C {devices/lab_pin.sym} 1620 0 0 0 {name=l24 lab=vdd}
T {MP3: 2:1 for equal edges} 1560 45 0 0 0.12 0.12 {}
T {trim driver and the 6-bit switched MOS capacitor bank on x} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MN4 l=0.13u w=2.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l25 lab=x}
C {devices/lab_pin.sym} 20 310 0 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 280 0 0 {name=l27 lab=b}
C {devices/lab_pin.sym} 20 280 0 0 {name=l28 lab=vss}
T {MN4: its on resistance times the unit cap sets the step: 0.6 ps at ff_cold, <= 1.3 ps at ss_hot} -40 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 280 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 310 0 0 {name=l29 lab=x}
C {devices/lab_pin.sym} 340 250 0 0 {name=l30 lab=vdd}
C {devices/lab_pin.sym} 300 280 0 0 {name=l31 lab=b}
C {devices/lab_pin.sym} 340 280 0 0 {name=l32 lab=vdd}
T {MP4: restores x between edges} 280 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 280 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 250 0 0 {name=l33 lab=x}
C {devices/lab_pin.sym} 660 310 0 0 {name=l34 lab=k0}
C {devices/lab_pin.sym} 620 280 0 0 {name=l35 lab=t0}
C {devices/lab_pin.sym} 660 280 0 0 {name=l36 lab=vss}
T {MS0: switch of bit 0, 1 units: same R*C per unit keeps the bank linear} 600 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 280 0 0 {name=MC0 l=0.13u w=0.44u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 310 0 0 {name=l37 lab=vdd}
C {devices/lab_pin.sym} 980 250 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 940 280 0 0 {name=l39 lab=k0}
C {devices/lab_pin.sym} 980 280 0 0 {name=l40 lab=vdd}
T {MC0: gate cap of bit 0 (1 units)} 920 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 280 0 0 {name=MS1 l=0.13u w=0.3u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l41 lab=x}
C {devices/lab_pin.sym} 1300 310 0 0 {name=l42 lab=k1}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l43 lab=t1}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l44 lab=vss}
T {MS1: switch of bit 1, 2 units: same R*C per unit keeps the bank linear} 1240 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 280 0 0 {name=MC1 l=0.13u w=0.44u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 0 {name=l45 lab=vdd}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l46 lab=vdd}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l47 lab=k1}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l48 lab=vdd}
T {MC1: gate cap of bit 1 (2 units)} 1560 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 280 0 0 {name=MS2 l=0.13u w=0.3u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l49 lab=x}
C {devices/lab_pin.sym} 1940 310 0 0 {name=l50 lab=k2}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l51 lab=t2}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l52 lab=vss}
T {MS2: switch of bit 2, 4 units: same R*C per unit keeps the bank linear} 1880 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 280 0 0 {name=MC2 l=0.13u w=0.44u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l55 lab=k2}
C {devices/lab_pin.sym} 2260 280 0 0 {name=l56 lab=vdd}
T {MC2: gate cap of bit 2 (4 units)} 2200 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 280 0 0 {name=MS3 l=0.13u w=0.3u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l57 lab=x}
C {devices/lab_pin.sym} 2580 310 0 0 {name=l58 lab=k3}
C {devices/lab_pin.sym} 2540 280 0 0 {name=l59 lab=t3}
C {devices/lab_pin.sym} 2580 280 0 0 {name=l60 lab=vss}
T {MS3: switch of bit 3, 8 units: same R*C per unit keeps the bank linear} 2520 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 280 0 0 {name=MC3 l=0.13u w=0.44u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 310 0 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2900 250 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 2860 280 0 0 {name=l63 lab=k3}
C {devices/lab_pin.sym} 2900 280 0 0 {name=l64 lab=vdd}
T {MC3: gate cap of bit 3 (8 units)} 2840 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MS4 l=0.13u w=0.3u ng=1 m=16 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l65 lab=x}
C {devices/lab_pin.sym} 20 590 0 0 {name=l66 lab=k4}
C {devices/lab_pin.sym} -20 560 0 0 {name=l67 lab=t4}
C {devices/lab_pin.sym} 20 560 0 0 {name=l68 lab=vss}
T {MS4: switch of bit 4, 16 units: same R*C per unit keeps the bank linear} -40 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 560 0 0 {name=MC4 l=0.13u w=0.44u ng=1 m=16 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 590 0 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} 340 530 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 300 560 0 0 {name=l71 lab=k4}
C {devices/lab_pin.sym} 340 560 0 0 {name=l72 lab=vdd}
T {MC4: gate cap of bit 4 (16 units)} 280 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 560 0 0 {name=MS5 l=0.13u w=0.3u ng=1 m=32 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 530 0 0 {name=l73 lab=x}
C {devices/lab_pin.sym} 660 590 0 0 {name=l74 lab=k5}
C {devices/lab_pin.sym} 620 560 0 0 {name=l75 lab=t5}
C {devices/lab_pin.sym} 660 560 0 0 {name=l76 lab=vss}
T {MS5: switch of bit 5, 32 units: same R*C per unit keeps the bank linear} 600 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=MC5 l=0.13u w=0.44u ng=1 m=32 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 590 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} 980 530 0 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 940 560 0 0 {name=l79 lab=k5}
C {devices/lab_pin.sym} 980 560 0 0 {name=l80 lab=vdd}
T {MC5: gate cap of bit 5 (32 units)} 920 605 0 0 0.12 0.12 {}
T {restore and matched split} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l81 lab=y}
C {devices/lab_pin.sym} 20 870 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l83 lab=x}
C {devices/lab_pin.sym} 20 840 0 0 {name=l84 lab=vss}
T {MN5: restores the slow trimmed edge; fixed load on x} -40 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 840 0 0 {name=MP5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 0 {name=l85 lab=y}
C {devices/lab_pin.sym} 340 810 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 300 840 0 0 {name=l87 lab=x}
C {devices/lab_pin.sym} 340 840 0 0 {name=l88 lab=vdd}
T {MP5: 2:1} 280 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=MN6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 0 {name=l89 lab=tm}
C {devices/lab_pin.sym} 660 870 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} 620 840 0 0 {name=l91 lab=y}
C {devices/lab_pin.sym} 660 840 0 0 {name=l92 lab=vss}
T {MN6: true path stage 1 (inverter)} 600 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 840 0 0 {name=MP6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 0 {name=l93 lab=tm}
C {devices/lab_pin.sym} 980 810 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 940 840 0 0 {name=l95 lab=y}
C {devices/lab_pin.sym} 980 840 0 0 {name=l96 lab=vdd}
T {MP6: true path stage 1} 920 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 840 0 0 {name=MN7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l97 lab=cm}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l98 lab=y}
C {devices/lab_pin.sym} 1260 840 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 1300 840 0 0 {name=l100 lab=vss}
T {MN7: complement path stage 1: pass gate, delay matched to MN6/MP6} 1240 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=MP7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l101 lab=cm}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l102 lab=y}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l103 lab=vss}
C {devices/lab_pin.sym} 1620 840 0 0 {name=l104 lab=vdd}
T {MP7: pass gate, PMOS half} 1560 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 840 0 0 {name=MN8 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 810 0 0 {name=l105 lab=ct}
C {devices/lab_pin.sym} 1940 870 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l107 lab=tm}
C {devices/lab_pin.sym} 1940 840 0 0 {name=l108 lab=vss}
T {MN8: true output: two NAND3 inputs and wire} 1880 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 840 0 0 {name=MP8 l=0.13u w=2.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 870 0 0 {name=l109 lab=ct}
C {devices/lab_pin.sym} 2260 810 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 2220 840 0 0 {name=l111 lab=tm}
C {devices/lab_pin.sym} 2260 840 0 0 {name=l112 lab=vdd}
T {MP8: true output} 2200 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 840 0 0 {name=MN9 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 810 0 0 {name=l113 lab=cb}
C {devices/lab_pin.sym} 2580 870 0 0 {name=l114 lab=vss}
C {devices/lab_pin.sym} 2540 840 0 0 {name=l115 lab=cm}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l116 lab=vss}
T {MN9: complement output, same size as MN8} 2520 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 840 0 0 {name=MP9 l=0.13u w=2.78u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 870 0 0 {name=l117 lab=cb}
C {devices/lab_pin.sym} 2900 810 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2860 840 0 0 {name=l119 lab=cm}
C {devices/lab_pin.sym} 2900 840 0 0 {name=l120 lab=vdd}
T {MP9: complement output} 2840 885 0 0 0.12 0.12 {}
T {cross-coupled aligners (weak: about 1/5 of the path drive)} 0 1000 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MN12 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l121 lab=cb}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l122 lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l123 lab=ct}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l124 lab=vss}
T {MN12: output aligner ct -> cb} -40 1165 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1120 0 0 {name=MP12 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1150 0 0 {name=l125 lab=cb}
C {devices/lab_pin.sym} 340 1090 0 0 {name=l126 lab=vdd}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l127 lab=ct}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l128 lab=vdd}
T {MP12: output aligner} 280 1165 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1120 0 0 {name=MN13 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1090 0 0 {name=l129 lab=ct}
C {devices/lab_pin.sym} 660 1150 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} 620 1120 0 0 {name=l131 lab=cb}
C {devices/lab_pin.sym} 660 1120 0 0 {name=l132 lab=vss}
T {MN13: output aligner cb -> ct} 600 1165 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1120 0 0 {name=MP13 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1150 0 0 {name=l133 lab=ct}
C {devices/lab_pin.sym} 980 1090 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 940 1120 0 0 {name=l135 lab=cb}
C {devices/lab_pin.sym} 980 1120 0 0 {name=l136 lab=vdd}
T {MP13: output aligner} 920 1165 0 0 0.12 0.12 {}
T {estimated wire loads} 0 1280 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1400 0 0 {name=C1 m=1 value=10f}
C {devices/lab_pin.sym} 0 1370 0 0 {name=l137 lab=ct}
C {devices/lab_pin.sym} 0 1430 0 0 {name=l138 lab=vss}
T {C1: wire to the windows, until drawn} -40 1445 0 0 0.12 0.12 {}
C {devices/capa.sym} 320 1400 0 0 {name=C2 m=1 value=10f}
C {devices/lab_pin.sym} 320 1370 0 0 {name=l139 lab=cb}
C {devices/lab_pin.sym} 320 1430 0 0 {name=l140 lab=vss}
T {C2: wire to the windows, until drawn} 280 1445 0 0 0.12 0.12 {}
