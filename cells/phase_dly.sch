v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four matched delay cells, drawn once: every device is an array [3:0] whose element k delays phase k (c_k -> c_ko); one code dly[4:0] for all four, 0 = least delay} 100 -520 0 0 0.25 0.25 {}
T {step = 0.69 R Cu: R in rhigh (its negative TC offsets its wcs at 125 C, so the step spreads less than a MOS delay), Cu a MIM unit; MOS only switch and restore} 100 -480 0 0 0.25 0.25 {}
T {RC node x, binary switched MIM units} 100 -380 0 0 0.3 0.3 {}
T {restore and output} 1250 -380 0 0 0.3 0.3 {}
T {duty: c0' with c2', c1' with c3'} 2100 -380 0 0 0.3 0.3 {}
N -300 -300 2600 -300 {lab=vdd}
N -300 300 2600 300 {lab=vss}
N -200 -160 0 -160 {lab=c3,c2,c1,c0}
N 0 -160 0 -130 {lab=c3,c2,c1,c0}
N 0 -70 0 0 {lab=x[3:0]}
N 0 0 150 0 {lab=x[3:0]}
N 150 0 300 0 {lab=x[3:0]}
N 300 0 500 0 {lab=x[3:0]}
N 500 0 700 0 {lab=x[3:0]}
N 700 0 900 0 {lab=x[3:0]}
N 900 0 1100 0 {lab=x[3:0]}
N 1100 0 1280 0 {lab=x[3:0]}
N 150 0 150 30 {lab=x[3:0]}
N 150 90 150 300 {lab=vss}
N 300 0 300 30 {lab=x[3:0]}
N 300 90 300 120 {lab=y0[3:0]}
N 300 150 300 180 {lab=vss}
N 300 180 300 300 {lab=vss}
N 500 0 500 30 {lab=x[3:0]}
N 500 90 500 120 {lab=y1[3:0]}
N 500 150 500 180 {lab=vss}
N 500 180 500 300 {lab=vss}
N 700 0 700 30 {lab=x[3:0]}
N 700 90 700 120 {lab=y2[3:0]}
N 700 150 700 180 {lab=vss}
N 700 180 700 300 {lab=vss}
N 900 0 900 30 {lab=x[3:0]}
N 900 90 900 120 {lab=y3[3:0]}
N 900 150 900 180 {lab=vss}
N 900 180 900 300 {lab=vss}
N 1100 0 1100 30 {lab=x[3:0]}
N 1100 90 1100 120 {lab=y4[3:0]}
N 1100 150 1100 180 {lab=vss}
N 1100 180 1100 300 {lab=vss}
N 1280 -150 1280 150 {lab=x[3:0]}
N 1320 -300 1320 -180 {lab=vdd}
N 1320 -150 1320 -180 {lab=vdd}
N 1320 -120 1320 120 {lab=e[3:0]}
N 1320 150 1320 180 {lab=vss}
N 1320 180 1320 300 {lab=vss}
N 1320 0 1420 0 {lab=e[3:0]}
N 1420 0 1530 0 {lab=e[3:0]}
N 1530 -150 1530 150 {lab=e[3:0]}
N 1570 -300 1570 -180 {lab=vdd}
N 1570 -150 1570 -180 {lab=vdd}
N 1570 -120 1570 120 {lab=c3o,c2o,c1o,c0o}
N 1570 150 1570 180 {lab=vss}
N 1570 180 1570 300 {lab=vss}
N 1570 0 1700 0 {lab=c3o,c2o,c1o,c0o}
N 2050 0 2130 0 {lab=e[1:0]}
N 2130 -150 2130 150 {lab=e[1:0]}
N 2170 -300 2170 -180 {lab=vdd}
N 2170 -150 2170 -180 {lab=vdd}
N 2170 -120 2170 120 {lab=e[3:2]}
N 2170 150 2170 180 {lab=vss}
N 2170 180 2170 300 {lab=vss}
N 2170 0 2270 0 {lab=e[3:2]}
N 2270 0 2380 0 {lab=e[3:2]}
N 2380 -150 2380 150 {lab=e[3:2]}
N 2420 -300 2420 -180 {lab=vdd}
N 2420 -150 2420 -180 {lab=vdd}
N 2420 -120 2420 120 {lab=e[1:0]}
N 2420 150 2420 180 {lab=vss}
N 2420 180 2420 300 {lab=vss}
N 2420 0 2500 0 {lab=e[1:0]}
C {devices/ipin.sym} -300 -450 0 0 {name=p1 lab=c0}
C {devices/ipin.sym} -300 -420 0 0 {name=p2 lab=c1}
C {devices/ipin.sym} -300 -390 0 0 {name=p3 lab=c2}
C {devices/ipin.sym} -300 -360 0 0 {name=p4 lab=c3}
C {devices/ipin.sym} -100 -450 0 0 {name=p5 lab=dly4}
C {devices/ipin.sym} -100 -430 0 0 {name=p6 lab=dly3}
C {devices/ipin.sym} -100 -410 0 0 {name=p7 lab=dly2}
C {devices/ipin.sym} -100 -390 0 0 {name=p8 lab=dly1}
C {devices/ipin.sym} -100 -370 0 0 {name=p9 lab=dly0}
C {devices/opin.sym} 1750 -450 0 0 {name=p10 lab=c0o}
C {devices/opin.sym} 1750 -420 0 0 {name=p11 lab=c1o}
C {devices/opin.sym} 1750 -390 0 0 {name=p12 lab=c2o}
C {devices/opin.sym} 1750 -360 0 0 {name=p13 lab=c3o}
C {devices/iopin.sym} -300 -300 2 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -300 300 2 0 {name=p15 lab=vss}
C {devices/lab_pin.sym} -200 -160 0 0 {name=l1 lab=c3,c2,c1,c0}
C {sg13g2_pr/rhigh.sym} 0 -100 0 0 {name=R[3:0] w=2e-6 l=0.5e-6 model=rhigh body=vss spiceprefix=X b=0 m=1 value=0.7k}
T {R: about 0.7 kohm, the delay
resistor: well above the clkbuf
and switch resistances; driven
from the phase net itself} 130 -270 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 60 0 0 0 {name=l2 lab=x[3:0]}
C {devices/capa.sym} 150 60 0 0 {name=Cw[3:0] m=1 value=2f}
T {Cw: wire
estimate} 165 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C0_[3:0] model=cap_cmim w=3.05e-6 l=3.05e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=MS0_[3:0] l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 150 0 0 {name=l3 lab=dly0}
C {devices/lab_wire.sym} 300 105 0 0 {name=l4 lab=y0[3:0]}
C {sg13g2_pr/cap_cmim.sym} 500 60 0 0 {name=C1_[3:0] model=cap_cmim w=3.05e-6 l=3.05e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 150 0 0 {name=MS1_[3:0] l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 150 0 0 {name=l5 lab=dly1}
C {devices/lab_wire.sym} 500 105 0 0 {name=l6 lab=y1[3:0]}
C {sg13g2_pr/cap_cmim.sym} 700 60 0 0 {name=C2_[3:0] model=cap_cmim w=3.05e-6 l=3.05e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 150 0 0 {name=MS2_[3:0] l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 660 150 0 0 {name=l7 lab=dly2}
C {devices/lab_wire.sym} 700 105 0 0 {name=l8 lab=y2[3:0]}
C {sg13g2_pr/cap_cmim.sym} 900 60 0 0 {name=C3_[3:0] model=cap_cmim w=3.05e-6 l=3.05e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 150 0 0 {name=MS3_[3:0] l=0.13u w=4.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 860 150 0 0 {name=l9 lab=dly3}
C {devices/lab_wire.sym} 900 105 0 0 {name=l10 lab=y3[3:0]}
C {sg13g2_pr/cap_cmim.sym} 1100 60 0 0 {name=C4_[3:0] model=cap_cmim w=3.05e-6 l=3.05e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 150 0 0 {name=MS4_[3:0] l=0.13u w=9.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1060 150 0 0 {name=l11 lab=dly4}
C {devices/lab_wire.sym} 1100 105 0 0 {name=l12 lab=y4[3:0]}
T {C0_..C4_: binary MIM units of 3.05 x 3.05 um (about 14 fF): 31 units give >= 180 ps at
ff_cold, a unit <= 12 ps at ss_hot (m = 1, 2, 4, 8, 16)} 400 -200 0 0 0.2 0.2 {}
T {MS0_..MS4_: 0.6 um of switch a unit: Ron Cu about 10 ps, equal for every bit;
wider adds off-state junction load to the code-0 delay} 400 -130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=MPr[3:0] l=0.13u w=13.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=MNr[3:0] l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1420 0 0 0 {name=l13 lab=e[3:0]}
T {restore: P/N 2.6 puts
its threshold near VDD/2
(equal rise and fall
delay); 5 um drives the
output in one step} 1340 200 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1550 -150 0 0 {name=MPo[3:0] l=0.13u w=36.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1550 150 0 0 {name=MNo[3:0] l=0.13u w=14.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 0 2 0 {name=l14 lab=c3o,c2o,c1o,c0o}
T {output: 150 fF (mux4,
two replicas, wire);
P/N 2.6 as the restore} 1590 200 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 2050 0 0 0 {name=l15 lab=e[1:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2150 -150 0 0 {name=MPxa[1:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2150 150 0 0 {name=MNxa[1:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 2270 0 0 0 {name=l16 lab=e[3:2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -150 0 0 {name=MPxb[1:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 150 0 0 {name=MNxb[1:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2500 0 2 0 {name=l17 lab=e[1:0]}
T {cross-coupled pair between
complementary restore outputs
(e0 with e2, e1 with e3):
averages their edges (duty);
small, so the restore wins} 2190 200 0 0 0.2 0.2 {}
