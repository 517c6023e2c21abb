v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {capture R on the ld rise} -820 -200 0 0 0.3 0.3 {}
T {hold H on the ld fall} 60 -200 0 0 0.3 0.3 {}
T {select} 600 -200 0 0 0.3 0.3 {}
T {retime: bit k on c(k+2 mod 4), post bit
p(k) = q(k-1 mod 4) on the same clock} 960 -200 0 0 0.3 0.3 {}
N -1100 -250 1450 -250 {lab=vdd}
N -1100 1200 1450 1200 {lab=vss}
N -840 10 -780 10 {lab=d7,d6,d5,d4,d3,d2,d1,d0}
N -840 30 -780 30 {lab=ld}
N -840 50 -780 50 {lab=rst_n}
N -620 10 -560 10 {lab=r7,r6,r5,r4,r3,r2,r1,r0}
N -330 -40 -290 -40 {lab=ld}
N -290 -120 -290 40 {lab=ld}
N -250 -250 -250 -150 {lab=vdd}
N -250 -120 -250 -150 {lab=vdd}
N -250 -90 -250 10 {lab=ldb}
N -250 40 -250 70 {lab=vss}
N -250 70 -250 1200 {lab=vss}
N -250 -40 -150 -40 {lab=ldb}
N -150 -40 -100 -40 {lab=ldb}
N -150 -40 -150 -10 {lab=ldb}
N -150 50 -150 1200 {lab=vss}
N 60 10 120 10 {lab=r7,r6,r5,r4}
N 60 30 120 30 {lab=ldb}
N 60 50 120 50 {lab=rst_n}
N 280 10 340 10 {lab=h3,h2,h1,h0}
N 60 310 120 310 {lab=ld}
N 60 330 120 330 {lab=c2}
N 60 350 120 350 {lab=rst_n}
N 280 310 330 310 {lab=lr}
N 330 310 520 310 {lab=lr}
N 330 310 330 340 {lab=lr}
N 330 400 330 1200 {lab=vss}
N 560 90 560 470 {lab=ld}
N 560 120 620 120 {lab=ld}
N 560 330 620 330 {lab=ld}
N 560 470 620 470 {lab=ld}
N 520 310 520 1030 {lab=lr}
N 520 680 620 680 {lab=lr}
N 520 890 620 890 {lab=lr}
N 520 1030 620 1030 {lab=lr}
N 780 80 900 80 {lab=m0}
N 900 10 900 150 {lab=m0}
N 900 10 1020 10 {lab=m0}
N 900 150 1020 150 {lab=m0}
N 780 290 1020 290 {lab=m1}
N 780 430 1020 430 {lab=mp}
N 780 640 900 640 {lab=m2}
N 900 570 900 710 {lab=m2}
N 900 570 1020 570 {lab=m2}
N 900 710 1020 710 {lab=m2}
N 780 850 1020 850 {lab=m3}
N 780 990 1020 990 {lab=mq}
N 1180 10 1260 10 {lab=q0}
N 1180 150 1260 150 {lab=p1}
N 1180 290 1260 290 {lab=q1}
N 1180 430 1260 430 {lab=p0}
N 1180 570 1260 570 {lab=q2}
N 1180 710 1260 710 {lab=p3}
N 1180 850 1260 850 {lab=q3}
N 1180 990 1260 990 {lab=p2}
C {devices/ipin.sym} -1100 -180 0 0 {name=p1 lab=d7}
C {devices/ipin.sym} -1100 -150 0 0 {name=p2 lab=d6}
C {devices/ipin.sym} -1100 -120 0 0 {name=p3 lab=d5}
C {devices/ipin.sym} -1100 -90 0 0 {name=p4 lab=d4}
C {devices/ipin.sym} -1100 -60 0 0 {name=p5 lab=d3}
C {devices/ipin.sym} -1100 -30 0 0 {name=p6 lab=d2}
C {devices/ipin.sym} -1100 0 0 0 {name=p7 lab=d1}
C {devices/ipin.sym} -1100 30 0 0 {name=p8 lab=d0}
C {devices/ipin.sym} -1100 90 0 0 {name=p9 lab=ld}
C {devices/ipin.sym} -1100 150 0 0 {name=p10 lab=c0}
C {devices/ipin.sym} -1100 180 0 0 {name=p11 lab=c1}
C {devices/ipin.sym} -1100 210 0 0 {name=p12 lab=c2}
C {devices/ipin.sym} -1100 240 0 0 {name=p13 lab=c3}
C {devices/ipin.sym} -1100 300 0 0 {name=p14 lab=rst_n}
C {devices/opin.sym} 1260 850 0 0 {name=p15 lab=q3}
C {devices/opin.sym} 1260 570 0 0 {name=p16 lab=q2}
C {devices/opin.sym} 1260 290 0 0 {name=p17 lab=q1}
C {devices/opin.sym} 1260 10 0 0 {name=p18 lab=q0}
C {devices/opin.sym} 1260 710 0 0 {name=p19 lab=p3}
C {devices/opin.sym} 1260 990 0 0 {name=p20 lab=p2}
C {devices/opin.sym} 1260 150 0 0 {name=p21 lab=p1}
C {devices/opin.sym} 1260 430 0 0 {name=p22 lab=p0}
C {devices/iopin.sym} -1100 -250 2 0 {name=p23 lab=vdd}
C {devices/iopin.sym} -1100 1200 2 0 {name=p24 lab=vss}
C {dffr.sym} -700 0 0 0 {name=xr[7:0]}
C {devices/lab_pin.sym} -840 10 0 0 {name=l1 lab=d7,d6,d5,d4,d3,d2,d1,d0}
C {devices/lab_pin.sym} -840 30 0 0 {name=l2 lab=ld}
C {devices/lab_pin.sym} -840 50 0 0 {name=l3 lab=rst_n}
C {devices/lab_pin.sym} -560 10 2 0 {name=l4 lab=r7,r6,r5,r4,r3,r2,r1,r0}
C {devices/lab_pin.sym} -620 30 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -620 50 2 0 {name=l6 lab=vss}
T {xr: capture register R,
element k takes d_k} -760 110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -270 -120 0 0 {name=MPldb l=0.13u w=1.0u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -270 40 0 0 {name=MNldb l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -330 -40 0 0 {name=l7 lab=ld}
C {devices/capa.sym} -150 20 0 0 {name=Cldb m=1 value=10f}
C {devices/lab_pin.sym} -100 -40 2 0 {name=l8 lab=ldb}
T {ldb: H clock, 4 flop
clocks plus 10 fF
of wire; P/N 2} -230 100 0 0 0.2 0.2 {}
T {Cldb: wire
estimate} -130 60 0 0 0.2 0.2 {}
C {dffr.sym} 200 0 0 0 {name=xh[3:0]}
C {devices/lab_pin.sym} 60 10 0 0 {name=l9 lab=r7,r6,r5,r4}
C {devices/lab_pin.sym} 60 30 0 0 {name=l10 lab=ldb}
C {devices/lab_pin.sym} 60 50 0 0 {name=l11 lab=rst_n}
C {devices/lab_pin.sym} 340 10 2 0 {name=l12 lab=h3,h2,h1,h0}
C {devices/lab_pin.sym} 280 30 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 280 50 2 0 {name=l14 lab=vss}
T {xh: holding register H,
d7..d4 from the ld fall
to the next} 140 110 0 0 0.2 0.2 {}
C {dffr.sym} 200 300 0 0 {name=xlr}
C {devices/lab_pin.sym} 60 310 0 0 {name=l15 lab=ld}
C {devices/lab_pin.sym} 60 330 0 0 {name=l16 lab=c2}
C {devices/lab_pin.sym} 60 350 0 0 {name=l17 lab=rst_n}
C {devices/lab_pin.sym} 280 330 2 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 280 350 2 0 {name=l19 lab=vss}
C {devices/capa.sym} 330 370 0 0 {name=Clr m=1 value=5f}
C {devices/lab_wire.sym} 450 310 0 0 {name=l20 lab=lr}
T {xlr: lr = ld retimed on c2,
high 1..3 ns after the ld
rise: 1 ns to every q2,
q3 edge. Clr: wire estimate} 140 430 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 560 90 0 0 {name=l21 lab=ld}
C {mux2.sym} 700 70 0 0 {name=xm0}
C {devices/lab_pin.sym} 620 80 0 0 {name=l22 lab=r0}
C {devices/lab_pin.sym} 620 100 0 0 {name=l23 lab=h0}
C {devices/lab_pin.sym} 780 100 2 0 {name=l24 lab=vdd}
C {devices/lab_pin.sym} 780 120 2 0 {name=l25 lab=vss}
C {mux2.sym} 700 280 0 0 {name=xm1}
C {devices/lab_pin.sym} 620 290 0 0 {name=l26 lab=r1}
C {devices/lab_pin.sym} 620 310 0 0 {name=l27 lab=h1}
C {devices/lab_pin.sym} 780 310 2 0 {name=l28 lab=vdd}
C {devices/lab_pin.sym} 780 330 2 0 {name=l29 lab=vss}
C {mux2.sym} 700 420 0 0 {name=xmp}
C {devices/lab_pin.sym} 620 430 0 0 {name=l30 lab=h3}
C {devices/lab_pin.sym} 620 450 0 0 {name=l31 lab=r3}
C {devices/lab_pin.sym} 780 450 2 0 {name=l32 lab=vdd}
C {devices/lab_pin.sym} 780 470 2 0 {name=l33 lab=vss}
C {mux2.sym} 700 630 0 0 {name=xm2}
C {devices/lab_pin.sym} 620 640 0 0 {name=l34 lab=r2}
C {devices/lab_pin.sym} 620 660 0 0 {name=l35 lab=h2}
C {devices/lab_pin.sym} 780 660 2 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 780 680 2 0 {name=l37 lab=vss}
C {mux2.sym} 700 840 0 0 {name=xm3}
C {devices/lab_pin.sym} 620 850 0 0 {name=l38 lab=r3}
C {devices/lab_pin.sym} 620 870 0 0 {name=l39 lab=h3}
C {devices/lab_pin.sym} 780 870 2 0 {name=l40 lab=vdd}
C {devices/lab_pin.sym} 780 890 2 0 {name=l41 lab=vss}
C {mux2.sym} 700 980 0 0 {name=xmq}
C {devices/lab_pin.sym} 620 990 0 0 {name=l42 lab=r1}
C {devices/lab_pin.sym} 620 1010 0 0 {name=l43 lab=h1}
C {devices/lab_pin.sym} 780 1010 2 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 780 1030 2 0 {name=l45 lab=vss}
T {y = s ? a : b
ld high (first half
of a word): R, else H;
lr for bits 2, 3 and
the post bit of 2} 560 1060 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 840 80 0 0 {name=l46 lab=m0}
C {devices/lab_wire.sym} 840 290 0 0 {name=l47 lab=m1}
C {devices/lab_wire.sym} 840 430 0 0 {name=l48 lab=mp}
C {devices/lab_wire.sym} 840 640 0 0 {name=l49 lab=m2}
C {devices/lab_wire.sym} 840 850 0 0 {name=l50 lab=m3}
C {devices/lab_wire.sym} 840 990 0 0 {name=l51 lab=mq}
C {dffr.sym} 1100 0 0 0 {name=xq0}
C {devices/lab_pin.sym} 1020 30 0 0 {name=l52 lab=c2}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l53 lab=rst_n}
C {devices/lab_pin.sym} 1180 30 2 0 {name=l54 lab=vdd}
C {devices/lab_pin.sym} 1180 50 2 0 {name=l55 lab=vss}
C {dffr.sym} 1100 140 0 0 {name=xp1}
C {devices/lab_pin.sym} 1020 170 0 0 {name=l56 lab=c3}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l57 lab=rst_n}
C {devices/lab_pin.sym} 1180 170 2 0 {name=l58 lab=vdd}
C {devices/lab_pin.sym} 1180 190 2 0 {name=l59 lab=vss}
C {dffr.sym} 1100 280 0 0 {name=xq1}
C {devices/lab_pin.sym} 1020 310 0 0 {name=l60 lab=c3}
C {devices/lab_pin.sym} 1020 330 0 0 {name=l61 lab=rst_n}
C {devices/lab_pin.sym} 1180 310 2 0 {name=l62 lab=vdd}
C {devices/lab_pin.sym} 1180 330 2 0 {name=l63 lab=vss}
C {dffr.sym} 1100 420 0 0 {name=xp0}
C {devices/lab_pin.sym} 1020 450 0 0 {name=l64 lab=c2}
C {devices/lab_pin.sym} 1020 470 0 0 {name=l65 lab=rst_n}
C {devices/lab_pin.sym} 1180 450 2 0 {name=l66 lab=vdd}
C {devices/lab_pin.sym} 1180 470 2 0 {name=l67 lab=vss}
C {dffr.sym} 1100 560 0 0 {name=xq2}
C {devices/lab_pin.sym} 1020 590 0 0 {name=l68 lab=c0}
C {devices/lab_pin.sym} 1020 610 0 0 {name=l69 lab=rst_n}
C {devices/lab_pin.sym} 1180 590 2 0 {name=l70 lab=vdd}
C {devices/lab_pin.sym} 1180 610 2 0 {name=l71 lab=vss}
C {dffr.sym} 1100 700 0 0 {name=xp3}
C {devices/lab_pin.sym} 1020 730 0 0 {name=l72 lab=c1}
C {devices/lab_pin.sym} 1020 750 0 0 {name=l73 lab=rst_n}
C {devices/lab_pin.sym} 1180 730 2 0 {name=l74 lab=vdd}
C {devices/lab_pin.sym} 1180 750 2 0 {name=l75 lab=vss}
C {dffr.sym} 1100 840 0 0 {name=xq3}
C {devices/lab_pin.sym} 1020 870 0 0 {name=l76 lab=c1}
C {devices/lab_pin.sym} 1020 890 0 0 {name=l77 lab=rst_n}
C {devices/lab_pin.sym} 1180 870 2 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 1180 890 2 0 {name=l79 lab=vss}
C {dffr.sym} 1100 980 0 0 {name=xp2}
C {devices/lab_pin.sym} 1020 1010 0 0 {name=l80 lab=c0}
C {devices/lab_pin.sym} 1020 1030 0 0 {name=l81 lab=rst_n}
C {devices/lab_pin.sym} 1180 1010 2 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} 1180 1030 2 0 {name=l83 lab=vss}
