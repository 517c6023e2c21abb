v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {four matched delay cells, drawn once: every device is an array [3:0] whose element k delays phase k (c_k -> c_ko); one code dly[4:0] for all four, 0 = least delay} 100 -560 0 0 0.25 0.25 {}
T {step = R Cu ln 2 plus the restore's share: R in rppd, Cu a MIM unit; MOS only switch and restore} 100 -520 0 0 0.25 0.25 {}
T {RC node x, binary switched MIM units} 100 -380 0 0 0.3 0.3 {}
T {restore and output} 2950 -380 0 0 0.3 0.3 {}
T {duty: c0' with c2', c1' with c3'} 3800 -380 0 0 0.3 0.3 {}
T {output: 150 fF (mux4,
two replicas, wire);
P/N 2.6, threshold near VDD/2} 3290 200 0 0 0.2 0.2 {}
T {cross-coupled pair between
complementary restore outputs
(e0 with e2, e1 with e3):
averages their edges (duty);
small, so the restore wins} 3890 200 0 0 0.2 0.2 {}
N -300 -300 4300 -300 {lab=vdd}
N -300 300 4300 300 {lab=vss}
N -200 -160 0 -160 {lab=c3,c2,c1,c0}
N 0 -160 0 -130 {lab=c3,c2,c1,c0}
N 0 -70 0 0 {lab=x[3:0]}
N 3020 -300 3020 -180 {lab=vdd}
N 3020 -150 3020 -180 {lab=vdd}
N 3020 -120 3020 120 {lab=e[3:0]}
N 3020 150 3020 180 {lab=vss}
N 3020 180 3020 300 {lab=vss}
N 3020 0 3120 0 {lab=e[3:0]}
N 3120 0 3230 0 {lab=e[3:0]}
N 3230 -150 3230 150 {lab=e[3:0]}
N 3270 -300 3270 -180 {lab=vdd}
N 3270 -150 3270 -180 {lab=vdd}
N 3270 -120 3270 120 {lab=c3o,c2o,c1o,c0o}
N 3270 150 3270 180 {lab=vss}
N 3270 180 3270 300 {lab=vss}
N 3270 0 3400 0 {lab=c3o,c2o,c1o,c0o}
N 3750 0 3830 0 {lab=e[1:0]}
N 3830 -150 3830 150 {lab=e[1:0]}
N 3870 -300 3870 -180 {lab=vdd}
N 3870 -150 3870 -180 {lab=vdd}
N 3870 -120 3870 120 {lab=e[3:2]}
N 3870 150 3870 180 {lab=vss}
N 3870 180 3870 300 {lab=vss}
N 3870 0 3970 0 {lab=e[3:2]}
N 3970 0 4080 0 {lab=e[3:2]}
N 4080 -150 4080 150 {lab=e[3:2]}
N 4120 -300 4120 -180 {lab=vdd}
N 4120 -150 4120 -180 {lab=vdd}
N 4120 -120 4120 120 {lab=e[1:0]}
N 4120 150 4120 180 {lab=vss}
N 4120 180 4120 300 {lab=vss}
N 4120 0 4200 0 {lab=e[1:0]}
N 2980 -150 2980 150 {lab=x[3:0]}
N 0 0 150 0 {lab=x[3:0]}
N 150 0 300 0 {lab=x[3:0]}
N 300 0 540 0 {lab=x[3:0]}
N 540 0 720 0 {lab=x[3:0]}
N 720 0 840 0 {lab=x[3:0]}
N 840 0 1080 0 {lab=x[3:0]}
N 1080 0 1260 0 {lab=x[3:0]}
N 1260 0 1380 0 {lab=x[3:0]}
N 1380 0 1620 0 {lab=x[3:0]}
N 1620 0 1800 0 {lab=x[3:0]}
N 1800 0 1920 0 {lab=x[3:0]}
N 1920 0 2160 0 {lab=x[3:0]}
N 2160 0 2340 0 {lab=x[3:0]}
N 2340 0 2460 0 {lab=x[3:0]}
N 2460 0 2700 0 {lab=x[3:0]}
N 2700 0 2880 0 {lab=x[3:0]}
N 2880 0 2980 0 {lab=x[3:0]}
N 150 0 150 30 {lab=x[3:0]}
N 150 90 150 300 {lab=vss}
N 300 0 300 30 {lab=x[3:0]}
N 300 90 300 120 {lab=y0[3:0]}
N 300 150 300 180 {lab=vss}
N 300 180 300 300 {lab=vss}
N 540 0 540 30 {lab=x[3:0]}
N 720 0 720 30 {lab=x[3:0]}
N 540 90 540 120 {lab=y0[3:0]}
N 720 90 720 120 {lab=y0[3:0]}
N 300 120 540 120 {lab=y0[3:0]}
N 540 120 720 120 {lab=y0[3:0]}
N 840 0 840 30 {lab=x[3:0]}
N 840 90 840 120 {lab=y1[3:0]}
N 840 150 840 180 {lab=vss}
N 840 180 840 300 {lab=vss}
N 1080 0 1080 30 {lab=x[3:0]}
N 1260 0 1260 30 {lab=x[3:0]}
N 1080 90 1080 120 {lab=y1[3:0]}
N 1260 90 1260 120 {lab=y1[3:0]}
N 840 120 1080 120 {lab=y1[3:0]}
N 1080 120 1260 120 {lab=y1[3:0]}
N 1380 0 1380 30 {lab=x[3:0]}
N 1380 90 1380 120 {lab=y2[3:0]}
N 1380 150 1380 180 {lab=vss}
N 1380 180 1380 300 {lab=vss}
N 1620 0 1620 30 {lab=x[3:0]}
N 1800 0 1800 30 {lab=x[3:0]}
N 1620 90 1620 120 {lab=y2[3:0]}
N 1800 90 1800 120 {lab=y2[3:0]}
N 1380 120 1620 120 {lab=y2[3:0]}
N 1620 120 1800 120 {lab=y2[3:0]}
N 1920 0 1920 30 {lab=x[3:0]}
N 1920 90 1920 120 {lab=y3[3:0]}
N 1920 150 1920 180 {lab=vss}
N 1920 180 1920 300 {lab=vss}
N 2160 0 2160 30 {lab=x[3:0]}
N 2340 0 2340 30 {lab=x[3:0]}
N 2160 90 2160 120 {lab=y3[3:0]}
N 2340 90 2340 120 {lab=y3[3:0]}
N 1920 120 2160 120 {lab=y3[3:0]}
N 2160 120 2340 120 {lab=y3[3:0]}
N 2460 0 2460 30 {lab=x[3:0]}
N 2460 90 2460 120 {lab=y4[3:0]}
N 2460 150 2460 180 {lab=vss}
N 2460 180 2460 300 {lab=vss}
N 2700 0 2700 30 {lab=x[3:0]}
N 2880 0 2880 30 {lab=x[3:0]}
N 2700 90 2700 120 {lab=y4[3:0]}
N 2880 90 2880 120 {lab=y4[3:0]}
N 2460 120 2700 120 {lab=y4[3:0]}
N 2700 120 2880 120 {lab=y4[3:0]}
N -140 130 -140 230 {lab=dly4,dly3,dly2,dly1,dly0}
N -200 180 -140 180 {lab=dly4,dly3,dly2,dly1,dly0}
N -100 160 -100 200 {lab=dlyb4,dlyb3,dlyb2,dlyb1,dlyb0}
N -100 180 -30 180 {lab=dlyb4,dlyb3,dlyb2,dlyb1,dlyb0}
N -100 260 -100 300 {lab=vss}
N -100 100 -100 60 {lab=vdd}
C {devices/ipin.sym} -300 -450 0 0 {name=p1 lab=c0}
C {devices/ipin.sym} -300 -420 0 0 {name=p2 lab=c1}
C {devices/ipin.sym} -300 -390 0 0 {name=p3 lab=c2}
C {devices/ipin.sym} -300 -360 0 0 {name=p4 lab=c3}
C {devices/ipin.sym} -100 -450 0 0 {name=p5 lab=dly4}
C {devices/ipin.sym} -100 -430 0 0 {name=p6 lab=dly3}
C {devices/ipin.sym} -100 -410 0 0 {name=p7 lab=dly2}
C {devices/ipin.sym} -100 -390 0 0 {name=p8 lab=dly1}
C {devices/ipin.sym} -100 -370 0 0 {name=p9 lab=dly0}
C {devices/opin.sym} 3450 -450 0 0 {name=p10 lab=c0o}
C {devices/opin.sym} 3450 -420 0 0 {name=p11 lab=c1o}
C {devices/opin.sym} 3450 -390 0 0 {name=p12 lab=c2o}
C {devices/opin.sym} 3450 -360 0 0 {name=p13 lab=c3o}
C {devices/iopin.sym} -300 -300 2 0 {name=p14 lab=vdd}
C {devices/iopin.sym} -300 300 2 0 {name=p15 lab=vss}
C {devices/lab_pin.sym} -200 -160 0 0 {name=l1 lab=c3,c2,c1,c0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -150 0 0 {name=MPr[3:0] l=0.13u w=50u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 150 0 0 {name=MNr[3:0] l=0.13u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 3120 0 0 0 {name=l13 lab=e[3:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 3250 -150 0 0 {name=MPo[3:0] l=0.13u w=36.0u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3250 150 0 0 {name=MNo[3:0] l=0.13u w=14.0u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3400 0 2 0 {name=l14 lab=c3o,c2o,c1o,c0o}
C {devices/lab_pin.sym} 3750 0 0 0 {name=l15 lab=e[1:0]}
C {sg13g2_pr/sg13_lv_pmos.sym} 3850 -150 0 0 {name=MPxa[1:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3850 150 0 0 {name=MNxa[1:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 3970 0 0 0 {name=l16 lab=e[3:2]}
C {sg13g2_pr/sg13_lv_pmos.sym} 4100 -150 0 0 {name=MPxb[1:0] l=0.13u w=0.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4100 150 0 0 {name=MNxb[1:0] l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4200 0 2 0 {name=l17 lab=e[1:0]}
C {sg13g2_pr/rppd.sym} 0 -100 0 0 {name=R[3:0] w=2e-6 l=3e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=0.42k}
T {R: rppd 2 x 3 um, about 0.42 kohm:
+-10 % sheet and +170 ppm/K, so R Cu
spreads over corner and temperature
about as the MOS strobe path does} 30 -250 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 60 0 0 0 {name=l101 lab=x[3:0]}
C {devices/capa.sym} 150 60 0 0 {name=Cw[3:0] m=1 value=2f}
T {Cw: wire
estimate} 165 100 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 300 60 0 0 {name=C0_[3:0] model=cap_cmim w=3.7e-6 l=3.7e-6 m=1 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 150 0 0 {name=MS0_[3:0] l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 260 150 0 0 {name=l102 lab=dly0}
C {devices/lab_wire.sym} 300 105 0 0 {name=l103 lab=y0[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 60 0 0 {name=MT0_[3:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 60 0 0 {name=MR0_[3:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 500 60 0 0 {name=l104 lab=dlyb0}
C {devices/lab_pin.sym} 540 60 2 0 {name=l105 lab=vss}
C {devices/lab_pin.sym} 680 60 0 0 {name=l106 lab=dly0}
C {devices/lab_pin.sym} 720 60 2 0 {name=l107 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 840 60 0 0 {name=C1_[3:0] model=cap_cmim w=3.7e-6 l=3.7e-6 m=2 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 150 0 0 {name=MS1_[3:0] l=0.13u w=1.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 800 150 0 0 {name=l108 lab=dly1}
C {devices/lab_wire.sym} 840 105 0 0 {name=l109 lab=y1[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 60 0 0 {name=MT1_[3:0] l=0.13u w=0.3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 60 0 0 {name=MR1_[3:0] l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 60 0 0 {name=l110 lab=dlyb1}
C {devices/lab_pin.sym} 1080 60 2 0 {name=l111 lab=vss}
C {devices/lab_pin.sym} 1220 60 0 0 {name=l112 lab=dly1}
C {devices/lab_pin.sym} 1260 60 2 0 {name=l113 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1380 60 0 0 {name=C2_[3:0] model=cap_cmim w=3.7e-6 l=3.7e-6 m=4 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1360 150 0 0 {name=MS2_[3:0] l=0.13u w=3.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 150 0 0 {name=l114 lab=dly2}
C {devices/lab_wire.sym} 1380 105 0 0 {name=l115 lab=y2[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 60 0 0 {name=MT2_[3:0] l=0.13u w=0.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 60 0 0 {name=MR2_[3:0] l=0.13u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 60 0 0 {name=l116 lab=dlyb2}
C {devices/lab_pin.sym} 1620 60 2 0 {name=l117 lab=vss}
C {devices/lab_pin.sym} 1760 60 0 0 {name=l118 lab=dly2}
C {devices/lab_pin.sym} 1800 60 2 0 {name=l119 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1920 60 0 0 {name=C3_[3:0] model=cap_cmim w=3.7e-6 l=3.7e-6 m=8 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 150 0 0 {name=MS3_[3:0] l=0.13u w=6.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1880 150 0 0 {name=l120 lab=dly3}
C {devices/lab_wire.sym} 1920 105 0 0 {name=l121 lab=y3[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2140 60 0 0 {name=MT3_[3:0] l=0.13u w=1.2u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2320 60 0 0 {name=MR3_[3:0] l=0.13u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2120 60 0 0 {name=l122 lab=dlyb3}
C {devices/lab_pin.sym} 2160 60 2 0 {name=l123 lab=vss}
C {devices/lab_pin.sym} 2300 60 0 0 {name=l124 lab=dly3}
C {devices/lab_pin.sym} 2340 60 2 0 {name=l125 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 2460 60 0 0 {name=C4_[3:0] model=cap_cmim w=3.7e-6 l=3.7e-6 m=16 spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2440 150 0 0 {name=MS4_[3:0] l=0.13u w=12.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2420 150 0 0 {name=l126 lab=dly4}
C {devices/lab_wire.sym} 2460 105 0 0 {name=l127 lab=y4[3:0]}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 60 0 0 {name=MT4_[3:0] l=0.13u w=2.4u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2860 60 0 0 {name=MR4_[3:0] l=0.13u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2660 60 0 0 {name=l128 lab=dlyb4}
C {devices/lab_pin.sym} 2700 60 2 0 {name=l129 lab=vss}
C {devices/lab_pin.sym} 2840 60 0 0 {name=l130 lab=dly4}
C {devices/lab_pin.sym} 2880 60 2 0 {name=l131 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} -120 130 0 0 {name=MPi[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 230 0 0 {name=MNi[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -100 60 3 0 {name=l132 lab=vdd}
C {devices/lab_pin.sym} -100 130 2 0 {name=l133 lab=vdd}
C {devices/lab_pin.sym} -100 230 2 0 {name=l134 lab=vss}
C {devices/lab_pin.sym} -200 180 0 0 {name=l135 lab=dly4,dly3,dly2,dly1,dly0}
C {devices/lab_pin.sym} -30 180 2 0 {name=l136 lab=dlyb4,dlyb3,dlyb2,dlyb1,dlyb0}
T {code
complements} -250 240 0 0 0.2 0.2 {}
T {C0_..C4_: binary MIM units of 3.7 x 3.7 um (about 21 fF): 31 units
give >= 180 ps at ff_cold, a step <= 12 ps at ss_hot (m = 1, 2, 4, 8, 16)} 450 -230 0 0 0.2 0.2 {}
T {MS0_..MS4_: one 0.8 um finger a unit (ng = m), so every bit
has the same Ron Cu: no extra step where a carry turns bits off} 450 -170 0 0 0.2 0.2 {}
T {MT, MR: an off unit's plates joined (NMOS on dlyb, PMOS on dly),
so it keeps no charge from before a code write; one finger a unit} 450 -110 0 0 0.2 0.2 {}
T {restore: 50 / 20 um, as wide
as the output it drives, so
its delay follows x's ramp
little and the step stays
even over the code; P/N 2.5
puts its threshold near VDD/2} 3040 200 0 0 0.2 0.2 {}
