v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psdl_crs: one coarse tap, four inverters; each delays the pulse's leading edge through its rppd} -160 -360 0 0 0.3 0.3 {}
T {RA..RD: rppd 0.5 u x 2.4 u, about 1.4 kohm,
in series with the device that drives the
leading edge only; four R x C of about 10 fF
give at least 32 ps a tap at ff_cold, and no
node's time constant exceeds 15 ps, so the
tap's output carries pulses down to 60 ps} -160 320 0 0 0.2 0.2 {}
T {MP*: 2 u, MN*: 1 u: the trailing
edge's fast path} 1120 -240 0 0 0.2 0.2 {}
T {CWA..CWD: estimated wire
loads, 0.5 fF each} 1120 160 0 0 0.2 0.2 {}
N -160 -260 1100 -260 {lab=vdd}
N -160 260 1100 260 {lab=vss}
N -160 0 -20 0 {lab=in}
N -20 -100 -20 170 {lab=in}
N 20 -260 20 -130 {lab=vdd}
N 20 -70 20 0 {lab=mid}
N 20 0 20 50 {lab=mid}
N 20 110 20 140 {lab=ra}
N 20 200 20 260 {lab=vss}
N 20 -100 60 -100 {lab=vdd}
N 20 170 60 170 {lab=vss}
N 20 0 120 0 {lab=mid}
N 120 0 280 0 {lab=mid}
N 120 0 120 30 {lab=mid}
N 120 90 120 260 {lab=vss}
N 280 -170 280 100 {lab=mid}
N 320 -260 320 -200 {lab=vdd}
N 320 -140 320 -110 {lab=rb}
N 320 -50 320 0 {lab=m2}
N 320 0 320 70 {lab=m2}
N 320 130 320 260 {lab=vss}
N 320 -170 360 -170 {lab=vdd}
N 320 100 360 100 {lab=vss}
N 320 0 400 0 {lab=m2}
N 400 0 400 30 {lab=m2}
N 400 0 620 0 {lab=m2}
N 400 90 400 260 {lab=vss}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {devices/iopin.sym} -160 -260 2 0 {name=p3 lab=vdd}
C {devices/iopin.sym} -160 260 2 0 {name=p4 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 80 0 0 {name=RA w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MNA l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -170 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -80 0 0 {name=RB w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNB l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 120 60 0 0 {name=CWA m=1 value=0.5f}
C {devices/capa.sym} 400 60 0 0 {name=CWB m=1 value=0.5f}
C {devices/lab_pin.sym} 60 -100 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 60 170 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 360 -170 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 360 100 2 0 {name=l4 lab=vss}
C {devices/lab_wire.sym} 200 0 0 0 {name=l5 lab=mid}
N 620 -100 620 170 {lab=m2}
N 660 -260 660 -130 {lab=vdd}
N 660 -70 660 0 {lab=m3}
N 660 0 660 50 {lab=m3}
N 660 110 660 140 {lab=rc}
N 660 200 660 260 {lab=vss}
N 660 -100 700 -100 {lab=vdd}
N 660 170 700 170 {lab=vss}
N 660 0 760 0 {lab=m3}
N 760 0 920 0 {lab=m3}
N 760 0 760 30 {lab=m3}
N 760 90 760 260 {lab=vss}
N 920 -170 920 100 {lab=m3}
N 960 -260 960 -200 {lab=vdd}
N 960 -140 960 -110 {lab=rd}
N 960 -50 960 0 {lab=out}
N 960 0 960 70 {lab=out}
N 960 130 960 260 {lab=vss}
N 960 -170 1000 -170 {lab=vdd}
N 960 100 1000 100 {lab=vss}
N 960 0 1040 0 {lab=out}
N 1040 0 1100 0 {lab=out}
N 1040 0 1040 30 {lab=out}
N 1040 90 1040 260 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 640 -100 0 0 {name=MPC l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 660 80 0 0 {name=RC w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 170 0 0 {name=MNC l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -170 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 960 -80 0 0 {name=RD w=0.5e-6 l=2.4e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 100 0 0 {name=MND l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 760 60 0 0 {name=CWC m=1 value=0.5f}
C {devices/capa.sym} 1040 60 0 0 {name=CWD m=1 value=0.5f}
C {devices/lab_pin.sym} 700 -100 2 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 700 170 2 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 1000 -170 2 0 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 1000 100 2 0 {name=l24 lab=vss}
C {devices/lab_wire.sym} 840 0 0 0 {name=l25 lab=m3}
C {devices/opin.sym} 1100 0 0 0 {name=p2 lab=out}
C {devices/lab_wire.sym} 520 0 0 0 {name=l50 lab=m2}
