v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -160 -160 240 -160 {lab=vdd}
N -160 200 240 200 {lab=vss}
N -160 -60 20 -60 {lab=k}
N 20 10 20 -60 {lab=k}
N 20 -60 120 -60 {lab=k}
N 160 -90 160 -160 {lab=vdd}
N 160 -60 220 -60 {lab=vdd}
N 160 -30 160 0 {lab=vdd}
N 160 0 220 0 {lab=vdd}
N 220 0 220 -160 {lab=vdd}
N -160 40 -20 40 {lab=t}
N 20 40 80 40 {lab=vss}
N 80 40 80 200 {lab=vss}
N 20 70 20 120 {lab=x}
N -160 120 20 120 {lab=x}
C {devices/iopin.sym} -160 120 2 0 {name=p1 lab=x}
C {devices/ipin.sym} -160 40 0 0 {name=p2 lab=t}
C {devices/iopin.sym} -160 -60 2 0 {name=p3 lab=k}
C {devices/iopin.sym} -160 -160 2 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -160 200 2 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 2 1 {name=MS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 -60 0 0 {name=MC l=0.13u w=0.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
T {bit i of trimph: 2^i of these (instance m = 2^i);
ngspice puts the instance m on the kit devices,
so both keep m = 1} -160 -290 0 0 0.2 0.2 {}
T {MS: 0.3 um switch, minimum: the same
switch R per unit C in every bit keeps
the 64 codes evenly stepped} 100 80 0 0 0.2 0.2 {}
T {MC: PMOS gate cap to vdd, 0.7 / 0.13 um:
inverts only below vdd - |Vtp|, so less C at ss
than at ff (offsets the driver's spread);
0.7 um: range 39.6 ps at ff_cold (>= 36),
step 1.17 ps at ss_hot (<= 1.3)} 250 -120 0 0 0.2 0.2 {}
