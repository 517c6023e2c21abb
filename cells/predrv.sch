v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {predrv: din -> NAND2(din,en) -> DCD-trimmed inverter -> inverter -> output inverter -> dout (non-inverting), for 600 fF of slice inputs + 100 fF of wire.} -800 -700 0 0 0.4 0.4 {}
C {devices/ipin.sym} -800 0 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -800 40 0 0 {name=p2 lab=dcd3}
C {devices/ipin.sym} -800 80 0 0 {name=p3 lab=dcd2}
C {devices/ipin.sym} -800 120 0 0 {name=p4 lab=dcd1}
C {devices/ipin.sym} -800 160 0 0 {name=p5 lab=dcd0}
C {devices/ipin.sym} -800 200 0 0 {name=p6 lab=en}
C {devices/opin.sym} -800 240 0 0 {name=p7 lab=dout}
C {devices/iopin.sym} -800 280 0 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -800 320 0 0 {name=p9 lab=vss}
T {DCD trim at stage 2: code c switches in c NMOS pull-down units and 15 - c PMOS pull-up units} -800 400 0 0 0.25 0.25 {}
T {(binary legs: a minimum device on n1 in series with a long-L switch at the rail side). A higher code makes n2 and dout fall earlier and} -800 440 0 0 0.25 0.25 {}
T {rise later: rise-minus-fall skew grows about 1 ps a code; code 8 = no skew at tt.} -800 480 0 0 0.25 0.25 {}
T {en = 0 holds n1 high, so dout is held low.} -800 520 0 0 0.25 0.25 {}
T {stage 1: NAND2 (din, en)} 0 -120 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=MN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l1 lab=n1}
C {devices/lab_pin.sym} 20 30 0 0 {name=l2 lab=m1}
C {devices/lab_pin.sym} -20 0 0 0 {name=l3 lab=din}
C {devices/lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {MN1: din input with MP1: about 4 fF (limit 15 fF)} -40 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 0 0 0 {name=MN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l5 lab=m1}
C {devices/lab_pin.sym} 340 30 0 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 300 0 0 0 {name=l7 lab=en}
C {devices/lab_pin.sym} 340 0 0 0 {name=l8 lab=vss}
T {MN2: en at the bottom, static} 280 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 0 0 0 {name=MP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 30 0 0 {name=l9 lab=n1}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 620 0 0 0 {name=l11 lab=din}
C {devices/lab_pin.sym} 660 0 0 0 {name=l12 lab=vdd}
T {MP1: matches the 2-high NMOS stack} 600 45 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 0 0 0 {name=MP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 30 0 0 {name=l13 lab=n1}
C {devices/lab_pin.sym} 980 -30 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 940 0 0 0 {name=l15 lab=en}
C {devices/lab_pin.sym} 980 0 0 0 {name=l16 lab=vdd}
T {MP2: en} 920 45 0 0 0.12 0.12 {}
T {stage 2: inverter with DCD legs} 0 160 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MN3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 250 0 0 {name=l17 lab=n2}
C {devices/lab_pin.sym} 20 310 0 0 {name=l18 lab=vss}
C {devices/lab_pin.sym} -20 280 0 0 {name=l19 lab=n1}
C {devices/lab_pin.sym} 20 280 0 0 {name=l20 lab=vss}
T {MN3: base pull-down; with 8 legs on it balances the base pull-up + 7 legs} -40 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 280 0 0 {name=MP3 l=0.13u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 310 0 0 {name=l21 lab=n2}
C {devices/lab_pin.sym} 340 250 0 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 300 280 0 0 {name=l23 lab=n1}
C {devices/lab_pin.sym} 340 280 0 0 {name=l24 lab=vdd}
T {MP3: base pull-up} 280 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 280 0 0 {name=MNL0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 250 0 0 {name=l25 lab=n2}
C {devices/lab_pin.sym} 660 310 0 0 {name=l26 lab=kn0}
C {devices/lab_pin.sym} 620 280 0 0 {name=l27 lab=n1}
C {devices/lab_pin.sym} 660 280 0 0 {name=l28 lab=vss}
T {MNL0: pull-down leg of bit 0 (1 units): minimum device, so n1 sees little load} 600 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 960 280 0 0 {name=MNS0 l=3u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 250 0 0 {name=l29 lab=kn0}
C {devices/lab_pin.sym} 980 310 0 0 {name=l30 lab=vss}
C {devices/lab_pin.sym} 940 280 0 0 {name=l31 lab=dcd0}
C {devices/lab_pin.sym} 980 280 0 0 {name=l32 lab=vss}
T {MNS0: on when dcd0 = 1; long L sets the unit strength (about 1 ps a code)} 920 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 280 0 0 {name=MPL0 l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 310 0 0 {name=l33 lab=n2}
C {devices/lab_pin.sym} 1300 250 0 0 {name=l34 lab=kp0}
C {devices/lab_pin.sym} 1260 280 0 0 {name=l35 lab=n1}
C {devices/lab_pin.sym} 1300 280 0 0 {name=l36 lab=vdd}
T {MPL0: pull-up leg of bit 0 (1 units)} 1240 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 280 0 0 {name=MPS0 l=3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 310 0 0 {name=l37 lab=kp0}
C {devices/lab_pin.sym} 1620 250 0 0 {name=l38 lab=vdd}
C {devices/lab_pin.sym} 1580 280 0 0 {name=l39 lab=dcd0}
C {devices/lab_pin.sym} 1620 280 0 0 {name=l40 lab=vdd}
T {MPS0: on when dcd0 = 0; long L sets the unit strength} 1560 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 280 0 0 {name=MNL1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 250 0 0 {name=l41 lab=n2}
C {devices/lab_pin.sym} 1940 310 0 0 {name=l42 lab=kn1}
C {devices/lab_pin.sym} 1900 280 0 0 {name=l43 lab=n1}
C {devices/lab_pin.sym} 1940 280 0 0 {name=l44 lab=vss}
T {MNL1: pull-down leg of bit 1 (2 units): minimum device, so n1 sees little load} 1880 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 280 0 0 {name=MNS1 l=3u w=0.15u ng=1 m=2 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 250 0 0 {name=l45 lab=kn1}
C {devices/lab_pin.sym} 2260 310 0 0 {name=l46 lab=vss}
C {devices/lab_pin.sym} 2220 280 0 0 {name=l47 lab=dcd1}
C {devices/lab_pin.sym} 2260 280 0 0 {name=l48 lab=vss}
T {MNS1: on when dcd1 = 1; long L sets the unit strength (about 1 ps a code)} 2200 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 280 0 0 {name=MPL1 l=0.13u w=0.15u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2580 310 0 0 {name=l49 lab=n2}
C {devices/lab_pin.sym} 2580 250 0 0 {name=l50 lab=kp1}
C {devices/lab_pin.sym} 2540 280 0 0 {name=l51 lab=n1}
C {devices/lab_pin.sym} 2580 280 0 0 {name=l52 lab=vdd}
T {MPL1: pull-up leg of bit 1 (2 units)} 2520 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 280 0 0 {name=MPS1 l=3u w=0.3u ng=1 m=2 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2900 310 0 0 {name=l53 lab=kp1}
C {devices/lab_pin.sym} 2900 250 0 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 2860 280 0 0 {name=l55 lab=dcd1}
C {devices/lab_pin.sym} 2900 280 0 0 {name=l56 lab=vdd}
T {MPS1: on when dcd1 = 0; long L sets the unit strength} 2840 325 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=MNL2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 530 0 0 {name=l57 lab=n2}
C {devices/lab_pin.sym} 20 590 0 0 {name=l58 lab=kn2}
C {devices/lab_pin.sym} -20 560 0 0 {name=l59 lab=n1}
C {devices/lab_pin.sym} 20 560 0 0 {name=l60 lab=vss}
T {MNL2: pull-down leg of bit 2 (4 units): minimum device, so n1 sees little load} -40 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 320 560 0 0 {name=MNS2 l=3u w=0.15u ng=1 m=4 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 340 530 0 0 {name=l61 lab=kn2}
C {devices/lab_pin.sym} 340 590 0 0 {name=l62 lab=vss}
C {devices/lab_pin.sym} 300 560 0 0 {name=l63 lab=dcd2}
C {devices/lab_pin.sym} 340 560 0 0 {name=l64 lab=vss}
T {MNS2: on when dcd2 = 1; long L sets the unit strength (about 1 ps a code)} 280 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 560 0 0 {name=MPL2 l=0.13u w=0.15u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 660 590 0 0 {name=l65 lab=n2}
C {devices/lab_pin.sym} 660 530 0 0 {name=l66 lab=kp2}
C {devices/lab_pin.sym} 620 560 0 0 {name=l67 lab=n1}
C {devices/lab_pin.sym} 660 560 0 0 {name=l68 lab=vdd}
T {MPL2: pull-up leg of bit 2 (4 units)} 600 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 560 0 0 {name=MPS2 l=3u w=0.3u ng=1 m=4 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 590 0 0 {name=l69 lab=kp2}
C {devices/lab_pin.sym} 980 530 0 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 940 560 0 0 {name=l71 lab=dcd2}
C {devices/lab_pin.sym} 980 560 0 0 {name=l72 lab=vdd}
T {MPS2: on when dcd2 = 0; long L sets the unit strength} 920 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 560 0 0 {name=MNL3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1300 530 0 0 {name=l73 lab=n2}
C {devices/lab_pin.sym} 1300 590 0 0 {name=l74 lab=kn3}
C {devices/lab_pin.sym} 1260 560 0 0 {name=l75 lab=n1}
C {devices/lab_pin.sym} 1300 560 0 0 {name=l76 lab=vss}
T {MNL3: pull-down leg of bit 3 (8 units): minimum device, so n1 sees little load} 1240 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=MNS3 l=3u w=0.15u ng=1 m=8 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 530 0 0 {name=l77 lab=kn3}
C {devices/lab_pin.sym} 1620 590 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} 1580 560 0 0 {name=l79 lab=dcd3}
C {devices/lab_pin.sym} 1620 560 0 0 {name=l80 lab=vss}
T {MNS3: on when dcd3 = 1; long L sets the unit strength (about 1 ps a code)} 1560 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 560 0 0 {name=MPL3 l=0.13u w=0.15u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1940 590 0 0 {name=l81 lab=n2}
C {devices/lab_pin.sym} 1940 530 0 0 {name=l82 lab=kp3}
C {devices/lab_pin.sym} 1900 560 0 0 {name=l83 lab=n1}
C {devices/lab_pin.sym} 1940 560 0 0 {name=l84 lab=vdd}
T {MPL3: pull-up leg of bit 3 (8 units)} 1880 605 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 560 0 0 {name=MPS3 l=3u w=0.3u ng=1 m=8 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2260 590 0 0 {name=l85 lab=kp3}
C {devices/lab_pin.sym} 2260 530 0 0 {name=l86 lab=vdd}
C {devices/lab_pin.sym} 2220 560 0 0 {name=l87 lab=dcd3}
C {devices/lab_pin.sym} 2260 560 0 0 {name=l88 lab=vdd}
T {MPS3: on when dcd3 = 0; long L sets the unit strength} 2200 605 0 0 0.12 0.12 {}
T {stages 3 and 4: taper to 700 fF} 0 720 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=MN5 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 20 810 0 0 {name=l89 lab=n3}
C {devices/lab_pin.sym} 20 870 0 0 {name=l90 lab=vss}
C {devices/lab_pin.sym} -20 840 0 0 {name=l91 lab=n2}
C {devices/lab_pin.sym} 20 840 0 0 {name=l92 lab=vss}
T {MN5: fan-out about 4 to the output stage} -40 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 320 840 0 0 {name=MP5 l=0.13u w=18u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 340 870 0 0 {name=l93 lab=n3}
C {devices/lab_pin.sym} 340 810 0 0 {name=l94 lab=vdd}
C {devices/lab_pin.sym} 300 840 0 0 {name=l95 lab=n2}
C {devices/lab_pin.sym} 340 840 0 0 {name=l96 lab=vdd}
T {MP5: 2:1} 280 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 840 0 0 {name=MN6 l=0.13u w=24u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 810 0 0 {name=l97 lab=dout}
C {devices/lab_pin.sym} 660 870 0 0 {name=l98 lab=vss}
C {devices/lab_pin.sym} 620 840 0 0 {name=l99 lab=n3}
C {devices/lab_pin.sym} 660 840 0 0 {name=l100 lab=vss}
T {MN6: 700 fF with 20-80 % fall <= 60 ps at ss_hot} 600 885 0 0 0.12 0.12 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 840 0 0 {name=MP6 l=0.13u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 980 870 0 0 {name=l101 lab=dout}
C {devices/lab_pin.sym} 980 810 0 0 {name=l102 lab=vdd}
C {devices/lab_pin.sym} 940 840 0 0 {name=l103 lab=n3}
C {devices/lab_pin.sym} 980 840 0 0 {name=l104 lab=vdd}
T {MP6: 700 fF with 20-80 % rise <= 60 ps at ss_hot} 920 885 0 0 0.12 0.12 {}
T {estimated wire loads} 0 1000 0 0 0.3 0.3 {}
C {devices/capa.sym} 0 1120 0 0 {name=C1 m=1 value=5f}
C {devices/lab_pin.sym} 0 1090 0 0 {name=l105 lab=n3}
C {devices/lab_pin.sym} 0 1150 0 0 {name=l106 lab=vss}
T {C1: wire to the output stage, until drawn} -40 1165 0 0 0.12 0.12 {}
