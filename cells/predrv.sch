v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {stage 1: NAND2 (din, en)} -200 -560 0 0 0.3 0.3 {}
T {stage 2: inverter with DCD header and footer} 330 -560 0 0 0.3 0.3 {}
T {MPB: base header, 14 um: with MP3 it sets the rise side's sensitivity, about 0.34 ps a unit at tt. MPS0..MPS4: 1, 2, 4, 8, 16
unit fingers (0.3 / 0.3 um), on when dcd[k] = 0. The 31 units switch about 0.3 of the base (W/L), so a step's 1/G
curvature stays small: steps within 10 % at ss_hot. Units of 0.09 um2 for matching.} 330 -500 0 0 0.2 0.2 {}
T {MNB: base footer, 4.2 um: sets the fall side's sensitivity to match the rise side's. MNS0..MNS4: 1, 2, 4, 8, 16 unit
fingers (0.3 / 1.3 um), on when dcd[k] = 1: about 0.2 of the base (W/L), the long unit to keep it so. Units of
0.39 um2 for matching.} 330 410 0 0 0.2 0.2 {}
T {stages 3 and 4: taper to 700 fF} 1280 -560 0 0 0.3 0.3 {}
T {A higher code strengthens the pull-down and weakens the pull-up of n2: dout falls earlier and rises later, about 0.7 ps a code at tt
(0.56 at ff_cold, 0.88 at ss_hot): span >= 16 ps at ff_cold with every step <= 1 ps at ss_hot, a 1's width against a 0's <= 2 ps a code.
Code 16 is the reset code, mid-span. Each bit is one device of 2^k identical unit fingers (ng), so the weights are exact without
separate instances. The switches are static, so the trim loads no signal node. en = 0 holds n1 high and dout low.} -200 480 0 0 0.2 0.2 {}
N -300 -380 1850 -380 {lab=vdd}
N -300 380 1850 380 {lab=vss}
N -150 0 -20 0 {lab=din}
N -20 -120 -20 120 {lab=din}
N 20 -380 20 -150 {lab=vdd}
N 20 -120 20 -150 {lab=vdd}
N 190 -380 190 -150 {lab=vdd}
N 190 -120 190 -150 {lab=vdd}
N 20 -90 20 90 {lab=n1}
N 190 -90 190 -60 {lab=n1}
N 190 -60 20 -60 {lab=n1}
N 20 150 20 190 {lab=m1}
N 20 120 80 120 {lab=vss}
N 20 220 20 250 {lab=vss}
N 20 250 20 380 {lab=vss}
N 20 0 200 0 {lab=n1}
N 200 0 330 0 {lab=n1}
N 330 -120 330 120 {lab=n1}
N 370 -150 370 -200 {lab=vp}
N 370 -120 430 -120 {lab=vdd}
N 370 -90 370 90 {lab=n2}
N 370 150 370 200 {lab=vn}
N 370 120 430 120 {lab=vss}
N 370 -200 1120 -200 {lab=vp}
N 370 -250 370 -200 {lab=vp}
N 370 -380 370 -310 {lab=vdd}
N 370 -280 370 -310 {lab=vdd}
N 370 200 1120 200 {lab=vn}
N 370 250 370 200 {lab=vn}
N 520 -380 520 -310 {lab=vdd}
N 520 -280 520 -310 {lab=vdd}
N 520 -250 520 -200 {lab=vp}
N 520 380 520 310 {lab=vss}
N 520 280 520 310 {lab=vss}
N 520 250 520 200 {lab=vn}
N 670 -380 670 -310 {lab=vdd}
N 670 -280 670 -310 {lab=vdd}
N 670 -250 670 -200 {lab=vp}
N 670 380 670 310 {lab=vss}
N 670 280 670 310 {lab=vss}
N 670 250 670 200 {lab=vn}
N 820 -380 820 -310 {lab=vdd}
N 820 -280 820 -310 {lab=vdd}
N 820 -250 820 -200 {lab=vp}
N 820 380 820 310 {lab=vss}
N 820 280 820 310 {lab=vss}
N 820 250 820 200 {lab=vn}
N 970 -380 970 -310 {lab=vdd}
N 970 -280 970 -310 {lab=vdd}
N 970 -250 970 -200 {lab=vp}
N 970 380 970 310 {lab=vss}
N 970 280 970 310 {lab=vss}
N 970 250 970 200 {lab=vn}
N 1120 -380 1120 -310 {lab=vdd}
N 1120 -280 1120 -310 {lab=vdd}
N 1120 -250 1120 -200 {lab=vp}
N 1120 380 1120 310 {lab=vss}
N 1120 280 1120 310 {lab=vss}
N 1120 250 1120 200 {lab=vn}
N 370 380 370 310 {lab=vss}
N 370 280 370 310 {lab=vss}
N 370 0 700 0 {lab=n2}
N 700 0 1280 0 {lab=n2}
N 1280 -120 1280 120 {lab=n2}
N 1320 -380 1320 -150 {lab=vdd}
N 1320 -120 1320 -150 {lab=vdd}
N 1320 -90 1320 90 {lab=n3}
N 1320 150 1320 380 {lab=vss}
N 1320 120 1320 150 {lab=vss}
N 1320 0 1450 0 {lab=n3}
N 1450 0 1580 0 {lab=n3}
N 1450 0 1450 50 {lab=n3}
N 1450 110 1450 380 {lab=vss}
N 1580 -120 1580 120 {lab=n3}
N 1620 -380 1620 -150 {lab=vdd}
N 1620 -120 1620 -150 {lab=vdd}
N 1620 -90 1620 90 {lab=dout}
N 1620 150 1620 380 {lab=vss}
N 1620 120 1620 150 {lab=vss}
N 1620 0 1750 0 {lab=dout}
C {devices/ipin.sym} -150 0 0 0 {name=p1 lab=din}
C {devices/ipin.sym} 150 -410 0 0 {name=p10 lab=dcd4}
C {devices/ipin.sym} 150 -440 0 0 {name=p2 lab=dcd3}
C {devices/ipin.sym} 150 -470 0 0 {name=p3 lab=dcd2}
C {devices/ipin.sym} 150 -500 0 0 {name=p4 lab=dcd1}
C {devices/ipin.sym} 150 -530 0 0 {name=p5 lab=dcd0}
C {devices/ipin.sym} -300 -440 0 0 {name=p6 lab=en}
C {devices/opin.sym} 1750 0 0 0 {name=p7 lab=dout}
C {devices/iopin.sym} -300 -380 2 0 {name=p8 lab=vdd}
C {devices/iopin.sym} -300 380 2 0 {name=p9 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -120 0 0 {name=MP1 l=0.13u w=4.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 170 -120 0 0 {name=MP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 120 0 0 {name=MN1 l=0.13u w=2.35u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 220 0 0 {name=MN2 l=0.13u w=10u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 150 -120 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} -20 220 0 0 {name=l2 lab=en}
C {devices/lab_pin.sym} 80 120 2 0 {name=l3 lab=vss}
C {devices/lab_wire.sym} 20 170 0 0 {name=l4 lab=m1}
C {devices/lab_wire.sym} 200 0 0 0 {name=l5 lab=n1}
T {MN1, MP1: din sees 13 to
14 fF (limit 15 fF).
The falling din edge
(MP1) sets the dout fall.
MN2: en at the bottom,
static; 4 x MN1 so the
stack costs little delay.
MP2: en = 0 holds n1 high;
static, minimum} -290 40 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -120 0 0 {name=MP3 l=0.13u w=12u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 120 0 0 {name=MN3 l=0.13u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 430 -120 2 0 {name=l6 lab=vdd}
C {devices/lab_pin.sym} 430 120 2 0 {name=l7 lab=vss}
C {devices/lab_wire.sym} 700 0 0 0 {name=l8 lab=n2}
C {devices/lab_wire.sym} 700 -200 0 0 {name=l9 lab=vp}
C {devices/lab_wire.sym} 700 200 0 0 {name=l10 lab=vn}
T {MN3: fan-out 2.7 from n1;
MP3, MN3 take their sources
on the trimmed header vp
and footer vn} 480 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -280 0 0 {name=MPB l=0.13u w=14u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 330 -280 0 0 {name=l11 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 280 0 0 {name=MNB l=0.13u w=4.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 0 {name=MPS0 l=0.3u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -280 0 0 {name=lp0 lab=dcd0}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 280 0 0 {name=MNS0 l=1.3u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 480 280 0 0 {name=ln0 lab=dcd0}
C {sg13g2_pr/sg13_lv_pmos.sym} 650 -280 0 0 {name=MPS1 l=0.3u w=0.6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 630 -280 0 0 {name=lp1 lab=dcd1}
C {sg13g2_pr/sg13_lv_nmos.sym} 650 280 0 0 {name=MNS1 l=1.3u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 280 0 0 {name=ln1 lab=dcd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -280 0 0 {name=MPS2 l=0.3u w=1.2u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 -280 0 0 {name=lp2 lab=dcd2}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 280 0 0 {name=MNS2 l=1.3u w=1.2u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 780 280 0 0 {name=ln2 lab=dcd2}
C {sg13g2_pr/sg13_lv_pmos.sym} 950 -280 0 0 {name=MPS3 l=0.3u w=2.4u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 930 -280 0 0 {name=lp3 lab=dcd3}
C {sg13g2_pr/sg13_lv_nmos.sym} 950 280 0 0 {name=MNS3 l=1.3u w=2.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 930 280 0 0 {name=ln3 lab=dcd3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -280 0 0 {name=MPS4 l=0.3u w=4.8u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 -280 0 0 {name=lp4 lab=dcd4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 280 0 0 {name=MNS4 l=1.3u w=4.8u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1080 280 0 0 {name=ln4 lab=dcd4}
C {devices/lab_pin.sym} 330 280 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -120 0 0 {name=MP5 l=0.13u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 120 0 0 {name=MN5 l=0.13u w=18u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN5: fan-out about
3.5 to the output
stage; MP5: P/N 2
for equal edges} 1340 180 0 0 0.2 0.2 {}
C {devices/capa.sym} 1450 80 0 0 {name=C1 m=1 value=5f}
C {devices/lab_wire.sym} 1390 0 0 0 {name=l21 lab=n3}
T {C1: wire to the
output stage,
until drawn} 1470 -90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -120 0 0 {name=MP6 l=0.13u w=128u ng=16 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 120 0 0 {name=MN6 l=0.13u w=64u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
T {MN6, MP6: 600 fF of
slice inputs + 100 fF
of wire, 20-80 % fall
51 ps and rise 54 ps
at ss_hot (limit 60)} 1640 180 0 0 0.2 0.2 {}
