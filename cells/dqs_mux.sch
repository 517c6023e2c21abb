v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {x[0:3]: trimmed phase buffers (cells/trimph.sch)
with the trims tied to code 0: mux4's code-0 load and delay} 90 120 0 0 0.2 0.2 {}
T {xq[0:3]: the DQS windows onto dqs_ser, one a phase (cells/dqs_mux_leg.sch);
d takes the inverted bit: vss,vdd,vss,vdd for DQS = 1,0,1,0} 520 -300 0 0 0.2 0.2 {}
T {ct_k and cb_k each load one NAND2 and one NOR2 input in
each of two legs, as in mux4: equal loads on the split pair (F5)} 520 -230 0 0 0.2 0.2 {}
T {C1: wire to the predriver,
until drawn} 530 240 0 0 0.2 0.2 {}
T {MNqk: en = 0 parks every phase (ct low, cb high),
so every window is off: this weak device
holds dqs_ser low} 940 290 0 0 0.2 0.2 {}
T {MPe, MNe: NOT en, static:
minimum size} 1340 -230 0 0 0.2 0.2 {}
T {dmy: the legs' second stacks, as mux4's outp
stacks: wpb_k and wn_k see mux4's load} 1730 -300 0 0 0.2 0.2 {}
T {MNpk: en = 0: holds dmy low} 1940 320 0 0 0.2 0.2 {}
T {C2: dummy post output load,
as mux4 outp} 2120 150 0 0 0.2 0.2 {}
N -600 -400 2250 -400 {lab=vdd}
N -600 500 2250 500 {lab=vss}
N -400 10 -80 10 {lab=s0,s1,s2,s3}
N -400 30 -80 30 {lab=en}
N -260 50 -80 50 {lab=vss}
N -260 70 -80 70 {lab=vss}
N -260 90 -80 90 {lab=vss}
N -260 110 -80 110 {lab=vss}
N -260 130 -80 130 {lab=vss}
N -260 150 -80 150 {lab=vss}
N -260 230 -80 230 {lab=vss}
N -260 50 -260 500 {lab=vss}
N -130 170 -80 170 {lab=ct[0:3]}
N -130 190 -80 190 {lab=cb[0:3]}
N -130 210 -80 210 {lab=vdd}
N 500 -400 500 -90 {lab=vdd}
N 500 90 500 500 {lab=vss}
N 580 0 960 0 {lab=dqs_ser}
N 680 0 680 220 {lab=dqs_ser}
N 680 280 680 500 {lab=vss}
N 880 0 880 220 {lab=dqs_ser}
N 880 280 880 500 {lab=vss}
N 872 250 880 250 {lab=vss}
N 872 250 872 500 {lab=vss}
N 920 250 1200 250 {lab=enb}
N 1200 40 1200 250 {lab=enb}
N 1200 40 1320 40 {lab=enb}
N 1320 -400 1320 -180 {lab=vdd}
N 1320 -150 1328 -150 {lab=vdd}
N 1328 -400 1328 -150 {lab=vdd}
N 1320 -120 1320 120 {lab=enb}
N 1320 180 1320 500 {lab=vss}
N 1320 150 1328 150 {lab=vss}
N 1328 150 1328 500 {lab=vss}
N 1320 40 1460 40 {lab=enb}
N 1460 40 1460 360 {lab=enb}
N 1460 360 1840 360 {lab=enb}
N 1840 250 1840 360 {lab=enb}
N 1840 250 1880 250 {lab=enb}
N 1840 0 2100 0 {lab=dmy}
N 1920 0 1920 220 {lab=dmy}
N 580 40 620 40 {lab=dmy}
N 1920 280 1920 500 {lab=vss}
N 1920 250 1928 250 {lab=vss}
N 1928 250 1928 500 {lab=vss}
N 2100 0 2100 220 {lab=dmy}
N 2100 280 2100 500 {lab=vss}
C {devices/ipin.sym} -400 10 0 0 {name=p1 lab=s0,s1,s2,s3}
C {devices/ipin.sym} -400 30 0 0 {name=p5 lab=en}
C {devices/opin.sym} 960 0 0 0 {name=p6 lab=dqs_ser}
C {devices/iopin.sym} -600 -400 0 1 {name=p7 lab=vdd}
C {devices/iopin.sym} -600 500 0 1 {name=p8 lab=vss}
C {trimph.sym} 0 0 0 0 {name=x[0:3]}
C {devices/lab_pin.sym} -130 170 0 0 {name=l1 lab=ct[0:3]}
C {devices/lab_pin.sym} -130 190 0 0 {name=l2 lab=cb[0:3]}
C {devices/lab_pin.sym} -130 210 0 0 {name=l3 lab=vdd}
C {dqs_mux_leg.sym} 500 0 0 0 {name=xq[0:3]}
C {devices/lab_pin.sym} 420 -40 0 0 {name=l4 lab=vss,vdd,vss,vdd}
C {devices/lab_pin.sym} 420 -20 0 0 {name=l5 lab=ct[0:3]}
C {devices/lab_pin.sym} 420 0 0 0 {name=l6 lab=cb[0:3]}
C {devices/lab_pin.sym} 420 20 0 0 {name=l7 lab=ct[1:3],ct[0]}
C {devices/lab_pin.sym} 420 40 0 0 {name=l8 lab=cb[1:3],cb[0]}
C {devices/capa.sym} 680 250 0 0 {name=C1 m=1 value=20f}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 250 0 1 {name=MNqk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_wire.sym} 1160 250 0 0 {name=l17 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -150 0 0 {name=MPe l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 150 0 0 {name=MNe l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1280 -150 0 0 {name=l9 lab=en}
C {devices/lab_pin.sym} 1280 150 0 0 {name=l10 lab=en}
C {devices/lab_pin.sym} 1840 0 0 0 {name=l18 lab=dmy}
C {devices/lab_pin.sym} 620 40 2 0 {name=l19 lab=dmy}
C {sg13g2_pr/sg13_lv_nmos.sym} 1900 250 0 0 {name=MNpk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 2100 250 0 0 {name=C2 m=1 value=20f}
