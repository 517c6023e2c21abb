v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_slicer: StrongARM latch, evaluates on the clk rise, and a NAND SR latch that holds the decision} -800 -720 0 0 0.45 0.45 {}
T {q = 1 when inp > inn at the clk rise; q and qb held through precharge (clk low, outp = outn = 1)} -800 -670 0 0 0.28 0.28 {}
C {devices/ipin.sym} -800 -180 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -800 -120 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -800 -40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} 1760 -240 0 0 {name=p3 lab=q}
C {devices/opin.sym} 2310 -240 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -800 -550 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -800 60 0 1 {name=p6 lab=vss}
N -800 -550 2200 -550 {lab=vdd}
N -800 60 2000 60 {lab=vss}
N -800 -180 -40 -180 {lab=inp}
N -800 -40 160 -40 {lab=clk}
T {StrongARM} -100 -620 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -320 0 0 {name=M9 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -600 -350 -600 -550 {lab=vdd}
N -600 -320 -600 -350 {lab=vdd}
N -600 -290 -600 -250 {lab=p1}
N -600 -250 0 -250 {lab=p1}
C {devices/lab_pin.sym} -640 -320 0 0 {name=l1 sig_type=std_logic lab=clk}
T {M9: precharges p1 while clk is low,
so no charge from the last decision} -790 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -460 0 0 {name=M7 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 -490 -300 -550 {lab=vdd}
N -300 -460 -300 -490 {lab=vdd}
N -300 -430 -300 -400 {lab=outn}
N -300 -400 0 -400 {lab=outn}
C {devices/lab_pin.sym} -340 -460 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -300 -400 0 0 {name=l3 sig_type=std_logic lab=outn}
T {M7: precharges outn to vdd
while clk is low; 1u: half
the latch PMOS, done in 460 ps} -250 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -460 0 1 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -490 0 -550 {lab=vdd}
N 0 -460 0 -490 {lab=vdd}
N 0 -430 0 -400 {lab=outn}
N 0 -400 0 -375 {lab=outn}
N 0 -375 0 -350 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -320 0 1 {name=M3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -320 -80 -320 {lab=vss}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l4 sig_type=std_logic lab=vss}
N 0 -290 0 -250 {lab=p1}
N 0 -250 0 -210 {lab=p1}
N 40 -460 40 -385 {lab=outp}
N 40 -385 40 -320 {lab=outp}
N 40 -385 400 -385 {lab=outp}
N 0 -375 360 -375 {lab=outn}
T {M5, M6: latch PMOS,
regenerate the high side} 90 -520 0 0 0.2 0.2 {}
T {M3, M4: latch NMOS, 2u;
their offset is divided
by the pair's gain} 100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=M1 l=0.3u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -180 50 -180 {lab=vss}
C {devices/lab_pin.sym} 50 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
N 0 -150 0 -110 {lab=tl}
N 0 -110 200 -110 {lab=tl}
N 200 -110 400 -110 {lab=tl}
T {M1, M2: input pair, W L = 3 um2;
kit Avt 3.9 mV um a device:
pair sigma 1.41 x 3.9 / sqrt 3 = 3.2 mV} -480 -160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -40 0 0 {name=M0 l=0.13u w=8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 -110 200 -70 {lab=tl}
N 200 -40 200 -10 {lab=vss}
N 200 -10 200 60 {lab=vss}
C {devices/lab_wire.sym} 120 -110 0 0 {name=l6 sig_type=std_logic lab=tl}
T {M0: clocked tail, 8u in 4 fingers:
sets the integration current; wide
so the pair sees the clk edge at once} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -460 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 -490 400 -550 {lab=vdd}
N 400 -460 400 -490 {lab=vdd}
N 400 -430 400 -400 {lab=outp}
N 400 -400 400 -385 {lab=outp}
N 400 -385 400 -350 {lab=outp}
N 360 -460 360 -375 {lab=outn}
N 360 -375 360 -320 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -320 0 0 {name=M4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -320 450 -320 {lab=vss}
C {devices/lab_pin.sym} 450 -320 0 1 {name=l7 sig_type=std_logic lab=vss}
N 400 -290 400 -250 {lab=p2}
N 400 -250 400 -210 {lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 1 {name=M2 l=0.3u w=10u ng=5 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -180 350 -180 {lab=vss}
C {devices/lab_pin.sym} 350 -180 0 0 {name=l8 sig_type=std_logic lab=vss}
N 400 -150 400 -110 {lab=tl}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l9 sig_type=std_logic lab=inn}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -460 0 1 {name=M8 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 -490 700 -550 {lab=vdd}
N 700 -460 700 -490 {lab=vdd}
N 700 -430 700 -400 {lab=outp}
N 700 -400 400 -400 {lab=outp}
C {devices/lab_pin.sym} 740 -460 0 1 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l11 sig_type=std_logic lab=outp}
T {M8: precharges outp,
as M7} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -320 0 1 {name=M10 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -350 1000 -550 {lab=vdd}
N 1000 -320 1000 -350 {lab=vdd}
N 1000 -290 1000 -250 {lab=p2}
N 1000 -250 400 -250 {lab=p2}
C {devices/lab_pin.sym} 1040 -320 0 1 {name=l12 sig_type=std_logic lab=clk}
T {M10: precharges p2, as M9} 780 -230 0 0 0.2 0.2 {}
T {SR latch (two NAND2)} 1500 -620 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1430 -460 0 0 {name=MAP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1450 -490 1450 -550 {lab=vdd}
N 1450 -460 1450 -490 {lab=vdd}
N 1450 -430 1450 -400 {lab=q}
N 1450 -400 1650 -400 {lab=q}
C {sg13g2_pr/sg13_lv_pmos.sym} 1670 -460 0 1 {name=MAP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1650 -490 1650 -550 {lab=vdd}
N 1650 -460 1650 -490 {lab=vdd}
N 1650 -430 1650 -400 {lab=q}
C {devices/lab_pin.sym} 1690 -460 0 1 {name=l13 sig_type=std_logic lab=qb}
N 1450 -400 1450 -350 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 -320 0 0 {name=MAN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1410 -320 0 0 {name=l14 sig_type=std_logic lab=qb}
N 1450 -320 1500 -320 {lab=vss}
C {devices/lab_pin.sym} 1500 -320 0 1 {name=l15 sig_type=std_logic lab=vss}
N 1450 -290 1450 -210 {lab=xq}
C {devices/lab_wire.sym} 1450 -250 3 0 {name=l25 sig_type=std_logic lab=xq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1430 -180 0 0 {name=MAN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1450 -180 1450 -150 {lab=vss}
N 1450 -150 1450 60 {lab=vss}
N 1350 -460 1410 -460 {lab=outn}
N 1350 -460 1350 -320 {lab=outn}
N 1350 -320 1350 -180 {lab=outn}
N 1350 -180 1410 -180 {lab=outn}
N 1220 -320 1270 -320 {lab=outn}
N 1270 -320 1350 -320 {lab=outn}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l16 sig_type=std_logic lab=outn}
C {devices/capa.sym} 1270 -290 0 0 {name=CWoutn m=1 value=1f}
N 1270 -260 1270 -240 {lab=vss}
C {devices/lab_pin.sym} 1270 -240 0 0 {name=l17 sig_type=std_logic lab=vss}
N 1650 -400 1650 -240 {lab=q}
N 1650 -240 1700 -240 {lab=q}
N 1700 -240 1760 -240 {lab=q}
C {devices/capa.sym} 1700 -210 0 0 {name=CWq m=1 value=1f}
N 1700 -180 1700 -160 {lab=vss}
C {devices/lab_pin.sym} 1700 -160 0 0 {name=l18 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 -460 0 0 {name=MBP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2000 -490 2000 -550 {lab=vdd}
N 2000 -460 2000 -490 {lab=vdd}
N 2000 -430 2000 -400 {lab=qb}
N 2000 -400 2200 -400 {lab=qb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2220 -460 0 1 {name=MBP2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2200 -490 2200 -550 {lab=vdd}
N 2200 -460 2200 -490 {lab=vdd}
N 2200 -430 2200 -400 {lab=qb}
C {devices/lab_pin.sym} 2240 -460 0 1 {name=l19 sig_type=std_logic lab=q}
N 2000 -400 2000 -350 {lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -320 0 0 {name=MBN2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1960 -320 0 0 {name=l20 sig_type=std_logic lab=q}
N 2000 -320 2050 -320 {lab=vss}
C {devices/lab_pin.sym} 2050 -320 0 1 {name=l21 sig_type=std_logic lab=vss}
N 2000 -290 2000 -210 {lab=xqb}
C {devices/lab_wire.sym} 2000 -250 3 0 {name=l26 sig_type=std_logic lab=xqb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 -180 0 0 {name=MBN1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2000 -180 2000 -150 {lab=vss}
N 2000 -150 2000 60 {lab=vss}
N 1900 -460 1960 -460 {lab=outp}
N 1900 -460 1900 -320 {lab=outp}
N 1900 -320 1900 -180 {lab=outp}
N 1900 -180 1960 -180 {lab=outp}
N 1770 -320 1820 -320 {lab=outp}
N 1820 -320 1900 -320 {lab=outp}
C {devices/lab_pin.sym} 1770 -320 0 0 {name=l22 sig_type=std_logic lab=outp}
C {devices/capa.sym} 1820 -290 0 0 {name=CWoutp m=1 value=1f}
N 1820 -260 1820 -240 {lab=vss}
C {devices/lab_pin.sym} 1820 -240 0 1 {name=l23 sig_type=std_logic lab=vss}
N 2200 -400 2200 -240 {lab=qb}
N 2200 -240 2250 -240 {lab=qb}
N 2250 -240 2310 -240 {lab=qb}
C {devices/capa.sym} 2250 -210 0 0 {name=CWqb m=1 value=1f}
N 2250 -180 2250 -160 {lab=vss}
C {devices/lab_pin.sym} 2250 -160 0 0 {name=l24 sig_type=std_logic lab=vss}
T {MAP1, MBP1: set pull-up, 2u:
one device from the latch to q} 1500 -120 0 0 0.2 0.2 {}
T {MAP2, MBP2: hold pull-up, 0.5u:
it only keeps the state} 1500 -80 0 0 0.2 0.2 {}
T {MAN1, MBN1: series NMOS gated by the latch,
at the bottom: source on vss, gate load
the same in either held state} 1500 -40 0 0 0.2 0.2 {}
T {MAN2, MBN2: series NMOS of the hold input, on top} 1500 10 0 0 0.2 0.2 {}
T {CW: wire estimates} 1200 -200 0 0 0.2 0.2 {}
