v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -140 -300 400 -300 {lab=vdd}
N -140 400 400 400 {lab=vss}
N 120 -210 120 -300 {lab=vdd}
N 120 -180 180 -180 {lab=vdd}
N 180 -180 180 -300 {lab=vdd}
N 280 -210 280 -300 {lab=vdd}
N 280 -180 340 -180 {lab=vdd}
N 340 -180 340 -300 {lab=vdd}
N 120 -150 120 -110 {lab=xa}
N 120 -110 280 -110 {lab=xa}
N 280 -150 280 -50 {lab=xa}
N 280 10 280 110 {lab=a_x}
N 280 170 280 400 {lab=vss}
N 280 -20 340 -20 {lab=vss}
N 340 -20 340 400 {lab=vss}
N 280 140 340 140 {lab=vss}
N 60 -180 80 -180 {lab=s}
N 60 -180 60 140 {lab=s}
N 60 140 240 140 {lab=s}
N 0 40 60 40 {lab=s}
N 220 -180 240 -180 {lab=a}
N 220 -180 220 -20 {lab=a}
N 220 -20 240 -20 {lab=a}
N 160 -60 220 -60 {lab=a}
N 280 -110 520 -110 {lab=xa}
N 520 -110 520 -60 {lab=xa}
N 520 -60 760 -60 {lab=xa}
N -140 600 400 600 {lab=vdd}
N -140 1300 400 1300 {lab=vss}
N -40 690 -40 600 {lab=vdd}
N -40 720 20 720 {lab=vdd}
N 20 720 20 600 {lab=vdd}
N -40 1070 -40 1300 {lab=vss}
N -40 1040 20 1040 {lab=vss}
N 20 1040 20 1300 {lab=vss}
N -40 750 -40 1010 {lab=sb}
N -100 720 -100 1040 {lab=s}
N -100 720 -80 720 {lab=s}
N -100 1040 -80 1040 {lab=s}
N -200 880 -100 880 {lab=s}
N 120 690 120 600 {lab=vdd}
N 120 720 180 720 {lab=vdd}
N 180 720 180 600 {lab=vdd}
N 280 690 280 600 {lab=vdd}
N 280 720 340 720 {lab=vdd}
N 340 720 340 600 {lab=vdd}
N 120 750 120 790 {lab=xb}
N 120 790 280 790 {lab=xb}
N 280 750 280 850 {lab=xb}
N 280 910 280 1010 {lab=b_x}
N 280 1070 280 1300 {lab=vss}
N 280 880 340 880 {lab=vss}
N 340 880 340 1300 {lab=vss}
N 280 1040 340 1040 {lab=vss}
N 60 720 80 720 {lab=sb}
N 60 720 60 1040 {lab=sb}
N 60 1040 240 1040 {lab=sb}
N -40 880 60 880 {lab=sb}
N 220 720 240 720 {lab=b}
N 220 720 220 880 {lab=b}
N 220 880 240 880 {lab=b}
N 160 840 220 840 {lab=b}
N 280 790 480 790 {lab=xb}
N 480 790 480 40 {lab=xb}
N 480 40 600 40 {lab=xb}
N 560 -300 1000 -300 {lab=vdd}
N 560 400 1000 400 {lab=vss}
N 660 -210 660 -300 {lab=vdd}
N 660 -180 720 -180 {lab=vdd}
N 720 -180 720 -300 {lab=vdd}
N 820 -210 820 -300 {lab=vdd}
N 820 -180 880 -180 {lab=vdd}
N 880 -180 880 -300 {lab=vdd}
N 660 -150 660 -110 {lab=y}
N 660 -110 820 -110 {lab=y}
N 820 -150 820 -50 {lab=y}
N 820 -110 960 -110 {lab=y}
N 820 10 820 110 {lab=y_x}
N 820 170 820 400 {lab=vss}
N 820 -20 880 -20 {lab=vss}
N 880 -20 880 400 {lab=vss}
N 820 140 880 140 {lab=vss}
N 600 -180 620 -180 {lab=xb}
N 600 -180 600 140 {lab=xb}
N 600 140 780 140 {lab=xb}
N 760 -180 780 -180 {lab=xa}
N 760 -180 760 -20 {lab=xa}
N 760 -20 780 -20 {lab=xa}
C {devices/ipin.sym} 160 -60 0 0 {name=p1 lab=a}
C {devices/ipin.sym} 160 840 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -200 880 0 0 {name=p3 lab=s}
C {devices/opin.sym} 960 -110 0 0 {name=p4 lab=y}
C {devices/iopin.sym} -140 -300 2 0 {name=p5 lab=vdd}
C {devices/iopin.sym} -140 400 2 0 {name=p6 lab=vss}
C {devices/lab_pin.sym} 0 40 0 0 {name=l1 lab=s}
C {devices/lab_pin.sym} -140 600 0 0 {name=l2 lab=vdd}
C {devices/lab_pin.sym} -140 1300 0 0 {name=l3 lab=vss}
C {devices/lab_pin.sym} 560 -300 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 560 400 0 0 {name=l5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -180 0 0 {name=MPab l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 -180 0 0 {name=MPaa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 -20 0 0 {name=MNaa l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 140 0 0 {name=MNab l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 720 0 0 {name=MPs l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -60 1040 0 0 {name=MNs l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 720 0 0 {name=MPbb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 260 720 0 0 {name=MPba l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 880 0 0 {name=MNba l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 260 1040 0 0 {name=MNbb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -180 0 0 {name=MPyb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -180 0 0 {name=MPya l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 -20 0 0 {name=MNya l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 140 0 0 {name=MNyb l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 480 790 0 0 {name=p7 sig_type=std_logic lab=xb}
C {devices/lab_wire.sym} 520 -110 0 0 {name=p8 sig_type=std_logic lab=xa}
C {devices/lab_wire.sym} -40 880 0 0 {name=p9 sig_type=std_logic lab=sb}
C {devices/lab_wire.sym} 280 60 0 0 {name=p10 sig_type=std_logic lab=a_x}
C {devices/lab_wire.sym} 280 960 0 0 {name=p11 sig_type=std_logic lab=b_x}
C {devices/lab_wire.sym} 820 60 0 0 {name=p12 sig_type=std_logic lab=y_x}
T {y = s ? a : b} -140 -420 0 0 0.4 0.4 {}
T {NAND2 (a, s):
MNaa, MNab, MPaa, MPab 0.5 um:
two stages, about 50 ps at ss_hot
into a flop input} -140 180 0 0 0.2 0.2 {}
T {NAND2 (b, sb): as NAND2 (a, s)} 60 1120 0 0 0.2 0.2 {}
T {MNs 0.3 / MPs 0.6 um: select
complement, minimum: one
gate pair on sb} -200 1120 0 0 0.2 0.2 {}
T {NAND2 (xa, xb): MNya, MNyb,
MPya, MPyb 0.6 um: drives a
flop input and its wire} 560 200 0 0 0.2 0.2 {}
