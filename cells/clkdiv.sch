v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {flop A: ld toggles on the c0 rise (c0 / 2)} -40 -360 0 0 0.4 0.4 {}
T {master} 280 -310 0 0 0.3 0.3 {}
T {slave} 1730 -310 0 0 0.3 0.3 {}
T {flop B: clk125 toggles on the ld rise (ld / 2)} -40 440 0 0 0.4 0.4 {}
T {rst_n low: ld = 0, clk125 = 0} 2400 -360 0 0 0.3 0.3 {}
N -300 -260 3100 -260 {lab=vdd}
N -300 260 3100 260 {lab=vss}
N -150 0 -20 0 {lab=c0}
N -20 -130 -20 130 {lab=c0}
N 20 -260 20 -160 {lab=vdd}
N 20 -130 20 -160 {lab=vdd}
N 20 -100 20 100 {lab=ckba}
N 20 130 20 160 {lab=vss}
N 20 160 20 260 {lab=vss}
N 20 0 100 0 {lab=ckba}
N 200 50 320 50 {lab=sfa}
N 320 30 320 50 {lab=sfa}
N 320 50 520 50 {lab=sfa}
N 520 50 520 30 {lab=sfa}
N 320 -30 320 -50 {lab=ma}
N 320 -50 520 -50 {lab=ma}
N 520 -50 520 -30 {lab=ma}
N 520 -50 620 -50 {lab=ma}
N 620 -50 710 -50 {lab=ma}
N 320 0 380 0 {lab=vss}
N 520 0 580 0 {lab=vdd}
N 710 -130 710 70 {lab=ma}
N 750 -260 750 -160 {lab=vdd}
N 750 -130 750 -160 {lab=vdd}
N 920 -260 920 -160 {lab=vdd}
N 920 -130 920 -160 {lab=vdd}
N 750 -100 750 40 {lab=mba}
N 920 -100 920 -70 {lab=mba}
N 920 -70 750 -70 {lab=mba}
N 750 100 750 140 {lab=anm_x}
N 750 70 810 70 {lab=vss}
N 750 170 750 200 {lab=vss}
N 750 200 750 260 {lab=vss}
N 750 0 950 0 {lab=mba}
N 950 0 1130 0 {lab=mba}
N 1130 -130 1130 130 {lab=mba}
N 1170 -260 1170 -160 {lab=vdd}
N 1170 -130 1170 -160 {lab=vdd}
N 1170 -100 1170 100 {lab=mfa}
N 1170 130 1170 160 {lab=vss}
N 1170 160 1170 260 {lab=vss}
N 1170 50 1320 50 {lab=mfa}
N 1320 30 1320 50 {lab=mfa}
N 1320 50 1520 50 {lab=mfa}
N 1520 50 1520 30 {lab=mfa}
N 1320 -30 1320 -50 {lab=ma}
N 1320 -50 1520 -50 {lab=ma}
N 1520 -50 1520 -30 {lab=ma}
N 1520 -50 1580 -50 {lab=ma}
N 1320 0 1380 0 {lab=vss}
N 1520 0 1580 0 {lab=vdd}
N 1670 50 1770 50 {lab=mba}
N 1770 30 1770 50 {lab=mba}
N 1770 50 1970 50 {lab=mba}
N 1970 50 1970 30 {lab=mba}
N 1770 -30 1770 -50 {lab=sa}
N 1770 -50 1970 -50 {lab=sa}
N 1970 -50 1970 -30 {lab=sa}
N 1970 -50 2070 -50 {lab=sa}
N 2070 -50 2180 -50 {lab=sa}
N 1770 0 1830 0 {lab=vss}
N 1970 0 2030 0 {lab=vdd}
N 2180 -130 2180 130 {lab=sa}
N 2220 -260 2220 -160 {lab=vdd}
N 2220 -130 2220 -160 {lab=vdd}
N 2220 -100 2220 100 {lab=ld}
N 2220 130 2220 160 {lab=vss}
N 2220 160 2220 260 {lab=vss}
N 2220 0 2370 0 {lab=ld}
N 2220 70 2290 70 {lab=ld}
N 2370 -130 2370 70 {lab=ld}
N 2410 -260 2410 -160 {lab=vdd}
N 2410 -130 2410 -160 {lab=vdd}
N 2580 -260 2580 -160 {lab=vdd}
N 2580 -130 2580 -160 {lab=vdd}
N 2410 -100 2410 40 {lab=sfa}
N 2580 -100 2580 -70 {lab=sfa}
N 2580 -70 2410 -70 {lab=sfa}
N 2410 100 2410 140 {lab=ans_x}
N 2410 70 2470 70 {lab=vss}
N 2410 170 2410 200 {lab=vss}
N 2410 200 2410 260 {lab=vss}
N 2410 20 2670 20 {lab=sfa}
N 2670 20 2670 50 {lab=sfa}
N 2670 50 2770 50 {lab=sfa}
N 2770 30 2770 50 {lab=sfa}
N 2770 50 2970 50 {lab=sfa}
N 2970 50 2970 30 {lab=sfa}
N 2770 -30 2770 -50 {lab=sa}
N 2770 -50 2970 -50 {lab=sa}
N 2970 -50 2970 -30 {lab=sa}
N 2970 -50 3030 -50 {lab=sa}
N 2770 0 2830 0 {lab=vss}
N 2970 0 3030 0 {lab=vdd}
N -300 540 3350 540 {lab=vdd}
N -300 1060 3350 1060 {lab=vss}
N -150 800 -20 800 {lab=ld}
N -20 670 -20 930 {lab=ld}
N 20 540 20 640 {lab=vdd}
N 20 670 20 640 {lab=vdd}
N 20 700 20 900 {lab=ckbb}
N 20 930 20 960 {lab=vss}
N 20 960 20 1060 {lab=vss}
N 20 800 120 800 {lab=ckbb}
N 120 800 230 800 {lab=ckbb}
N 230 670 230 930 {lab=ckbb}
N 270 540 270 640 {lab=vdd}
N 270 670 270 640 {lab=vdd}
N 270 700 270 900 {lab=ckib}
N 270 930 270 960 {lab=vss}
N 270 960 270 1060 {lab=vss}
N 270 800 350 800 {lab=ckib}
N 450 850 570 850 {lab=sfb}
N 570 830 570 850 {lab=sfb}
N 570 850 770 850 {lab=sfb}
N 770 850 770 830 {lab=sfb}
N 570 770 570 750 {lab=mb}
N 570 750 770 750 {lab=mb}
N 770 750 770 770 {lab=mb}
N 770 750 870 750 {lab=mb}
N 870 750 960 750 {lab=mb}
N 570 800 630 800 {lab=vss}
N 770 800 830 800 {lab=vdd}
N 960 670 960 870 {lab=mb}
N 1000 540 1000 640 {lab=vdd}
N 1000 670 1000 640 {lab=vdd}
N 1170 540 1170 640 {lab=vdd}
N 1170 670 1170 640 {lab=vdd}
N 1000 700 1000 840 {lab=mbb}
N 1170 700 1170 730 {lab=mbb}
N 1170 730 1000 730 {lab=mbb}
N 1000 900 1000 940 {lab=bnm_x}
N 1000 870 1060 870 {lab=vss}
N 1000 970 1000 1000 {lab=vss}
N 1000 1000 1000 1060 {lab=vss}
N 1000 800 1200 800 {lab=mbb}
N 1200 800 1380 800 {lab=mbb}
N 1380 670 1380 930 {lab=mbb}
N 1420 540 1420 640 {lab=vdd}
N 1420 670 1420 640 {lab=vdd}
N 1420 700 1420 900 {lab=mfb}
N 1420 930 1420 960 {lab=vss}
N 1420 960 1420 1060 {lab=vss}
N 1420 850 1570 850 {lab=mfb}
N 1570 830 1570 850 {lab=mfb}
N 1570 850 1770 850 {lab=mfb}
N 1770 850 1770 830 {lab=mfb}
N 1570 770 1570 750 {lab=mb}
N 1570 750 1770 750 {lab=mb}
N 1770 750 1770 770 {lab=mb}
N 1770 750 1830 750 {lab=mb}
N 1570 800 1630 800 {lab=vss}
N 1770 800 1830 800 {lab=vdd}
N 1920 850 2020 850 {lab=mbb}
N 2020 830 2020 850 {lab=mbb}
N 2020 850 2220 850 {lab=mbb}
N 2220 850 2220 830 {lab=mbb}
N 2020 770 2020 750 {lab=sb}
N 2020 750 2220 750 {lab=sb}
N 2220 750 2220 770 {lab=sb}
N 2220 750 2320 750 {lab=sb}
N 2320 750 2430 750 {lab=sb}
N 2020 800 2080 800 {lab=vss}
N 2220 800 2280 800 {lab=vdd}
N 2430 670 2430 930 {lab=sb}
N 2470 540 2470 640 {lab=vdd}
N 2470 670 2470 640 {lab=vdd}
N 2470 700 2470 900 {lab=clk125}
N 2470 930 2470 960 {lab=vss}
N 2470 960 2470 1060 {lab=vss}
N 2470 800 2620 800 {lab=clk125}
N 2470 870 2540 870 {lab=clk125}
N 2620 670 2620 870 {lab=clk125}
N 2660 540 2660 640 {lab=vdd}
N 2660 670 2660 640 {lab=vdd}
N 2830 540 2830 640 {lab=vdd}
N 2830 670 2830 640 {lab=vdd}
N 2660 700 2660 840 {lab=sfb}
N 2830 700 2830 730 {lab=sfb}
N 2830 730 2660 730 {lab=sfb}
N 2660 900 2660 940 {lab=bns_x}
N 2660 870 2720 870 {lab=vss}
N 2660 970 2660 1000 {lab=vss}
N 2660 1000 2660 1060 {lab=vss}
N 2660 820 2920 820 {lab=sfb}
N 2920 820 2920 850 {lab=sfb}
N 2920 850 3020 850 {lab=sfb}
N 3020 830 3020 850 {lab=sfb}
N 3020 850 3220 850 {lab=sfb}
N 3220 850 3220 830 {lab=sfb}
N 3020 770 3020 750 {lab=sb}
N 3020 750 3220 750 {lab=sb}
N 3220 750 3220 770 {lab=sb}
N 3220 750 3280 750 {lab=sb}
N 3020 800 3080 800 {lab=vss}
N 3220 800 3280 800 {lab=vdd}
C {devices/ipin.sym} -150 0 0 0 {name=p1 lab=c0}
C {devices/ipin.sym} -300 -330 0 0 {name=p2 lab=rst_n}
C {devices/opin.sym} 2290 70 0 0 {name=p3 lab=ld}
C {devices/opin.sym} 2540 870 0 0 {name=p4 lab=clk125}
C {devices/iopin.sym} -300 -260 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 260 2 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MPa1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MNa1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 100 0 2 0 {name=l1 lab=ckba}
T {a1: the one clock
inverter: PMOS of
the slave gate, NMOS
of the master gate} 40 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=MNat1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 0 2 1 {name=MPat1 l=0.13u w=0.9u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 200 50 0 0 {name=l2 lab=sfa}
C {devices/lab_pin.sym} 280 0 0 0 {name=l3 lab=ckba}
C {devices/lab_pin.sym} 480 0 0 0 {name=l4 lab=c0}
C {devices/lab_pin.sym} 380 0 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 580 0 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 620 -50 0 0 {name=l7 lab=ma}
T {at1: master gate, open
while c0 is low; D = sfa
= NOT ld (toggle)} 280 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 730 -130 0 0 {name=MPanma l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -130 0 0 {name=MPanmb l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 70 0 0 {name=MNanma l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 730 170 0 0 {name=MNanmb l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -130 0 0 {name=l8 lab=rst_n}
C {devices/lab_pin.sym} 710 170 0 0 {name=l9 lab=rst_n}
C {devices/lab_pin.sym} 810 70 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 950 0 0 0 {name=l11 lab=mba}
C {devices/lab_wire.sym} 750 120 0 0 {name=l12 lab=anm_x}
T {master NAND: mba drives
sa through at2, so it is
on the c0-to-ld path and
wide; rst_n low forces
mba = 1} 860 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -130 0 0 {name=MPak1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 130 0 0 {name=MNak1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1250 50 0 0 {name=l13 lab=mfa}
T {ak1: weak
keeper} 1190 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 0 0 0 {name=MNat3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 0 2 1 {name=MPat3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 0 0 0 {name=l14 lab=c0}
C {devices/lab_pin.sym} 1480 0 0 0 {name=l15 lab=ckba}
C {devices/lab_pin.sym} 1380 0 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1580 0 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1580 -50 2 0 {name=l18 lab=ma}
T {at3: master keeper
gate, closed while
c0 is high; minimum} 1280 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 0 0 0 {name=MNat2 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1950 0 2 1 {name=MPat2 l=0.13u w=4.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1670 50 0 0 {name=l19 lab=mba}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l20 lab=c0}
C {devices/lab_pin.sym} 1930 0 0 0 {name=l21 lab=ckba}
C {devices/lab_pin.sym} 1830 0 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2030 0 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2070 -50 0 0 {name=l24 lab=sa}
T {at2: slave gate on c0
itself (the NMOS opens
at the c0 rise); 3.2u / 4u
drive the ld driver's gate:
c0 to ld 145 ps at ss_hot
(2.4u / 3u: 151)} 1730 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 -130 0 0 {name=MPaq l=0.13u w=8.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2200 130 0 0 {name=MNaq l=0.13u w=4.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
T {aq: ld driver: 12 flop
clocks, 3 mux selects,
ldb, flop B and 30 fF
of wire, about 70 fF} 2240 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2390 -130 0 0 {name=MPansa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2560 -130 0 0 {name=MPansb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2390 70 0 0 {name=MNansa l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2390 170 0 0 {name=MNansb l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -130 0 0 {name=l25 lab=rst_n}
C {devices/lab_pin.sym} 2370 170 0 0 {name=l26 lab=rst_n}
C {devices/lab_pin.sym} 2470 70 2 0 {name=l27 lab=vss}
C {devices/lab_wire.sym} 2410 120 0 0 {name=l28 lab=ans_x}
C {devices/lab_wire.sym} 2550 20 0 0 {name=l29 lab=sfa}
T {slave keeper NAND
and toggle feedback
sfa = NOT ld; small,
it loads ld} 2510 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 0 0 0 {name=MNat4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2950 0 2 1 {name=MPat4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2730 0 0 0 {name=l30 lab=ckba}
C {devices/lab_pin.sym} 2930 0 0 0 {name=l31 lab=c0}
C {devices/lab_pin.sym} 2830 0 2 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 3030 0 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 3030 -50 2 0 {name=l34 lab=sa}
T {at4: slave keeper gate,
closed while c0 is low;
minimum} 2730 90 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} -300 540 2 0 {name=l35 lab=vdd}
C {devices/lab_pin.sym} -300 1060 2 0 {name=l36 lab=vss}
C {devices/lab_pin.sym} -150 800 0 0 {name=l37 lab=ld}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 670 0 0 {name=MPb1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 930 0 0 {name=MNb1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 670 0 0 {name=MPb2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 930 0 0 {name=MNb2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 800 0 0 {name=l38 lab=ckbb}
C {devices/lab_pin.sym} 350 800 2 0 {name=l39 lab=ckib}
T {flop B is small: clk125
has no tight budget;
b1, b2 load ld with
about 1.5 fF} 40 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 800 0 0 {name=MNbt1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 800 2 1 {name=MPbt1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 450 850 0 0 {name=l40 lab=sfb}
C {devices/lab_pin.sym} 530 800 0 0 {name=l41 lab=ckbb}
C {devices/lab_pin.sym} 730 800 0 0 {name=l42 lab=ckib}
C {devices/lab_pin.sym} 630 800 2 0 {name=l43 lab=vss}
C {devices/lab_pin.sym} 830 800 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 870 750 0 0 {name=l45 lab=mb}
T {bt1: master gate, open
while ld is low; D = sfb
= NOT clk125 (toggle)} 530 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 670 0 0 {name=MPbnma l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 670 0 0 {name=MPbnmb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 870 0 0 {name=MNbnma l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 970 0 0 {name=MNbnmb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1130 670 0 0 {name=l46 lab=rst_n}
C {devices/lab_pin.sym} 960 970 0 0 {name=l47 lab=rst_n}
C {devices/lab_pin.sym} 1060 870 2 0 {name=l48 lab=vss}
C {devices/lab_pin.sym} 1200 800 0 0 {name=l49 lab=mbb}
C {devices/lab_wire.sym} 1000 920 0 0 {name=l50 lab=bnm_x}
T {master NAND: mbb =
NOT mb, forced 1 by
rst_n; N stack 2 x 0.3} 1110 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 670 0 0 {name=MPbk1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 930 0 0 {name=MNbk1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1500 850 0 0 {name=l51 lab=mfb}
T {bk1: weak master
keeper, loses to bt1} 1440 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 800 0 0 {name=MNbt3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 800 2 1 {name=MPbt3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1530 800 0 0 {name=l52 lab=ckib}
C {devices/lab_pin.sym} 1730 800 0 0 {name=l53 lab=ckbb}
C {devices/lab_pin.sym} 1630 800 2 0 {name=l54 lab=vss}
C {devices/lab_pin.sym} 1830 800 2 0 {name=l55 lab=vdd}
C {devices/lab_pin.sym} 1830 750 2 0 {name=l56 lab=mb}
T {bt3: keeper gate,
closed while ld is
high; minimum} 1530 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 800 0 0 {name=MNbt2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 800 2 1 {name=MPbt2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 850 0 0 {name=l57 lab=mbb}
C {devices/lab_pin.sym} 1980 800 0 0 {name=l58 lab=ckib}
C {devices/lab_pin.sym} 2180 800 0 0 {name=l59 lab=ckbb}
C {devices/lab_pin.sym} 2080 800 2 0 {name=l60 lab=vss}
C {devices/lab_pin.sym} 2280 800 2 0 {name=l61 lab=vdd}
C {devices/lab_pin.sym} 2320 750 0 0 {name=l62 lab=sb}
T {bt2: slave gate,
open while ld is high} 1980 890 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 670 0 0 {name=MPbq l=0.13u w=2.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 930 0 0 {name=MNbq l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {bq: clk125 to the
logic's clock tree
input; P/N 2} 2490 985 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 670 0 0 {name=MPbnsa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2810 670 0 0 {name=MPbnsb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 870 0 0 {name=MNbnsa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 970 0 0 {name=MNbnsb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2790 670 0 0 {name=l63 lab=rst_n}
C {devices/lab_pin.sym} 2620 970 0 0 {name=l64 lab=rst_n}
C {devices/lab_pin.sym} 2720 870 2 0 {name=l65 lab=vss}
C {devices/lab_wire.sym} 2660 920 0 0 {name=l66 lab=bns_x}
C {devices/lab_wire.sym} 2800 820 0 0 {name=l67 lab=sfb}
T {slave keeper NAND
and toggle feedback
sfb = NOT clk125} 2760 900 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 800 0 0 {name=MNbt4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 800 2 1 {name=MPbt4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 800 0 0 {name=l68 lab=ckbb}
C {devices/lab_pin.sym} 3180 800 0 0 {name=l69 lab=ckib}
C {devices/lab_pin.sym} 3080 800 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} 3280 800 2 0 {name=l71 lab=vdd}
C {devices/lab_pin.sym} 3280 750 2 0 {name=l72 lab=sb}
T {bt4: slave keeper gate,
closed while ld is low;
minimum} 2980 890 0 0 0.2 0.2 {}
