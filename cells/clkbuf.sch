v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {MP1: P/N 2.4, as the output stage} 110 -110 0 0 0.2 0.2 {}
T {MN1: fan-out 5 into MN2/MP2;
input about 20 fF for the bench phase source} 110 40 0 0 0.2 0.2 {}
T {MP2: P/N 2.3 for equal rise and fall} 610 -110 0 0 0.2 0.2 {}
T {MN2: y carries up to 200 fF of phase net;
20-80 % edges <= 50 ps at ss_hot} 610 40 0 0 0.2 0.2 {}
N -240 -160 840 -160 {lab=vdd}
N -240 160 840 160 {lab=vss}
N -240 0 -60 0 {lab=a}
N -60 -60 -60 60 {lab=a}
N -60 -60 -20 -60 {lab=a}
N -60 60 -20 60 {lab=a}
N 20 -160 20 -90 {lab=vdd}
N 20 -60 28 -60 {lab=vdd}
N 28 -160 28 -60 {lab=vdd}
N 20 -30 20 30 {lab=n1}
N 20 90 20 160 {lab=vss}
N 20 60 28 60 {lab=vss}
N 28 60 28 160 {lab=vss}
N 20 0 440 0 {lab=n1}
N 440 -60 440 60 {lab=n1}
N 440 -60 480 -60 {lab=n1}
N 440 60 480 60 {lab=n1}
N 520 -160 520 -90 {lab=vdd}
N 520 -60 528 -60 {lab=vdd}
N 528 -160 528 -60 {lab=vdd}
N 520 -30 520 30 {lab=y}
N 520 90 520 160 {lab=vss}
N 520 60 528 60 {lab=vss}
N 528 60 528 160 {lab=vss}
N 520 0 840 0 {lab=y}
C {devices/ipin.sym} -240 0 0 0 {name=p1 lab=a}
C {devices/opin.sym} 840 0 0 0 {name=p2 lab=y}
C {devices/iopin.sym} -240 -160 0 1 {name=p3 lab=vdd}
C {devices/iopin.sym} -240 160 0 1 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -60 0 0 {name=MP1 l=0.13u w=12.0u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=5.0u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -60 0 0 {name=MP2 l=0.13u w=56.0u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 60 0 0 {name=MN2 l=0.13u w=24.0u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 300 0 0 0 {name=l1 lab=n1}
