v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psdl_sel: y = s ? b : a, NAND2-NAND2; the sel and pol stages and the coarse tap tree of psdl} -160 -420 0 0 0.3 0.3 {}
T {a and b drive gates only, each on the grounded device of its
stack (MNA2, MNB2) with the select above it, so a coarse tap
node's load does not move with the tap code; a and b take
mirror paths, so every tap passes the same five levels} -160 -400 0 0 0.2 0.2 {}
T {MNA1, MNA2, MNB1, MNB2: 1.25 u in series, MPA1, MPA2,
MPB1, MPB2: 1 u: rise and fall match within 1 ps at tt} -160 340 0 0 0.2 0.2 {}
T {MNY1..MNY4: two 1.25 u stacks in parallel, na on top in
one and nb on top in the other, so a and b see the same
pull-down; MPY1, MPY2: 2 u; drive the next level's route
(2 to 6 fF) with edges fast enough for 60 ps pulses} 560 340 0 0 0.2 0.2 {}
N -160 -300 900 -300 {lab=vdd}
N -160 300 900 300 {lab=vss}
N -160 -90 -20 -90 {lab=a}
N -20 -200 -20 -90 {lab=a}
N 20 -300 20 -230 {lab=vdd}
N 120 -300 120 -230 {lab=vdd}
N 20 -170 20 -120 {lab=na}
N 120 -170 120 -120 {lab=na}
N 20 -120 120 -120 {lab=na}
N 20 -120 20 -10 {lab=na}
N 20 50 20 100 {lab=ma}
N 20 160 20 300 {lab=vss}
N 120 -120 200 -120 {lab=na}
N 280 -200 280 -90 {lab=b}
N 320 -300 320 -230 {lab=vdd}
N 420 -300 420 -230 {lab=vdd}
N 320 -170 320 -120 {lab=nb}
N 420 -170 420 -120 {lab=nb}
N 320 -120 420 -120 {lab=nb}
N 320 -120 320 -10 {lab=nb}
N 320 50 320 100 {lab=mb}
N 320 160 320 300 {lab=vss}
N 420 -120 500 -120 {lab=nb}
N 580 -200 580 -90 {lab=na}
N 560 -90 580 -90 {lab=na}
N 580 -90 580 20 {lab=na}
N 620 -300 620 -230 {lab=vdd}
N 720 -300 720 -230 {lab=vdd}
N 620 -170 620 -120 {lab=y}
N 720 -170 720 -120 {lab=y}
N 620 -120 720 -120 {lab=y}
N 620 -120 620 -10 {lab=y}
N 620 50 620 100 {lab=my}
N 620 160 620 300 {lab=vss}
N 720 -120 900 -120 {lab=y}
N 720 -120 720 -10 {lab=y}
N 720 50 720 100 {lab=my2}
N 720 160 720 300 {lab=vss}
C {devices/ipin.sym} -160 -90 0 0 {name=p1 lab=a}
C {devices/ipin.sym} -160 -40 0 0 {name=p2 lab=b}
C {devices/ipin.sym} -160 0 0 0 {name=p3 lab=s}
C {devices/ipin.sym} -160 40 0 0 {name=p4 lab=sb}
C {devices/opin.sym} 900 -120 0 0 {name=p5 lab=y}
C {devices/iopin.sym} -160 -300 2 0 {name=p6 lab=vdd}
C {devices/iopin.sym} -160 300 2 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -200 0 0 {name=MPA1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -200 0 0 {name=MPA2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 20 0 0 {name=MNA1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 130 0 0 {name=MNA2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 80 -200 0 0 {name=l1 lab=sb}
C {devices/lab_pin.sym} -20 130 0 0 {name=l2 lab=a}
C {devices/lab_pin.sym} 20 -200 2 0 {name=l3 lab=vdd}
C {devices/lab_pin.sym} 120 -200 2 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 20 20 2 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} 20 130 2 0 {name=l6 lab=vss}
C {devices/lab_wire.sym} 170 -120 0 0 {name=l7 lab=na}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -200 0 0 {name=MPB1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -200 0 0 {name=MPB2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 20 0 0 {name=MNB1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 130 0 0 {name=MNB2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 240 -90 0 0 {name=l8 lab=b}
N 240 -90 280 -90 {lab=b}
C {devices/lab_pin.sym} 380 -200 0 0 {name=l9 lab=s}
C {devices/lab_pin.sym} 280 130 0 0 {name=l10 lab=b}
C {devices/lab_pin.sym} 320 -200 2 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 420 -200 2 0 {name=l12 lab=vdd}
C {devices/lab_pin.sym} 320 20 2 0 {name=l13 lab=vss}
C {devices/lab_pin.sym} 320 130 2 0 {name=l14 lab=vss}
C {devices/lab_pin.sym} 500 -120 2 0 {name=l15 lab=nb}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -200 0 0 {name=MPY1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 700 -200 0 0 {name=MPY2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 20 0 0 {name=MNY1 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 130 0 0 {name=MNY2 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 560 -90 0 0 {name=l16 lab=na}
C {devices/lab_pin.sym} 680 -200 0 0 {name=l17 lab=nb}
C {devices/lab_pin.sym} 580 130 0 0 {name=l18 lab=nb}
C {devices/lab_pin.sym} 620 -200 2 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 720 -200 2 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 620 20 2 0 {name=l21 lab=vss}
C {devices/lab_pin.sym} 620 130 2 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 20 0 0 {name=MNY3 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 130 0 0 {name=MNY4 l=0.13u w=1.25u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 680 20 0 0 {name=l23 lab=nb}
C {devices/lab_pin.sym} 680 130 0 0 {name=l24 lab=na}
C {devices/lab_pin.sym} 720 20 2 0 {name=l25 lab=vss}
C {devices/lab_pin.sym} 720 130 2 0 {name=l26 lab=vss}
C {devices/lab_pin.sym} -20 20 0 0 {name=l27 lab=sb}
C {devices/lab_pin.sym} 280 20 0 0 {name=l28 lab=s}
