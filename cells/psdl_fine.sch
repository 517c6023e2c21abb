v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psdl_fine: two fine stages (A inverts, B restores), each with its set latch; instanced 32 times in psdl} -160 -400 0 0 0.3 0.3 {}
T {stage A: leading edge (mid falling)
through RA; stage B: leading edge
(out rising) through RB} -160 -360 0 0 0.2 0.2 {}
T {RA, RB: rppd 1 u x 0.75 u, about 0.26 kohm: R x C of
about 11 fF gives the shrink, 2.0 to 2.5 ps a stage
at ss_hot; the rppd sheet (+-10 %) and its tempco
offset the MOS corner, so the shrink moves little} -160 320 0 0 0.2 0.2 {}
T {MPA, MPB: 2 u; MNA, MNB: 1.27 u, so that the
falling and rising paths match and stages A and B
shrink alike (2.0 / 2.1 ps at tt); about 32 ps a stage} 340 -360 0 0 0.2 0.2 {}
T {CWA, CWB: estimated wire
loads, 0.5 fF each} 420 160 0 0 0.2 0.2 {}
T {latch A: mid low sets sa (MSA 0.6 u, as strong as MSB);
clr clears it (MCA); MP2A, MN2A: weak keeper
(0.15 u x 0.6 u), so a short pulse sets it} 660 -400 0 0 0.2 0.2 {}
T {latch B: out high pulls sb low (MSB 0.3 u);
clrb clears it (MCB); MP2B, MN2B: weak keeper} 1340 -400 0 0 0.2 0.2 {}
N -160 -260 1840 -260 {lab=vdd}
N -160 260 1840 260 {lab=vss}
N -160 0 -20 0 {lab=in}
N -20 -100 -20 170 {lab=in}
N 20 -260 20 -130 {lab=vdd}
N 20 -70 20 0 {lab=mid}
N 20 0 20 50 {lab=mid}
N 20 110 20 140 {lab=ra}
N 20 200 20 260 {lab=vss}
N 20 0 120 0 {lab=mid}
N 120 0 280 0 {lab=mid}
N 120 0 120 30 {lab=mid}
N 120 90 120 260 {lab=vss}
N 280 -170 280 100 {lab=mid}
N 320 -260 320 -200 {lab=vdd}
N 320 -140 320 -110 {lab=rb}
N 320 -50 320 0 {lab=out}
N 320 0 320 70 {lab=out}
N 320 130 320 260 {lab=vss}
N 320 0 400 0 {lab=out}
N 400 0 560 0 {lab=out}
N 400 0 400 30 {lab=out}
N 400 90 400 260 {lab=vss}
N 720 -260 720 -180 {lab=vdd}
N 720 -120 720 0 {lab=sa}
N 720 0 720 120 {lab=sa}
N 720 180 720 260 {lab=vss}
N 720 0 840 0 {lab=sa}
N 840 -150 840 0 {lab=sa}
N 840 0 840 150 {lab=sa}
N 880 -260 880 -180 {lab=vdd}
N 880 -120 880 0 {lab=sab}
N 880 0 880 120 {lab=sab}
N 880 180 880 260 {lab=vss}
N 880 0 980 0 {lab=sab}
N 980 -150 980 0 {lab=sab}
N 980 0 980 150 {lab=sab}
N 980 0 1120 0 {lab=sab}
N 1020 -260 1020 -180 {lab=vdd}
N 1020 180 1020 260 {lab=vss}
N 1120 -150 1120 0 {lab=sab}
N 1120 0 1120 150 {lab=sab}
N 1160 -260 1160 -180 {lab=vdd}
N 1160 -120 1160 0 {lab=tha}
N 1160 0 1160 120 {lab=tha}
N 1160 180 1160 260 {lab=vss}
N 1160 0 1260 0 {lab=tha}
N 1420 -260 1420 -180 {lab=vdd}
N 1420 -120 1420 0 {lab=sb}
N 1420 0 1420 120 {lab=sb}
N 1420 180 1420 260 {lab=vss}
N 1420 0 1540 0 {lab=sb}
N 1540 -150 1540 0 {lab=sb}
N 1540 0 1540 150 {lab=sb}
N 1580 -260 1580 -180 {lab=vdd}
N 1580 -120 1580 0 {lab=thb}
N 1580 0 1580 120 {lab=thb}
N 1580 180 1580 260 {lab=vss}
N 1580 0 1680 0 {lab=thb}
N 1680 -150 1680 0 {lab=thb}
N 1680 0 1680 150 {lab=thb}
N 1680 0 1840 0 {lab=thb}
N 1720 -260 1720 -180 {lab=vdd}
N 1720 180 1720 260 {lab=vss}
C {devices/ipin.sym} -160 0 0 0 {name=p1 lab=in}
C {devices/ipin.sym} -160 -200 0 0 {name=p2 lab=clr}
C {devices/ipin.sym} -160 -160 0 0 {name=p3 lab=clrb}
C {devices/opin.sym} 560 0 0 0 {name=p4 lab=out}
C {devices/opin.sym} 1260 0 0 0 {name=p5 lab=tha}
C {devices/opin.sym} 1840 0 0 0 {name=p6 lab=thb}
C {devices/iopin.sym} -160 -260 2 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -160 260 2 0 {name=p8 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -100 0 0 {name=MPA l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 20 80 0 0 {name=RA w=1e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 170 0 0 {name=MNA l=0.13u w=1.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -170 0 0 {name=MPB l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/rppd.sym} 320 -80 0 0 {name=RB w=1e-6 l=0.75e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 100 0 0 {name=MNB l=0.13u w=1.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 120 60 0 0 {name=CWA m=1 value=0.5f}
C {devices/capa.sym} 400 60 0 0 {name=CWB m=1 value=0.5f}
C {devices/lab_pin.sym} 20 -100 2 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} 20 170 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 320 -170 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 320 100 2 0 {name=l4 lab=vss}
C {devices/lab_wire.sym} 200 0 0 0 {name=l5 lab=mid}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -150 0 0 {name=MSA l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 150 0 0 {name=MCA l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 -150 0 0 {name=l6 lab=mid}
C {devices/lab_pin.sym} 680 150 0 0 {name=l7 lab=clr}
C {devices/lab_pin.sym} 720 -150 2 0 {name=l8 lab=vdd}
C {devices/lab_pin.sym} 720 150 2 0 {name=l9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -150 0 0 {name=MP1A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 150 0 0 {name=MN1A l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 880 -150 2 0 {name=l10 lab=vdd}
C {devices/lab_pin.sym} 880 150 2 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 0 {name=MP2A l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 150 0 0 {name=MN2A l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1020 -150 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 1020 150 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 1020 -120 2 0 {name=l14 lab=sa}
C {devices/lab_pin.sym} 1020 120 2 0 {name=l15 lab=sa}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -150 0 0 {name=MP3A l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 150 0 0 {name=MN3A l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 -150 2 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 1160 150 2 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 -150 0 0 {name=MCB l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 150 0 0 {name=MSB l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l18 lab=clrb}
C {devices/lab_pin.sym} 1380 150 0 0 {name=l19 lab=out}
C {devices/lab_pin.sym} 1420 -150 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 1420 150 2 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1560 -150 0 0 {name=MP1B l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1560 150 0 0 {name=MN1B l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -150 2 0 {name=l22 lab=vdd}
C {devices/lab_pin.sym} 1580 150 2 0 {name=l23 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=MP2B l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 150 0 0 {name=MN2B l=0.6u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1720 -150 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 1720 150 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 1720 -120 2 0 {name=l26 lab=sb}
C {devices/lab_pin.sym} 1720 120 2 0 {name=l27 lab=sb}
C {devices/lab_wire.sym} 780 0 0 0 {name=l28 lab=sa}
C {devices/lab_wire.sym} 930 0 0 0 {name=l29 lab=sab}
C {devices/lab_wire.sym} 1480 0 0 0 {name=l30 lab=sb}
