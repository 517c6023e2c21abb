v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pform: pulse former from the replica's predriver copy to psdl's pa or pb; out = in AND en} -160 -360 0 0 0.3 0.3 {}
T {MN1, MN2: 4 u in series, MP1, MP2: 3.2 u: NAND2 whose
rise and fall match, so one-hot and one-cold pulses
keep their widths alike (about 13 fF on in)} -160 300 0 0 0.2 0.2 {}
T {MP3, MN3: 6 u / 3.8 u (rise = fall), sized as psdl's input
stage: drive the route to the shared psdl
(CW, estimated 20 fF) and psdl_sel's pass
gates with edges near 30 ps} 420 -320 0 0 0.2 0.2 {}
T {en = 0 holds out low} 420 300 0 0 0.2 0.2 {}
N -160 -260 560 -260 {lab=vdd}
N -160 260 560 260 {lab=vss}
N -160 0 -20 0 {lab=in}
N -20 -100 -20 0 {lab=in}
N -20 0 -20 100 {lab=in}
N 20 -260 20 -130 {lab=vdd}
N 20 -70 20 -40 {lab=nd}
N 20 -40 20 70 {lab=nd}
N 20 130 20 140 {lab=m1}
N 20 200 20 260 {lab=vss}
N 20 -40 140 -40 {lab=nd}
N 140 -70 140 -40 {lab=nd}
N 140 -260 140 -130 {lab=vdd}
N 140 -40 280 -40 {lab=nd}
N 280 -100 280 -40 {lab=nd}
N 280 -40 280 100 {lab=nd}
N 320 -260 320 -130 {lab=vdd}
N 320 -70 320 0 {lab=out}
N 320 0 320 70 {lab=out}
N 320 130 320 260 {lab=vss}
N 320 0 440 0 {lab=out}
N 440 0 560 0 {lab=out}
N 440 0 440 30 {lab=out}
N 440 90 440 260 {lab=vss}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -160 -200 0 0 {name=p2 lab=en}
C {devices/opin.sym} 560 0 0 0 {name=p3 lab=out}
C {devices/iopin.sym} -160 -260 2 0 {name=p4 lab=vdd}
C {devices/iopin.sym} -160 260 2 0 {name=p5 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MP1 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 120 -100 0 0 {name=MP2 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 100 0 0 {name=MN1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MN2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -100 0 0 {name=MP3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MN3 l=0.13u w=3.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 440 60 0 0 {name=CW m=1 value=20f}
C {devices/lab_pin.sym} 100 -100 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -20 170 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 140 -100 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 100 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 170 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 320 -100 2 0 {name=l7 lab=vdd}
C {devices/lab_pin.sym} 320 100 2 0 {name=l8 lab=vss}
C {devices/lab_wire.sym} 220 -40 0 0 {name=l9 lab=nd}
C {devices/lab_wire.sym} 20 135 0 0 {name=l10 lab=m1}
