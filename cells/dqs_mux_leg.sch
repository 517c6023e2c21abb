v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one window W_k = c_k AND NOT c_(k+1): mux4's window decoder and its two-high stacks,
one onto out and one onto dmy (mux4's outp load on wpb and wn)} -1500 -530 0 0 0.25 0.25 {}
T {MPa, MPb 4 um, MNa, MNb 6 um:
wpb = NAND (ct, cbn)} -1500 300 0 0 0.2 0.2 {}
T {MPd, MPc 12 um, MNc, MNd 3 um:
wn = NOR (cb, ctn); mux4's sizes,
so ct and cb carry mux4's load} -960 300 0 0 0.2 0.2 {}
T {MPsd 16 / MNsd 7 um: data (a supply)
at the rail; MPsw 16 / MNsw 7 um:
the window at out (mux4's stack)} 110 -330 0 0 0.2 0.2 {}
T {MPdd..MNdw: the same stack onto dmy,
as mux4's outp stack on wpb_k, wn_k} 910 -330 0 0 0.2 0.2 {}
N -1500 -420 1300 -420 {lab=vdd}
N -1500 420 1300 420 {lab=vss}
N -1380 -330 -1380 -420 {lab=vdd}
N -1140 -330 -1140 -420 {lab=vdd}
N -1380 -300 -1340 -300 {lab=vdd}
N -1340 -300 -1340 -420 {lab=vdd}
N -1140 -300 -1100 -300 {lab=vdd}
N -1100 -300 -1100 -420 {lab=vdd}
N -1380 -270 -1380 70 {lab=wpb}
N -1140 -270 -1140 -200 {lab=wpb}
N -1380 -200 -1140 -200 {lab=wpb}
N -1380 130 -1380 170 {lab=wx}
N -1380 230 -1380 420 {lab=vss}
N -1380 100 -1340 100 {lab=vss}
N -1380 200 -1340 200 {lab=vss}
N -1340 100 -1340 420 {lab=vss}
N -1440 -300 -1420 -300 {lab=ct}
N -1200 -300 -1180 -300 {lab=cbn}
N -1440 100 -1420 100 {lab=ct}
N -1440 200 -1420 200 {lab=cbn}
N -940 -330 -940 -420 {lab=vdd}
N -940 -270 -940 -230 {lab=wy}
N -940 -300 -900 -300 {lab=vdd}
N -940 -200 -900 -200 {lab=vdd}
N -900 -200 -900 -420 {lab=vdd}
N -940 -170 -940 70 {lab=wn}
N -940 -20 -700 -20 {lab=wn}
N -700 -20 -700 70 {lab=wn}
N -940 130 -940 420 {lab=vss}
N -700 130 -700 420 {lab=vss}
N -940 100 -900 100 {lab=vss}
N -900 100 -900 420 {lab=vss}
N -700 100 -660 100 {lab=vss}
N -660 100 -660 420 {lab=vss}
N -1000 -300 -980 -300 {lab=ctn}
N -1000 -200 -980 -200 {lab=cb}
N -1000 100 -980 100 {lab=cb}
N -760 100 -740 100 {lab=ctn}
N 20 -420 20 -230 {lab=vdd}
N 20 -170 20 -130 {lab=pm}
N 20 -70 20 70 {lab=out}
N 20 130 20 170 {lab=nm}
N 20 230 20 420 {lab=vss}
N 28 -420 28 -100 {lab=vdd}
N 20 -200 28 -200 {lab=vdd}
N 20 -100 28 -100 {lab=vdd}
N 28 100 28 420 {lab=vss}
N 20 100 28 100 {lab=vss}
N 20 200 28 200 {lab=vss}
N -400 0 -200 0 {lab=d}
N -200 -200 -200 200 {lab=d}
N -200 -200 -20 -200 {lab=d}
N -200 200 -20 200 {lab=d}
N -120 -100 -20 -100 {lab=wpb}
N -120 100 -20 100 {lab=wn}
N 20 0 560 0 {lab=out}
N 820 -420 820 -230 {lab=vdd}
N 820 -170 820 -130 {lab=pdm}
N 820 -70 820 70 {lab=dmy}
N 820 130 820 170 {lab=ndm}
N 820 230 820 420 {lab=vss}
N 828 -420 828 -100 {lab=vdd}
N 820 -200 828 -200 {lab=vdd}
N 820 -100 828 -100 {lab=vdd}
N 828 100 828 420 {lab=vss}
N 820 100 828 100 {lab=vss}
N 820 200 828 200 {lab=vss}
N 720 -200 780 -200 {lab=d}
N 720 200 780 200 {lab=d}
N 720 -100 780 -100 {lab=wpb}
N 720 100 780 100 {lab=wn}
N 820 0 1200 0 {lab=dmy}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -1440 -300 0 0 {name=p2 lab=ct}
C {devices/ipin.sym} -1000 -200 0 0 {name=p3 lab=cb}
C {devices/ipin.sym} -1000 -300 0 0 {name=p4 lab=ctn}
C {devices/ipin.sym} -1200 -300 0 0 {name=p5 lab=cbn}
C {devices/opin.sym} 560 0 0 0 {name=p6 lab=out}
C {devices/opin.sym} 1200 0 0 0 {name=p9 lab=dmy}
C {devices/iopin.sym} -1500 -420 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -1500 420 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} -1400 -300 0 0 {name=MPa l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1160 -300 0 0 {name=MPb l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 100 0 0 {name=MNa l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 200 0 0 {name=MNb l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -300 0 0 {name=MPd l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -960 -200 0 0 {name=MPc l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -960 100 0 0 {name=MNc l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -720 100 0 0 {name=MNd l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1440 100 0 0 {name=l5 lab=ct}
C {devices/lab_pin.sym} -1440 200 0 0 {name=l6 lab=cbn}
C {devices/lab_pin.sym} -1000 100 0 0 {name=l7 lab=cb}
C {devices/lab_pin.sym} -760 100 0 0 {name=l8 lab=ctn}
C {devices/lab_pin.sym} -1140 -200 2 0 {name=l9 lab=wpb}
C {devices/lab_pin.sym} -700 -20 2 0 {name=l10 lab=wn}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPsd l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPsw l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNsw l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNsd l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -120 -100 0 0 {name=l11 lab=wpb}
C {devices/lab_pin.sym} -120 100 0 0 {name=l12 lab=wn}
C {devices/lab_wire.sym} 20 -150 0 0 {name=l1 lab=pm}
C {devices/lab_wire.sym} 20 150 0 0 {name=l3 lab=nm}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -200 0 0 {name=MPdd l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -100 0 0 {name=MPdw l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 100 0 0 {name=MNdw l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 200 0 0 {name=MNdd l=0.13u w=7u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 720 -200 0 0 {name=l13 lab=d}
C {devices/lab_pin.sym} 720 200 0 0 {name=l14 lab=d}
C {devices/lab_pin.sym} 720 -100 0 0 {name=l15 lab=wpb}
C {devices/lab_pin.sym} 720 100 0 0 {name=l16 lab=wn}
C {devices/lab_wire.sym} 820 -150 0 0 {name=l2 lab=pdm}
C {devices/lab_wire.sym} 820 150 0 0 {name=l4 lab=ndm}
