v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_rep: the ZQ replica legs, 240 ohm units of the driver's own slice, and the side select to zq_cmp} -900 -700 0 0 0.45 0.45 {}
T {side = 0: XA (pull-up, code pu, holding 1) against the bench RZQ from rzq to vss; zq = rzq.  v(zq) > VDDQ/2: pu too high.
side = 1: XB (pull-up at the calibrated pu, holding 1) against XC (pull-down, code pd, holding 0) on zqm; zq = zqm.  v(zq) > VDDQ/2: pd too low.
The side not selected is disabled (its en low), so its legs draw nothing; en = 0 disables both.} -900 -650 0 0 0.25 0.25 {}
N -900 -420 2300 -420 {lab=vdd}
N 420 -300 1440 -300 {lab=vddq}
N -900 420 2300 420 {lab=vss}
C {devices/ipin.sym} -900 -370 0 0 {name=p6 lab=pu4}
C {devices/ipin.sym} -900 -350 0 0 {name=p7 lab=pu3}
C {devices/ipin.sym} -900 -330 0 0 {name=p8 lab=pu2}
C {devices/ipin.sym} -900 -310 0 0 {name=p9 lab=pu1}
C {devices/ipin.sym} -900 -290 0 0 {name=p10 lab=pu0}
C {devices/ipin.sym} -900 -270 0 0 {name=p11 lab=pd4}
C {devices/ipin.sym} -900 -250 0 0 {name=p12 lab=pd3}
C {devices/ipin.sym} -900 -230 0 0 {name=p13 lab=pd2}
C {devices/ipin.sym} -900 -210 0 0 {name=p14 lab=pd1}
C {devices/ipin.sym} -900 -190 0 0 {name=p15 lab=pd0}
C {devices/ipin.sym} -900 220 0 0 {name=p5 lab=side}
C {devices/ipin.sym} -900 -80 0 0 {name=p4 lab=en}
T {codes: to all
legs alike} -880 -410 0 0 0.2 0.2 {}

T {side controls} -900 -490 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -800 -150 0 0 {name=MPI1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -800 -10 0 0 {name=MNI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -780 -180 -780 -420 {lab=vdd}
N -780 -150 -780 -180 {lab=vdd}
N -780 -120 -780 -80 {lab=enn}
N -780 -80 -780 -40 {lab=enn}
N -780 -80 -720 -80 {lab=enn}
C {devices/lab_pin.sym} -720 -80 0 1 {name=l1 sig_type=std_logic lab=enn}
N -780 20 -780 60 {lab=vss}
C {devices/lab_pin.sym} -780 60 0 1 {name=l3 sig_type=std_logic lab=vss}
N -780 -10 -780 20 {lab=vss}
N -820 -150 -820 -80 {lab=en}
N -820 -80 -820 -10 {lab=en}
N -900 -80 -820 -80 {lab=en}
T {MPI1, MNI1: enn = NOT en;
static, minimum 0.6 / 0.3 um} -900 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -660 150 0 0 {name=MPI2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -660 290 0 0 {name=MNI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -640 120 -640 -420 {lab=vdd}
N -640 150 -640 120 {lab=vdd}
N -640 180 -640 220 {lab=sideb}
N -640 220 -640 260 {lab=sideb}
N -640 220 -580 220 {lab=sideb}
C {devices/lab_pin.sym} -580 220 0 1 {name=l2 sig_type=std_logic lab=sideb}
N -640 320 -640 420 {lab=vss}
N -640 290 -640 320 {lab=vss}
N -680 150 -680 220 {lab=side}
N -680 220 -680 290 {lab=side}
N -900 220 -680 220 {lab=side}
T {MPI2, MNI2: sideb = NOT side;
static, minimum} -900 340 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -460 -200 0 0 {name=MPA2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -100 0 0 {name=MPA1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -460 20 0 0 {name=MNA1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -260 20 0 0 {name=MNA2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -440 -230 -440 -420 {lab=vdd}
N -440 -200 -440 -230 {lab=vdd}
N -440 -170 -440 -130 {lab=pa}
N -440 -70 -440 -40 {lab=ena}
N -440 -40 -440 -10 {lab=ena}
N -440 -40 -240 -40 {lab=ena}
N -240 -40 -240 -10 {lab=ena}
N -240 -40 -180 -40 {lab=ena}
C {devices/lab_pin.sym} -180 -40 0 1 {name=l4 sig_type=std_logic lab=ena}
N -440 50 -440 420 {lab=vss}
N -440 20 -440 50 {lab=vss}
N -240 50 -240 420 {lab=vss}
N -240 20 -240 50 {lab=vss}
N -440 -100 -390 -100 {lab=vdd}
C {devices/lab_pin.sym} -390 -100 0 1 {name=l5 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -480 -200 0 0 {name=l6 sig_type=std_logic lab=side}
N -480 -100 -480 -40 {lab=enn}
N -480 -40 -480 20 {lab=enn}
C {devices/lab_pin.sym} -480 -40 0 0 {name=l7 sig_type=std_logic lab=enn}
C {devices/lab_pin.sym} -280 20 0 0 {name=l8 sig_type=std_logic lab=side}
T {MPA1, MPA2, MNA1, MNA2:
ena = NOR(enn, side) = en AND NOT side,
enables XA; static, PMOS stack at
twice the minimum} -500 100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -20 -200 0 0 {name=MPB2 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -20 -100 0 0 {name=MPB1 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 20 0 0 {name=MNB1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 20 0 0 {name=MNB2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -230 0 -420 {lab=vdd}
N 0 -200 0 -230 {lab=vdd}
N 0 -170 0 -130 {lab=pb}
N 0 -70 0 -40 {lab=enm}
N 0 -40 0 -10 {lab=enm}
N 0 -40 200 -40 {lab=enm}
N 200 -40 200 -10 {lab=enm}
N 200 -40 260 -40 {lab=enm}
C {devices/lab_pin.sym} 260 -40 0 1 {name=l9 sig_type=std_logic lab=enm}
N 0 50 0 420 {lab=vss}
N 0 20 0 50 {lab=vss}
N 200 50 200 420 {lab=vss}
N 200 20 200 50 {lab=vss}
N 0 -100 50 -100 {lab=vdd}
C {devices/lab_pin.sym} 50 -100 0 1 {name=l10 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -40 -200 0 0 {name=l11 sig_type=std_logic lab=sideb}
N -40 -100 -40 -40 {lab=enn}
N -40 -40 -40 20 {lab=enn}
C {devices/lab_pin.sym} -40 -40 0 0 {name=l12 sig_type=std_logic lab=enn}
C {devices/lab_pin.sym} 160 20 0 0 {name=l13 sig_type=std_logic lab=sideb}
T {MPB1, MPB2, MNB1, MNB2:
enm = NOR(enn, sideb) = en AND side,
enables XB and XC; as above} -60 100 0 0 0.2 0.2 {}

T {PU replica against RZQ} 400 -490 0 0 0.35 0.35 {}
C {sst_slice.sym} 500 0 0 0 {name=XA m=4}
N 480 -170 480 -420 {lab=vdd}
N 520 -170 520 -300 {lab=vddq}
N 500 170 500 420 {lab=vss}
C {devices/lab_pin.sym} 400 -130 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 400 -110 0 0 {name=l21 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -90 0 0 {name=l22 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 400 -70 0 0 {name=l23 sig_type=std_logic lab=pu4}
C {devices/lab_pin.sym} 400 -50 0 0 {name=l24 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 400 -30 0 0 {name=l25 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 400 -10 0 0 {name=l26 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 400 10 0 0 {name=l27 sig_type=std_logic lab=pu0}
C {devices/lab_pin.sym} 400 30 0 0 {name=l28 sig_type=std_logic lab=pd4}
C {devices/lab_pin.sym} 400 50 0 0 {name=l29 sig_type=std_logic lab=pd3}
C {devices/lab_pin.sym} 400 70 0 0 {name=l30 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 400 90 0 0 {name=l31 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 400 110 0 0 {name=l32 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 400 130 0 0 {name=l33 sig_type=std_logic lab=ena}
T {XA: 4 slices (m = 4, as sst_drv
weights its segments): 240 ohm
at the balance; din = vdd holds 1,
sel = 0 takes din} 300 200 0 0 0.2 0.2 {}
N 600 0 650 0 {lab=rzq}
N 650 0 650 180 {lab=rzq}
N 650 180 650 350 {lab=rzq}
N 650 350 1820 350 {lab=rzq}
C {devices/iopin.sym} 650 180 0 0 {name=p16 lab=rzq}
T {rzq: the bench 240 ohm to vss} 670 150 0 0 0.2 0.2 {}

T {PD replica against the calibrated PU copy} 850 -490 0 0 0.35 0.35 {}
C {sst_slice.sym} 950 0 0 0 {name=XB m=4}
N 930 -170 930 -420 {lab=vdd}
N 970 -170 970 -300 {lab=vddq}
N 950 170 950 420 {lab=vss}
C {devices/lab_pin.sym} 850 -130 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 850 -110 0 0 {name=l41 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 -90 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 850 -70 0 0 {name=l43 sig_type=std_logic lab=pu4}
C {devices/lab_pin.sym} 850 -50 0 0 {name=l44 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 850 -30 0 0 {name=l45 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 850 -10 0 0 {name=l46 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 850 10 0 0 {name=l47 sig_type=std_logic lab=pu0}
C {devices/lab_pin.sym} 850 30 0 0 {name=l48 sig_type=std_logic lab=pd4}
C {devices/lab_pin.sym} 850 50 0 0 {name=l49 sig_type=std_logic lab=pd3}
C {devices/lab_pin.sym} 850 70 0 0 {name=l50 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 850 90 0 0 {name=l51 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 850 110 0 0 {name=l52 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 850 130 0 0 {name=l53 sig_type=std_logic lab=enm}
T {XB: PU copy, 4 slices at the
calibrated pu, holding 1} 760 200 0 0 0.2 0.2 {}
N 1050 0 1100 0 {lab=zqm}
N 1100 0 1100 260 {lab=zqm}
N 1100 260 1250 260 {lab=zqm}
N 1250 260 1550 260 {lab=zqm}
N 1550 260 1700 260 {lab=zqm}

C {sst_slice.sym} 1400 0 0 0 {name=XC m=4}
N 1380 -170 1380 -420 {lab=vdd}
N 1420 -170 1420 -300 {lab=vddq}
N 1400 170 1400 420 {lab=vss}
C {devices/lab_pin.sym} 1300 -130 0 0 {name=l60 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -110 0 0 {name=l61 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -90 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1300 -70 0 0 {name=l63 sig_type=std_logic lab=pu4}
C {devices/lab_pin.sym} 1300 -50 0 0 {name=l64 sig_type=std_logic lab=pu3}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l65 sig_type=std_logic lab=pu2}
C {devices/lab_pin.sym} 1300 -10 0 0 {name=l66 sig_type=std_logic lab=pu1}
C {devices/lab_pin.sym} 1300 10 0 0 {name=l67 sig_type=std_logic lab=pu0}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l68 sig_type=std_logic lab=pd4}
C {devices/lab_pin.sym} 1300 50 0 0 {name=l69 sig_type=std_logic lab=pd3}
C {devices/lab_pin.sym} 1300 70 0 0 {name=l70 sig_type=std_logic lab=pd2}
C {devices/lab_pin.sym} 1300 90 0 0 {name=l71 sig_type=std_logic lab=pd1}
C {devices/lab_pin.sym} 1300 110 0 0 {name=l72 sig_type=std_logic lab=pd0}
C {devices/lab_pin.sym} 1300 130 0 0 {name=l73 sig_type=std_logic lab=enm}
T {XC: PD replica, 4 slices
at code pd; din = vss
holds 0} 1200 190 0 0 0.2 0.2 {}
N 1500 0 1550 0 {lab=zqm}
N 1550 0 1550 260 {lab=zqm}
N 1700 260 1700 130 {lab=zqm}
N 1700 130 1820 130 {lab=zqm}
C {devices/capa.sym} 1250 290 0 0 {name=CWzqm value=10f m=1}
C {devices/lab_pin.sym} 1250 320 0 0 {name=l74 sig_type=std_logic lab=vss}
T {CWzqm: wire estimate,
8 slice pads joined} 1130 370 0 0 0.2 0.2 {}

T {side select to zq_cmp} 1780 -490 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 100 0 0 {name=MNM2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 100 0 1 {name=MPM2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 70 2080 70 {lab=zq}
N 1820 130 2080 130 {lab=zqm}
N 1820 100 1900 100 {lab=vss}
C {devices/lab_pin.sym} 1900 100 0 1 {name=l80 sig_type=std_logic lab=vss}
N 2080 100 2000 100 {lab=vdd}
C {devices/lab_pin.sym} 2000 100 0 0 {name=l81 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 100 0 0 {name=l82 sig_type=std_logic lab=side}
C {devices/lab_pin.sym} 2120 100 0 1 {name=l83 sig_type=std_logic lab=sideb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 320 0 0 {name=MNM1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 320 0 1 {name=MPM1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1820 290 2080 290 {lab=zq}
N 1820 350 2080 350 {lab=rzq}
N 1820 320 1900 320 {lab=vss}
C {devices/lab_pin.sym} 1900 320 0 1 {name=l84 sig_type=std_logic lab=vss}
N 2080 320 2000 320 {lab=vdd}
C {devices/lab_pin.sym} 2000 320 0 0 {name=l85 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1780 320 0 0 {name=l86 sig_type=std_logic lab=sideb}
C {devices/lab_pin.sym} 2120 320 0 1 {name=l87 sig_type=std_logic lab=side}
N 2080 70 2220 70 {lab=zq}
N 2220 70 2220 170 {lab=zq}
N 2220 170 2220 290 {lab=zq}
N 2080 290 2220 290 {lab=zq}
N 2220 170 2260 170 {lab=zq}
N 2260 170 2300 170 {lab=zq}
C {devices/opin.sym} 2300 170 0 0 {name=p17 lab=zq}
C {devices/capa.sym} 2260 230 0 0 {name=CWzq value=3f m=1}
N 2260 200 2260 170 {lab=zq}
C {devices/lab_pin.sym} 2260 260 0 0 {name=l88 sig_type=std_logic lab=vss}
T {MNM1/MPM1 (side 0: rzq), MNM2/MPM2 (side 1: zqm):
transmission gates 1 / 2 um; they carry only the
comparator's gate charge, so no drop at DC} 1780 -80 0 0 0.2 0.2 {}
T {CWzq: wire estimate} 2240 290 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 1180 260 0 0 {name=l89 sig_type=std_logic lab=zqm}
C {devices/iopin.sym} -900 -420 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} 420 -300 2 0 {name=p2 lab=vddq}
C {devices/iopin.sym} -900 420 2 0 {name=p3 lab=vss}
