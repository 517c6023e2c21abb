v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {one window W_k = c_k AND NOT c_(k+1):
a clocked tri-state branch onto out} -400 -390 0 0 0.25 0.25 {}
T {MPa 16 um: opens W_k at the rail (c_k complement falls)} 110 -320 0 0 0.2 0.2 {}
T {MPb 10 um: closes W_k (c_(k+1) true rises)} 110 -210 0 0 0.2 0.2 {}
T {MPc 14 um: data (a supply) at the output;
mux4's stack and sizes, so ct_k and cb_k carry mux4's load} 110 -120 0 0 0.2 0.2 {}
T {MNc 7.8 um: data at the output} 110 80 0 0 0.2 0.2 {}
T {MNb 5.5 um: closes W_k (c_(k+1) complement falls)} 110 190 0 0 0.2 0.2 {}
T {MNa 8.85 um: opens W_k at the rail (c_k true rises)} 110 280 0 0 0.2 0.2 {}
N -400 -420 560 -420 {lab=vdd}
N -400 420 560 420 {lab=vss}
N 20 -420 20 -330 {lab=vdd}
N 20 -270 20 -230 {lab=pa}
N 20 -170 20 -130 {lab=pb}
N 20 -70 20 70 {lab=out}
N 20 130 20 170 {lab=nb}
N 20 230 20 270 {lab=na}
N 20 330 20 420 {lab=vss}
N 28 -420 28 -100 {lab=vdd}
N 20 -300 28 -300 {lab=vdd}
N 20 -200 28 -200 {lab=vdd}
N 20 -100 28 -100 {lab=vdd}
N 28 100 28 420 {lab=vss}
N 20 100 28 100 {lab=vss}
N 20 200 28 200 {lab=vss}
N 20 300 28 300 {lab=vss}
N -400 0 -200 0 {lab=d}
N -200 -100 -200 100 {lab=d}
N -200 -100 -20 -100 {lab=d}
N -200 100 -20 100 {lab=d}
N -120 -200 -20 -200 {lab=ctn}
N -120 -300 -20 -300 {lab=cb}
N -120 300 -20 300 {lab=ct}
N -120 200 -20 200 {lab=cbn}
N 20 0 560 0 {lab=out}
C {devices/ipin.sym} -400 0 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -120 300 0 0 {name=p2 lab=ct}
C {devices/ipin.sym} -120 -300 0 0 {name=p3 lab=cb}
C {devices/ipin.sym} -120 -200 0 0 {name=p4 lab=ctn}
C {devices/ipin.sym} -120 200 0 0 {name=p5 lab=cbn}
C {devices/opin.sym} 560 0 0 0 {name=p6 lab=out}
C {devices/iopin.sym} -400 -420 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -400 420 0 1 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -300 0 0 {name=MPa l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPb l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPc l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MNc l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 200 0 0 {name=MNb l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 300 0 0 {name=MNa l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 20 -250 0 0 {name=l1 lab=pa}
C {devices/lab_wire.sym} 20 -150 0 0 {name=l2 lab=pb}
C {devices/lab_wire.sym} 20 150 0 0 {name=l3 lab=nb}
C {devices/lab_wire.sym} 20 250 0 0 {name=l4 lab=na}
