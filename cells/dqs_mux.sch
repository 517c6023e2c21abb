v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dqs_mux: the mux4 stack with fixed data 1,0,1,0 (W_0 and W_2) and trims tied to code 0, so DQS sees mux4's code-0 delay.} -800 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -800 0 0 0 {name=p1 lab=s0}
C {devices/ipin.sym} -800 40 0 0 {name=p2 lab=s1}
C {devices/ipin.sym} -800 80 0 0 {name=p3 lab=s2}
C {devices/ipin.sym} -800 120 0 0 {name=p4 lab=s3}
C {devices/ipin.sym} -800 160 0 0 {name=p5 lab=en}
C {devices/opin.sym} -800 200 0 0 {name=p6 lab=dqs_ser}
C {devices/iopin.sym} -800 240 0 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -800 280 0 0 {name=p8 lab=vss}
T {Each window is a NAND3 (data on top, phases below, so that a phase's load does not depend on the data); a NAND4 ORs the four windows.} -800 360 0 0 0.25 0.25 {}
T {Main and post windows take the same ct_k / cb_k nets, so out and outp move in lock (F6).} -800 400 0 0 0.25 0.25 {}
T {en = 0 parks every phase (ct low): every window shut, out and outp held low.} -800 440 0 0 0.25 0.25 {}
T {trimmed phase buffers with matched true/complement split (cells/trimph.sch)} 0 -120 0 0 0.3 0.3 {}
C {trimph.sym} 80 0 0 0 {name=x0}
C {devices/lab_pin.sym} 0 10 0 0 {name=l1 lab=s0}
C {devices/lab_pin.sym} 0 30 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 0 50 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 0 70 0 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 0 90 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 0 110 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 0 130 0 0 {name=l7 lab=vss}
C {devices/lab_pin.sym} 0 150 0 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 0 170 0 0 {name=l9 lab=ct0}
C {devices/lab_pin.sym} 0 190 0 0 {name=l10 lab=cb0}
C {devices/lab_pin.sym} 0 210 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 0 230 0 0 {name=l12 lab=vss}
T {x0: phase s0, trims tied low: mux4 code-0 load and delay} 40 -30 0 0 0.12 0.12 {}
C {trimph.sym} 400 0 0 0 {name=x1}
C {devices/lab_pin.sym} 320 10 0 0 {name=l13 lab=s1}
C {devices/lab_pin.sym} 320 30 0 0 {name=l14 lab=en}
C {devices/lab_pin.sym} 320 50 0 0 {name=l15 lab=vss}
C {devices/lab_pin.sym} 320 70 0 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 320 90 0 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 320 110 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} 320 130 0 0 {name=l19 lab=vss}
C {devices/lab_pin.sym} 320 150 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 320 170 0 0 {name=l21 lab=ct1}
C {devices/lab_pin.sym} 320 190 0 0 {name=l22 lab=cb1}
C {devices/lab_pin.sym} 320 210 0 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 320 230 0 0 {name=l24 lab=vss}
T {x1: phase s1, trims tied low: mux4 code-0 load and delay} 360 -30 0 0 0.12 0.12 {}
C {trimph.sym} 720 0 0 0 {name=x2}
C {devices/lab_pin.sym} 640 10 0 0 {name=l25 lab=s2}
C {devices/lab_pin.sym} 640 30 0 0 {name=l26 lab=en}
C {devices/lab_pin.sym} 640 50 0 0 {name=l27 lab=vss}
C {devices/lab_pin.sym} 640 70 0 0 {name=l28 lab=vss}
C {devices/lab_pin.sym} 640 90 0 0 {name=l29 lab=vss}
C {devices/lab_pin.sym} 640 110 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 640 130 0 0 {name=l31 lab=vss}
C {devices/lab_pin.sym} 640 150 0 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 640 170 0 0 {name=l33 lab=ct2}
C {devices/lab_pin.sym} 640 190 0 0 {name=l34 lab=cb2}
C {devices/lab_pin.sym} 640 210 0 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 640 230 0 0 {name=l36 lab=vss}
T {x2: phase s2, trims tied low: mux4 code-0 load and delay} 680 -30 0 0 0.12 0.12 {}
C {trimph.sym} 1040 0 0 0 {name=x3}
C {devices/lab_pin.sym} 960 10 0 0 {name=l37 lab=s3}
C {devices/lab_pin.sym} 960 30 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 960 50 0 0 {name=l39 lab=vss}
C {devices/lab_pin.sym} 960 70 0 0 {name=l40 lab=vss}
C {devices/lab_pin.sym} 960 90 0 0 {name=l41 lab=vss}
C {devices/lab_pin.sym} 960 110 0 0 {name=l42 lab=vss}
C {devices/lab_pin.sym} 960 130 0 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 960 150 0 0 {name=l44 lab=vss}
C {devices/lab_pin.sym} 960 170 0 0 {name=l45 lab=ct3}
C {devices/lab_pin.sym} 960 190 0 0 {name=l46 lab=cb3}
C {devices/lab_pin.sym} 960 210 0 0 {name=l47 lab=vdd}
C {devices/lab_pin.sym} 960 230 0 0 {name=l48 lab=vss}
T {x3: phase s3, trims tied low: mux4 code-0 load and delay} 1000 -30 0 0 0.12 0.12 {}
T {main windows and output} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MNqa0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l49 lab=wq0}
C {devices/lab_pin.sym} 20 310 0 0 {name=l50 lab=sqa0}
C {devices/lab_pin.sym} -20 280 0 0 {name=l51 lab=vdd}
C {devices/lab_pin.sym} 20 280 0 0 {name=l52 lab=vss}
T {MNqa0: data bit on top: stable 1 UI around the window, and the phase gates below see no data-dependent load} -40 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 280 0 0 {name=MNqb0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 250 0 0 {name=l53 lab=sqa0}
C {devices/lab_pin.sym} 340 310 0 0 {name=l54 lab=sqb0}
C {devices/lab_pin.sym} 300 280 0 0 {name=l55 lab=ct0}
C {devices/lab_pin.sym} 340 280 0 0 {name=l56 lab=vss}
T {MNqb0: opens W_0 (c0 true)} 280 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 280 0 0 {name=MNqc0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 250 0 0 {name=l57 lab=sqb0}
C {devices/lab_pin.sym} 660 310 0 0 {name=l58 lab=vss}
C {devices/lab_pin.sym} 620 280 0 0 {name=l59 lab=cb1}
C {devices/lab_pin.sym} 660 280 0 0 {name=l60 lab=vss}
T {MNqc0: closes W_0 (c1 complement), source at vss: fixed gate load} 600 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 280 0 0 {name=MPqa0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 310 0 0 {name=l61 lab=wq0}
C {devices/lab_pin.sym} 980 250 0 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 940 280 0 0 {name=l63 lab=ct0}
C {devices/lab_pin.sym} 980 280 0 0 {name=l64 lab=vdd}
T {MPqa0: NAND3 pull-up} 920 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 280 0 0 {name=MPqb0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 0 {name=l65 lab=wq0}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l67 lab=cb1}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l68 lab=vdd}
T {MPqb0: NAND3 pull-up} 1240 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 280 0 0 {name=MPqc0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 0 {name=l69 lab=wq0}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l72 lab=vdd}
T {MPqc0: NAND3 pull-up} 1560 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 280 0 0 {name=MNqa1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l73 lab=wq1}
C {devices/lab_pin.sym} 1940 310 0 0 {name=l74 lab=sqa1}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l75 lab=vss}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l76 lab=vss}
T {MNqa1: data bit on top: stable 1 UI around the window, and the phase gates below see no data-dependent load} 1880 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 280 0 0 {name=MNqb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l77 lab=sqa1}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l78 lab=sqb1}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l79 lab=ct1}
C {devices/lab_pin.sym} 2260 280 0 0 {name=l80 lab=vss}
T {MNqb1: opens W_1 (c1 true)} 2200 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 280 0 0 {name=MNqc1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l81 lab=sqb1}
C {devices/lab_pin.sym} 2580 310 0 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 2540 280 0 0 {name=l83 lab=cb2}
C {devices/lab_pin.sym} 2580 280 0 0 {name=l84 lab=vss}
T {MNqc1: closes W_1 (c2 complement), source at vss: fixed gate load} 2520 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 280 0 0 {name=MPqa1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 310 0 0 {name=l85 lab=wq1}
C {devices/lab_pin.sym} 2900 250 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2860 280 0 0 {name=l87 lab=ct1}
C {devices/lab_pin.sym} 2900 280 0 0 {name=l88 lab=vdd}
T {MPqa1: NAND3 pull-up} 2840 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 560 0 0 {name=MPqb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 590 0 0 {name=l89 lab=wq1}
C {devices/lab_pin.sym} 20 530 0 0 {name=l90 lab=vdd}
C {devices/lab_pin.sym} -20 560 0 0 {name=l91 lab=cb2}
C {devices/lab_pin.sym} 20 560 0 0 {name=l92 lab=vdd}
T {MPqb1: NAND3 pull-up} -40 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 560 0 0 {name=MPqc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 590 0 0 {name=l93 lab=wq1}
C {devices/lab_pin.sym} 340 530 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 300 560 0 0 {name=l95 lab=vss}
C {devices/lab_pin.sym} 340 560 0 0 {name=l96 lab=vdd}
T {MPqc1: NAND3 pull-up} 280 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 560 0 0 {name=MNqa2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 530 0 0 {name=l97 lab=wq2}
C {devices/lab_pin.sym} 660 590 0 0 {name=l98 lab=sqa2}
C {devices/lab_pin.sym} 620 560 0 0 {name=l99 lab=vdd}
C {devices/lab_pin.sym} 660 560 0 0 {name=l100 lab=vss}
T {MNqa2: data bit on top: stable 1 UI around the window, and the phase gates below see no data-dependent load} 600 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 560 0 0 {name=MNqb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 530 0 0 {name=l101 lab=sqa2}
C {devices/lab_pin.sym} 980 590 0 0 {name=l102 lab=sqb2}
C {devices/lab_pin.sym} 940 560 0 0 {name=l103 lab=ct2}
C {devices/lab_pin.sym} 980 560 0 0 {name=l104 lab=vss}
T {MNqb2: opens W_2 (c2 true)} 920 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 560 0 0 {name=MNqc2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l105 lab=sqb2}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l106 lab=vss}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l107 lab=cb3}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l108 lab=vss}
T {MNqc2: closes W_2 (c3 complement), source at vss: fixed gate load} 1240 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 560 0 0 {name=MPqa2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l109 lab=wq2}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l110 lab=vdd}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l111 lab=ct2}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l112 lab=vdd}
T {MPqa2: NAND3 pull-up} 1560 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 560 0 0 {name=MPqb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 590 0 0 {name=l113 lab=wq2}
C {devices/lab_pin.sym} 1940 530 0 0 {name=l114 lab=vdd}
C {devices/lab_pin.sym} 1900 560 0 0 {name=l115 lab=cb3}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l116 lab=vdd}
T {MPqb2: NAND3 pull-up} 1880 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 560 0 0 {name=MPqc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 590 0 0 {name=l117 lab=wq2}
C {devices/lab_pin.sym} 2260 530 0 0 {name=l118 lab=vdd}
C {devices/lab_pin.sym} 2220 560 0 0 {name=l119 lab=vdd}
C {devices/lab_pin.sym} 2260 560 0 0 {name=l120 lab=vdd}
T {MPqc2: NAND3 pull-up} 2200 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 560 0 0 {name=MNqa3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 530 0 0 {name=l121 lab=wq3}
C {devices/lab_pin.sym} 2580 590 0 0 {name=l122 lab=sqa3}
C {devices/lab_pin.sym} 2540 560 0 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2580 560 0 0 {name=l124 lab=vss}
T {MNqa3: data bit on top: stable 1 UI around the window, and the phase gates below see no data-dependent load} 2520 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 560 0 0 {name=MNqb3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 530 0 0 {name=l125 lab=sqa3}
C {devices/lab_pin.sym} 2900 590 0 0 {name=l126 lab=sqb3}
C {devices/lab_pin.sym} 2860 560 0 0 {name=l127 lab=ct3}
C {devices/lab_pin.sym} 2900 560 0 0 {name=l128 lab=vss}
T {MNqb3: opens W_3 (c3 true)} 2840 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MNqc3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l129 lab=sqb3}
C {devices/lab_pin.sym} 20 870 0 0 {name=l130 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l131 lab=cb0}
C {devices/lab_pin.sym} 20 840 0 0 {name=l132 lab=vss}
T {MNqc3: closes W_3 (c0 complement), source at vss: fixed gate load} -40 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 840 0 0 {name=MPqa3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 0 {name=l133 lab=wq3}
C {devices/lab_pin.sym} 340 810 0 0 {name=l134 lab=vdd}
C {devices/lab_pin.sym} 300 840 0 0 {name=l135 lab=ct3}
C {devices/lab_pin.sym} 340 840 0 0 {name=l136 lab=vdd}
T {MPqa3: NAND3 pull-up} 280 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 840 0 0 {name=MPqb3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 870 0 0 {name=l137 lab=wq3}
C {devices/lab_pin.sym} 660 810 0 0 {name=l138 lab=vdd}
C {devices/lab_pin.sym} 620 840 0 0 {name=l139 lab=cb0}
C {devices/lab_pin.sym} 660 840 0 0 {name=l140 lab=vdd}
T {MPqb3: NAND3 pull-up} 600 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 840 0 0 {name=MPqc3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 0 {name=l141 lab=wq3}
C {devices/lab_pin.sym} 980 810 0 0 {name=l142 lab=vdd}
C {devices/lab_pin.sym} 940 840 0 0 {name=l143 lab=vss}
C {devices/lab_pin.sym} 980 840 0 0 {name=l144 lab=vdd}
T {MPqc3: NAND3 pull-up} 920 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 840 0 0 {name=MNqo0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 810 0 0 {name=l145 lab=dqs_ser}
C {devices/lab_pin.sym} 1300 870 0 0 {name=l146 lab=sqo1}
C {devices/lab_pin.sym} 1260 840 0 0 {name=l147 lab=wq0}
C {devices/lab_pin.sym} 1300 840 0 0 {name=l148 lab=vss}
T {MNqo0: NAND4 stack: out falls when every window is shut or holds a 0} 1240 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 840 0 0 {name=MPqo0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 870 0 0 {name=l149 lab=dqs_ser}
C {devices/lab_pin.sym} 1620 810 0 0 {name=l150 lab=vdd}
C {devices/lab_pin.sym} 1580 840 0 0 {name=l151 lab=wq0}
C {devices/lab_pin.sym} 1620 840 0 0 {name=l152 lab=vdd}
T {MPqo0: NAND4 pull-up: dqs_ser, same size as mux4 out} 1560 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 840 0 0 {name=MNqo1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 810 0 0 {name=l153 lab=sqo1}
C {devices/lab_pin.sym} 1940 870 0 0 {name=l154 lab=sqo2}
C {devices/lab_pin.sym} 1900 840 0 0 {name=l155 lab=wq1}
C {devices/lab_pin.sym} 1940 840 0 0 {name=l156 lab=vss}
T {MNqo1: NAND4 stack: out falls when every window is shut or holds a 0} 1880 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 840 0 0 {name=MPqo1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 870 0 0 {name=l157 lab=dqs_ser}
C {devices/lab_pin.sym} 2260 810 0 0 {name=l158 lab=vdd}
C {devices/lab_pin.sym} 2220 840 0 0 {name=l159 lab=wq1}
C {devices/lab_pin.sym} 2260 840 0 0 {name=l160 lab=vdd}
T {MPqo1: NAND4 pull-up: dqs_ser, same size as mux4 out} 2200 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 840 0 0 {name=MNqo2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 810 0 0 {name=l161 lab=sqo2}
C {devices/lab_pin.sym} 2580 870 0 0 {name=l162 lab=sqo3}
C {devices/lab_pin.sym} 2540 840 0 0 {name=l163 lab=wq2}
C {devices/lab_pin.sym} 2580 840 0 0 {name=l164 lab=vss}
T {MNqo2: NAND4 stack: out falls when every window is shut or holds a 0} 2520 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 840 0 0 {name=MPqo2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 870 0 0 {name=l165 lab=dqs_ser}
C {devices/lab_pin.sym} 2900 810 0 0 {name=l166 lab=vdd}
C {devices/lab_pin.sym} 2860 840 0 0 {name=l167 lab=wq2}
C {devices/lab_pin.sym} 2900 840 0 0 {name=l168 lab=vdd}
T {MPqo2: NAND4 pull-up: dqs_ser, same size as mux4 out} 2840 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=MNqo3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1090 0 0 {name=l169 lab=sqo3}
C {devices/lab_pin.sym} 20 1150 0 0 {name=l170 lab=vss}
C {devices/lab_pin.sym} -20 1120 0 0 {name=l171 lab=wq3}
C {devices/lab_pin.sym} 20 1120 0 0 {name=l172 lab=vss}
T {MNqo3: NAND4 stack: out falls when every window is shut or holds a 0} -40 1165 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1120 0 0 {name=MPqo3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1150 0 0 {name=l173 lab=dqs_ser}
C {devices/lab_pin.sym} 340 1090 0 0 {name=l174 lab=vdd}
C {devices/lab_pin.sym} 300 1120 0 0 {name=l175 lab=wq3}
C {devices/lab_pin.sym} 340 1120 0 0 {name=l176 lab=vdd}
T {MPqo3: NAND4 pull-up: dqs_ser, same size as mux4 out} 280 1165 0 0 0.12 0.12 {}
T {dummy post windows: same phase load as mux4} 0 1280 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1400 0 0 {name=MNpa0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1370 0 0 {name=l177 lab=wp0}
C {devices/lab_pin.sym} 20 1430 0 0 {name=l178 lab=spa0}
C {devices/lab_pin.sym} -20 1400 0 0 {name=l179 lab=vss}
C {devices/lab_pin.sym} 20 1400 0 0 {name=l180 lab=vss}
T {MNpa0: data bit on top: stable 1 UI around the window, and the phase gates below see no data-dependent load} -40 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 1400 0 0 {name=MNpb0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1370 0 0 {name=l181 lab=spa0}
C {devices/lab_pin.sym} 340 1430 0 0 {name=l182 lab=spb0}
C {devices/lab_pin.sym} 300 1400 0 0 {name=l183 lab=ct0}
C {devices/lab_pin.sym} 340 1400 0 0 {name=l184 lab=vss}
T {MNpb0: opens W_0 (c0 true)} 280 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1400 0 0 {name=MNpc0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1370 0 0 {name=l185 lab=spb0}
C {devices/lab_pin.sym} 660 1430 0 0 {name=l186 lab=vss}
C {devices/lab_pin.sym} 620 1400 0 0 {name=l187 lab=cb1}
C {devices/lab_pin.sym} 660 1400 0 0 {name=l188 lab=vss}
T {MNpc0: closes W_0 (c1 complement), source at vss: fixed gate load} 600 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1400 0 0 {name=MPpa0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1430 0 0 {name=l189 lab=wp0}
C {devices/lab_pin.sym} 980 1370 0 0 {name=l190 lab=vdd}
C {devices/lab_pin.sym} 940 1400 0 0 {name=l191 lab=ct0}
C {devices/lab_pin.sym} 980 1400 0 0 {name=l192 lab=vdd}
T {MPpa0: NAND3 pull-up} 920 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 1400 0 0 {name=MPpb0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1430 0 0 {name=l193 lab=wp0}
C {devices/lab_pin.sym} 1300 1370 0 0 {name=l194 lab=vdd}
C {devices/lab_pin.sym} 1260 1400 0 0 {name=l195 lab=cb1}
C {devices/lab_pin.sym} 1300 1400 0 0 {name=l196 lab=vdd}
T {MPpb0: NAND3 pull-up} 1240 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1400 0 0 {name=MPpc0 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1430 0 0 {name=l197 lab=wp0}
C {devices/lab_pin.sym} 1620 1370 0 0 {name=l198 lab=vdd}
C {devices/lab_pin.sym} 1580 1400 0 0 {name=l199 lab=vss}
C {devices/lab_pin.sym} 1620 1400 0 0 {name=l200 lab=vdd}
T {MPpc0: NAND3 pull-up} 1560 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1400 0 0 {name=MNpa1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1370 0 0 {name=l201 lab=wp1}
C {devices/lab_pin.sym} 1940 1430 0 0 {name=l202 lab=spa1}
C {devices/lab_pin.sym} 1900 1400 0 0 {name=l203 lab=vss}
C {devices/lab_pin.sym} 1940 1400 0 0 {name=l204 lab=vss}
T {MNpa1: data bit on top: stable 1 UI around the window, and the phase gates below see no data-dependent load} 1880 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 1400 0 0 {name=MNpb1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1370 0 0 {name=l205 lab=spa1}
C {devices/lab_pin.sym} 2260 1430 0 0 {name=l206 lab=spb1}
C {devices/lab_pin.sym} 2220 1400 0 0 {name=l207 lab=ct1}
C {devices/lab_pin.sym} 2260 1400 0 0 {name=l208 lab=vss}
T {MNpb1: opens W_1 (c1 true)} 2200 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1400 0 0 {name=MNpc1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1370 0 0 {name=l209 lab=spb1}
C {devices/lab_pin.sym} 2580 1430 0 0 {name=l210 lab=vss}
C {devices/lab_pin.sym} 2540 1400 0 0 {name=l211 lab=cb2}
C {devices/lab_pin.sym} 2580 1400 0 0 {name=l212 lab=vss}
T {MNpc1: closes W_1 (c2 complement), source at vss: fixed gate load} 2520 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1400 0 0 {name=MPpa1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1430 0 0 {name=l213 lab=wp1}
C {devices/lab_pin.sym} 2900 1370 0 0 {name=l214 lab=vdd}
C {devices/lab_pin.sym} 2860 1400 0 0 {name=l215 lab=ct1}
C {devices/lab_pin.sym} 2900 1400 0 0 {name=l216 lab=vdd}
T {MPpa1: NAND3 pull-up} 2840 1445 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1680 0 0 {name=MPpb1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1710 0 0 {name=l217 lab=wp1}
C {devices/lab_pin.sym} 20 1650 0 0 {name=l218 lab=vdd}
C {devices/lab_pin.sym} -20 1680 0 0 {name=l219 lab=cb2}
C {devices/lab_pin.sym} 20 1680 0 0 {name=l220 lab=vdd}
T {MPpb1: NAND3 pull-up} -40 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1680 0 0 {name=MPpc1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1710 0 0 {name=l221 lab=wp1}
C {devices/lab_pin.sym} 340 1650 0 0 {name=l222 lab=vdd}
C {devices/lab_pin.sym} 300 1680 0 0 {name=l223 lab=vss}
C {devices/lab_pin.sym} 340 1680 0 0 {name=l224 lab=vdd}
T {MPpc1: NAND3 pull-up} 280 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 1680 0 0 {name=MNpa2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1650 0 0 {name=l225 lab=wp2}
C {devices/lab_pin.sym} 660 1710 0 0 {name=l226 lab=spa2}
C {devices/lab_pin.sym} 620 1680 0 0 {name=l227 lab=vss}
C {devices/lab_pin.sym} 660 1680 0 0 {name=l228 lab=vss}
T {MNpa2: data bit on top: stable 1 UI around the window, and the phase gates below see no data-dependent load} 600 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 1680 0 0 {name=MNpb2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1650 0 0 {name=l229 lab=spa2}
C {devices/lab_pin.sym} 980 1710 0 0 {name=l230 lab=spb2}
C {devices/lab_pin.sym} 940 1680 0 0 {name=l231 lab=ct2}
C {devices/lab_pin.sym} 980 1680 0 0 {name=l232 lab=vss}
T {MNpb2: opens W_2 (c2 true)} 920 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1680 0 0 {name=MNpc2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1650 0 0 {name=l233 lab=spb2}
C {devices/lab_pin.sym} 1300 1710 0 0 {name=l234 lab=vss}
C {devices/lab_pin.sym} 1260 1680 0 0 {name=l235 lab=cb3}
C {devices/lab_pin.sym} 1300 1680 0 0 {name=l236 lab=vss}
T {MNpc2: closes W_2 (c3 complement), source at vss: fixed gate load} 1240 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1680 0 0 {name=MPpa2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1710 0 0 {name=l237 lab=wp2}
C {devices/lab_pin.sym} 1620 1650 0 0 {name=l238 lab=vdd}
C {devices/lab_pin.sym} 1580 1680 0 0 {name=l239 lab=ct2}
C {devices/lab_pin.sym} 1620 1680 0 0 {name=l240 lab=vdd}
T {MPpa2: NAND3 pull-up} 1560 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 1680 0 0 {name=MPpb2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1710 0 0 {name=l241 lab=wp2}
C {devices/lab_pin.sym} 1940 1650 0 0 {name=l242 lab=vdd}
C {devices/lab_pin.sym} 1900 1680 0 0 {name=l243 lab=cb3}
C {devices/lab_pin.sym} 1940 1680 0 0 {name=l244 lab=vdd}
T {MPpb2: NAND3 pull-up} 1880 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1680 0 0 {name=MPpc2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1710 0 0 {name=l245 lab=wp2}
C {devices/lab_pin.sym} 2260 1650 0 0 {name=l246 lab=vdd}
C {devices/lab_pin.sym} 2220 1680 0 0 {name=l247 lab=vss}
C {devices/lab_pin.sym} 2260 1680 0 0 {name=l248 lab=vdd}
T {MPpc2: NAND3 pull-up} 2200 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1680 0 0 {name=MNpa3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1650 0 0 {name=l249 lab=wp3}
C {devices/lab_pin.sym} 2580 1710 0 0 {name=l250 lab=spa3}
C {devices/lab_pin.sym} 2540 1680 0 0 {name=l251 lab=vss}
C {devices/lab_pin.sym} 2580 1680 0 0 {name=l252 lab=vss}
T {MNpa3: data bit on top: stable 1 UI around the window, and the phase gates below see no data-dependent load} 2520 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 1680 0 0 {name=MNpb3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1650 0 0 {name=l253 lab=spa3}
C {devices/lab_pin.sym} 2900 1710 0 0 {name=l254 lab=spb3}
C {devices/lab_pin.sym} 2860 1680 0 0 {name=l255 lab=ct3}
C {devices/lab_pin.sym} 2900 1680 0 0 {name=l256 lab=vss}
T {MNpb3: opens W_3 (c3 true)} 2840 1725 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1960 0 0 {name=MNpc3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 1930 0 0 {name=l257 lab=spb3}
C {devices/lab_pin.sym} 20 1990 0 0 {name=l258 lab=vss}
C {devices/lab_pin.sym} -20 1960 0 0 {name=l259 lab=cb0}
C {devices/lab_pin.sym} 20 1960 0 0 {name=l260 lab=vss}
T {MNpc3: closes W_3 (c0 complement), source at vss: fixed gate load} -40 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 1960 0 0 {name=MPpa3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 1990 0 0 {name=l261 lab=wp3}
C {devices/lab_pin.sym} 340 1930 0 0 {name=l262 lab=vdd}
C {devices/lab_pin.sym} 300 1960 0 0 {name=l263 lab=ct3}
C {devices/lab_pin.sym} 340 1960 0 0 {name=l264 lab=vdd}
T {MPpa3: NAND3 pull-up} 280 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 1960 0 0 {name=MPpb3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 1990 0 0 {name=l265 lab=wp3}
C {devices/lab_pin.sym} 660 1930 0 0 {name=l266 lab=vdd}
C {devices/lab_pin.sym} 620 1960 0 0 {name=l267 lab=cb0}
C {devices/lab_pin.sym} 660 1960 0 0 {name=l268 lab=vdd}
T {MPpb3: NAND3 pull-up} 600 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 1960 0 0 {name=MPpc3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 1990 0 0 {name=l269 lab=wp3}
C {devices/lab_pin.sym} 980 1930 0 0 {name=l270 lab=vdd}
C {devices/lab_pin.sym} 940 1960 0 0 {name=l271 lab=vss}
C {devices/lab_pin.sym} 980 1960 0 0 {name=l272 lab=vdd}
T {MPpc3: NAND3 pull-up} 920 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 1960 0 0 {name=MNpo0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 1930 0 0 {name=l273 lab=dmy}
C {devices/lab_pin.sym} 1300 1990 0 0 {name=l274 lab=spo1}
C {devices/lab_pin.sym} 1260 1960 0 0 {name=l275 lab=wp0}
C {devices/lab_pin.sym} 1300 1960 0 0 {name=l276 lab=vss}
T {MNpo0: NAND4 stack: out falls when every window is shut or holds a 0} 1240 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1960 0 0 {name=MPpo0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 1990 0 0 {name=l277 lab=dmy}
C {devices/lab_pin.sym} 1620 1930 0 0 {name=l278 lab=vdd}
C {devices/lab_pin.sym} 1580 1960 0 0 {name=l279 lab=wp0}
C {devices/lab_pin.sym} 1620 1960 0 0 {name=l280 lab=vdd}
T {MPpo0: dummy, kept for the same phase load as mux4} 1560 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 1960 0 0 {name=MNpo1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 1930 0 0 {name=l281 lab=spo1}
C {devices/lab_pin.sym} 1940 1990 0 0 {name=l282 lab=spo2}
C {devices/lab_pin.sym} 1900 1960 0 0 {name=l283 lab=wp1}
C {devices/lab_pin.sym} 1940 1960 0 0 {name=l284 lab=vss}
T {MNpo1: NAND4 stack: out falls when every window is shut or holds a 0} 1880 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 1960 0 0 {name=MPpo1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 1990 0 0 {name=l285 lab=dmy}
C {devices/lab_pin.sym} 2260 1930 0 0 {name=l286 lab=vdd}
C {devices/lab_pin.sym} 2220 1960 0 0 {name=l287 lab=wp1}
C {devices/lab_pin.sym} 2260 1960 0 0 {name=l288 lab=vdd}
T {MPpo1: dummy, kept for the same phase load as mux4} 2200 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2560 1960 0 0 {name=MNpo2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 1930 0 0 {name=l289 lab=spo2}
C {devices/lab_pin.sym} 2580 1990 0 0 {name=l290 lab=spo3}
C {devices/lab_pin.sym} 2540 1960 0 0 {name=l291 lab=wp2}
C {devices/lab_pin.sym} 2580 1960 0 0 {name=l292 lab=vss}
T {MNpo2: NAND4 stack: out falls when every window is shut or holds a 0} 2520 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 1960 0 0 {name=MPpo2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 1990 0 0 {name=l293 lab=dmy}
C {devices/lab_pin.sym} 2900 1930 0 0 {name=l294 lab=vdd}
C {devices/lab_pin.sym} 2860 1960 0 0 {name=l295 lab=wp2}
C {devices/lab_pin.sym} 2900 1960 0 0 {name=l296 lab=vdd}
T {MPpo2: dummy, kept for the same phase load as mux4} 2840 2005 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2240 0 0 {name=MNpo3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 2210 0 0 {name=l297 lab=spo3}
C {devices/lab_pin.sym} 20 2270 0 0 {name=l298 lab=vss}
C {devices/lab_pin.sym} -20 2240 0 0 {name=l299 lab=wp3}
C {devices/lab_pin.sym} 20 2240 0 0 {name=l300 lab=vss}
T {MNpo3: NAND4 stack: out falls when every window is shut or holds a 0} -40 2285 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 2240 0 0 {name=MPpo3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 2270 0 0 {name=l301 lab=dmy}
C {devices/lab_pin.sym} 340 2210 0 0 {name=l302 lab=vdd}
C {devices/lab_pin.sym} 300 2240 0 0 {name=l303 lab=wp3}
C {devices/lab_pin.sym} 340 2240 0 0 {name=l304 lab=vdd}
T {MPpo3: dummy, kept for the same phase load as mux4} 280 2285 0 0 0.12 0.12 {}
T {estimated wire loads} 0 2400 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 2520 0 0 {name=C1 m=1 value=20f}
C {devices/lab_pin.sym} 0 2490 0 0 {name=l305 lab=dqs_ser}
C {devices/lab_pin.sym} 0 2550 0 0 {name=l306 lab=vss}
T {C1: wire to the predriver, until drawn} -40 2565 0 0 0.12 0.12 {}
C {devices/capa.sym} 320 2520 0 0 {name=C2 m=1 value=20f}
C {devices/lab_pin.sym} 320 2490 0 0 {name=l307 lab=dmy}
C {devices/lab_pin.sym} 320 2550 0 0 {name=l308 lab=vss}
T {C2: dummy post output load, as mux4 outp} 280 2565 0 0 0.12 0.12 {}
