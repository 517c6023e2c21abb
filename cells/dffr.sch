v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {clock} -40 -360 0 0 0.4 0.4 {}
T {master} 530 -360 0 0 0.4 0.4 {}
T {slave} 1980 -360 0 0 0.4 0.4 {}
T {rn low: mb = 1, s = 1, q = 0} 2620 -360 0 0 0.3 0.3 {}
N -300 -260 3350 -260 {lab=vdd}
N -300 260 3350 260 {lab=vss}
N -150 0 -20 0 {lab=ck}
N -20 -130 -20 130 {lab=ck}
N 20 -260 20 -160 {lab=vdd}
N 20 -130 20 -160 {lab=vdd}
N 20 -100 20 100 {lab=ckb}
N 20 130 20 160 {lab=vss}
N 20 160 20 260 {lab=vss}
N 20 0 120 0 {lab=ckb}
N 120 0 230 0 {lab=ckb}
N 230 -130 230 130 {lab=ckb}
N 270 -260 270 -160 {lab=vdd}
N 270 -130 270 -160 {lab=vdd}
N 270 -100 270 100 {lab=cki}
N 270 130 270 160 {lab=vss}
N 270 160 270 260 {lab=vss}
N 270 0 350 0 {lab=cki}
N 450 50 570 50 {lab=d}
N 570 30 570 50 {lab=d}
N 570 50 770 50 {lab=d}
N 770 50 770 30 {lab=d}
N 570 -30 570 -50 {lab=m}
N 570 -50 770 -50 {lab=m}
N 770 -50 770 -30 {lab=m}
N 770 -50 870 -50 {lab=m}
N 870 -50 960 -50 {lab=m}
N 570 0 630 0 {lab=vss}
N 770 0 830 0 {lab=vdd}
N 960 -130 960 70 {lab=m}
N 1000 -260 1000 -160 {lab=vdd}
N 1000 -130 1000 -160 {lab=vdd}
N 1170 -260 1170 -160 {lab=vdd}
N 1170 -130 1170 -160 {lab=vdd}
N 1000 -100 1000 40 {lab=mb}
N 1170 -100 1170 -70 {lab=mb}
N 1170 -70 1000 -70 {lab=mb}
N 1000 100 1000 140 {lab=nm_x}
N 1000 70 1060 70 {lab=vss}
N 1000 170 1000 200 {lab=vss}
N 1000 200 1000 260 {lab=vss}
N 1000 0 1200 0 {lab=mb}
N 1200 0 1380 0 {lab=mb}
N 1380 -130 1380 130 {lab=mb}
N 1420 -260 1420 -160 {lab=vdd}
N 1420 -130 1420 -160 {lab=vdd}
N 1420 -100 1420 100 {lab=mf}
N 1420 130 1420 160 {lab=vss}
N 1420 160 1420 260 {lab=vss}
N 1420 50 1570 50 {lab=mf}
N 1570 30 1570 50 {lab=mf}
N 1570 50 1770 50 {lab=mf}
N 1770 50 1770 30 {lab=mf}
N 1570 -30 1570 -50 {lab=m}
N 1570 -50 1770 -50 {lab=m}
N 1770 -50 1770 -30 {lab=m}
N 1770 -50 1830 -50 {lab=m}
N 1570 0 1630 0 {lab=vss}
N 1770 0 1830 0 {lab=vdd}
N 1920 50 2020 50 {lab=mb}
N 2020 30 2020 50 {lab=mb}
N 2020 50 2220 50 {lab=mb}
N 2220 50 2220 30 {lab=mb}
N 2020 -30 2020 -50 {lab=s}
N 2020 -50 2220 -50 {lab=s}
N 2220 -50 2220 -30 {lab=s}
N 2220 -50 2320 -50 {lab=s}
N 2320 -50 2430 -50 {lab=s}
N 2020 0 2080 0 {lab=vss}
N 2220 0 2280 0 {lab=vdd}
N 2430 -130 2430 130 {lab=s}
N 2470 -260 2470 -160 {lab=vdd}
N 2470 -130 2470 -160 {lab=vdd}
N 2470 -100 2470 100 {lab=q}
N 2470 130 2470 160 {lab=vss}
N 2470 160 2470 260 {lab=vss}
N 2470 0 2620 0 {lab=q}
N 2470 70 2540 70 {lab=q}
N 2620 -130 2620 70 {lab=q}
N 2660 -260 2660 -160 {lab=vdd}
N 2660 -130 2660 -160 {lab=vdd}
N 2830 -260 2830 -160 {lab=vdd}
N 2830 -130 2830 -160 {lab=vdd}
N 2660 -100 2660 40 {lab=sf}
N 2830 -100 2830 -70 {lab=sf}
N 2830 -70 2660 -70 {lab=sf}
N 2660 100 2660 140 {lab=ns_x}
N 2660 70 2720 70 {lab=vss}
N 2660 170 2660 200 {lab=vss}
N 2660 200 2660 260 {lab=vss}
N 2660 20 2920 20 {lab=sf}
N 2920 20 2920 50 {lab=sf}
N 2920 50 3020 50 {lab=sf}
N 3020 30 3020 50 {lab=sf}
N 3020 50 3220 50 {lab=sf}
N 3220 50 3220 30 {lab=sf}
N 3020 -30 3020 -50 {lab=s}
N 3020 -50 3220 -50 {lab=s}
N 3220 -50 3220 -30 {lab=s}
N 3220 -50 3280 -50 {lab=s}
N 3020 0 3080 0 {lab=vss}
N 3220 0 3280 0 {lab=vdd}
C {devices/ipin.sym} 450 50 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -150 0 0 0 {name=p2 lab=ck}
C {devices/ipin.sym} -300 -330 0 0 {name=p3 lab=rn}
C {devices/opin.sym} 2540 70 0 0 {name=p4 lab=q}
C {devices/iopin.sym} -300 -260 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -300 260 2 0 {name=p6 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -130 0 0 {name=MP1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MN1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 250 -130 0 0 {name=MP2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 130 0 0 {name=MN2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 0 0 0 {name=l1 lab=ckb}
C {devices/lab_pin.sym} 350 0 2 0 {name=l2 lab=cki}
T {MN1..MP2: local clock
inverters, minimum N,
P/N 2: ck loads about
1.5 fF} 40 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=MNt1 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 0 2 1 {name=MPt1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 530 0 0 0 {name=l3 lab=ckb}
C {devices/lab_pin.sym} 730 0 0 0 {name=l4 lab=cki}
C {devices/lab_pin.sym} 630 0 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 830 0 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 870 -50 0 0 {name=l7 lab=m}
T {t1: master input gate,
open while ck is low;
wider than the keeper
so it overdrives it} 530 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 980 -130 0 0 {name=MPnma l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 -130 0 0 {name=MPnmb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 70 0 0 {name=MNnma l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 980 170 0 0 {name=MNnmb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1130 -130 0 0 {name=l8 lab=rn}
C {devices/lab_pin.sym} 960 170 0 0 {name=l9 lab=rn}
C {devices/lab_pin.sym} 1060 70 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1200 0 0 0 {name=l11 lab=mb}
C {devices/lab_wire.sym} 1000 120 0 0 {name=l12 lab=nm_x}
T {master NAND: mb = NOT m,
forced 1 by reset; N stack
2 x 0.3 so it pulls down
like one minimum inverter} 1110 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -130 0 0 {name=MPk1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 130 0 0 {name=MNk1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1500 50 0 0 {name=l13 lab=mf}
T {k1: weak master
keeper, loses to t1} 1440 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 0 0 0 {name=MNt3 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 0 2 1 {name=MPt3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1530 0 0 0 {name=l14 lab=cki}
C {devices/lab_pin.sym} 1730 0 0 0 {name=l15 lab=ckb}
C {devices/lab_pin.sym} 1630 0 2 0 {name=l16 lab=vss}
C {devices/lab_pin.sym} 1830 0 2 0 {name=l17 lab=vdd}
C {devices/lab_pin.sym} 1830 -50 2 0 {name=l18 lab=m}
T {t3: keeper gate, closed
while ck is high;
minimum, so t1 wins
without a fight} 1530 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 0 0 0 {name=MNt2 l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2200 0 2 1 {name=MPt2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1920 50 0 0 {name=l19 lab=mb}
C {devices/lab_pin.sym} 1980 0 0 0 {name=l20 lab=cki}
C {devices/lab_pin.sym} 2180 0 0 0 {name=l21 lab=ckb}
C {devices/lab_pin.sym} 2080 0 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2280 0 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 2320 -50 0 0 {name=l24 lab=s}
T {t2: slave gate, open
while ck is high; as t1,
it overdrives the
slave keeper t4} 1980 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2450 -130 0 0 {name=MPq l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2450 130 0 0 {name=MNq l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
T {q: 15 fF (mux4
input + wire) in
about 40 ps at
ss_hot; P/N 2} 2490 185 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -130 0 0 {name=MPnsa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2810 -130 0 0 {name=MPnsb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 70 0 0 {name=MNnsa l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 170 0 0 {name=MNnsb l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2790 -130 0 0 {name=l25 lab=rn}
C {devices/lab_pin.sym} 2620 170 0 0 {name=l26 lab=rn}
C {devices/lab_pin.sym} 2720 70 2 0 {name=l27 lab=vss}
C {devices/lab_wire.sym} 2660 120 0 0 {name=l28 lab=ns_x}
C {devices/lab_wire.sym} 2800 20 0 0 {name=l29 lab=sf}
T {slave keeper NAND:
sf = NOT q, forced 1
by reset; minimum,
it is q's only load} 2760 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 0 0 0 {name=MNt4 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3200 0 2 1 {name=MPt4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2980 0 0 0 {name=l30 lab=ckb}
C {devices/lab_pin.sym} 3180 0 0 0 {name=l31 lab=cki}
C {devices/lab_pin.sym} 3080 0 2 0 {name=l32 lab=vss}
C {devices/lab_pin.sym} 3280 0 2 0 {name=l33 lab=vdd}
C {devices/lab_pin.sym} 3280 -50 2 0 {name=l34 lab=s}
T {t4: slave keeper gate,
closed while ck is low;
minimum, so t2 wins} 2980 90 0 0 0.2 0.2 {}
