v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sa_slicer: resistor-loaded preamp, StrongARM latch evaluating on the clk rise, and an SR latch (drivers plus cut keepers) that holds the decision} -1600 -720 0 0 0.45 0.45 {}
T {q = 1 when inp > inn at the clk rise; q and qb held through precharge (clk low, outp = outn = 1, sn = sp = 0)} -1600 -670 0 0 0.28 0.28 {}
C {devices/ipin.sym} -1600 -100 0 0 {name=p0 lab=inp}
C {devices/ipin.sym} -1600 -160 0 0 {name=p1 lab=inn}
C {devices/ipin.sym} -800 -40 0 0 {name=p2 lab=clk}
C {devices/opin.sym} 1970 -320 0 0 {name=p3 lab=q}
C {devices/opin.sym} 2720 -320 0 0 {name=p4 lab=qb}
C {devices/iopin.sym} -1600 -550 0 1 {name=p5 lab=vdd}
C {devices/iopin.sym} -1600 60 0 1 {name=p6 lab=vss}
N -1600 -550 2550 -550 {lab=vdd}
N -1600 60 2550 60 {lab=vss}
N -1100 -180 -40 -180 {lab=an}
N -800 -40 160 -40 {lab=clk}
T {preamp} -1500 -620 0 0 0.35 0.35 {}
C {sg13g2_pr/rppd.sym} -1300 -420 0 0 {name=RLA w=0.5e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.5k}
N -1300 -550 -1300 -450 {lab=vdd}
N -1300 -390 -1300 -250 {lab=ap}
N -1300 -250 -1300 -130 {lab=ap}
C {devices/lab_pin.sym} -1300 -250 0 0 {name=l60 sig_type=std_logic lab=ap}
C {sg13g2_pr/rppd.sym} -1100 -420 0 0 {name=RLB w=0.5e-6 l=4.6e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=2.5k}
N -1100 -550 -1100 -450 {lab=vdd}
N -1100 -390 -1100 -180 {lab=an}
N -1100 -180 -1100 -130 {lab=an}
T {RLA, RLB: rppd 0.5u x 4.6u, 2.5 kohm:
85 uA a side drops 0.2 V, so the latch
pair sits near 1.0 V; gain about 2.5} -1590 -500 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1320 -100 0 0 {name=MPA1 l=0.3u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1300 -100 -1250 -100 {lab=vss}
C {devices/lab_pin.sym} -1250 -100 0 1 {name=l61 sig_type=std_logic lab=vss}
N -1600 -100 -1340 -100 {lab=inp}
C {sg13g2_pr/sg13_lv_nmos.sym} -1080 -100 0 1 {name=MPA2 l=0.3u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1100 -100 -1150 -100 {lab=vss}
C {devices/lab_pin.sym} -1150 -100 0 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} -1060 -100 0 1 {name=l63 sig_type=std_logic lab=inn}
N -1300 -70 -1300 -40 {lab=ps}
N -1300 -40 -1200 -40 {lab=ps}
N -1200 -40 -1100 -40 {lab=ps}
C {devices/lab_wire.sym} -1250 -40 0 0 {name=l64 sig_type=std_logic lab=ps}
C {devices/lab_wire.sym} -700 -180 0 0 {name=l65 sig_type=std_logic lab=an}
N -1100 -70 -1100 -40 {lab=ps}
C {sg13g2_pr/rppd.sym} -1200 -10 0 0 {name=RT w=0.5e-6 l=2.65e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=1.5k}
N -1200 20 -1200 60 {lab=vss}
T {MPA1, MPA2: preamp pair 16u / 0.3u
in 8 fingers: W L 4.8 um2, 1.8 mV a
device; no clocked node at the pad,
so the latch's kickback (15 mV at the
pad's 26 ohm) stays off it} -1590 -60 0 0 0.2 0.2 {}
T {RT: rppd 0.5u x 2.65u, 1.5 kohm tail:
about 170 uA from the 0.84 V common
mode (the cell has no bias port)} -1040 -15 0 0 0.2 0.2 {}
T {StrongARM} -100 -620 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -620 -320 0 0 {name=M9 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -600 -350 -600 -550 {lab=vdd}
N -600 -320 -600 -350 {lab=vdd}
N -600 -290 -600 -250 {lab=p1}
N -600 -250 0 -250 {lab=p1}
C {devices/lab_pin.sym} -640 -320 0 0 {name=l1 sig_type=std_logic lab=clk}
T {M9: precharges p1 while clk is low, so no
charge from the last decision; 2u, as M7} -790 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -320 -460 0 0 {name=M7 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -300 -490 -300 -550 {lab=vdd}
N -300 -460 -300 -490 {lab=vdd}
N -300 -430 -300 -400 {lab=outn}
N -300 -400 0 -400 {lab=outn}
C {devices/lab_pin.sym} -340 -460 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} -300 -400 0 0 {name=l3 sig_type=std_logic lab=outn}
T {M7: precharges outn to vdd
while clk is low; 2u: a third
of the latch PMOS, done in the
460 ps low half at ss_hot} -250 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 20 -460 0 1 {name=M5 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 0 -490 0 -550 {lab=vdd}
N 0 -460 0 -490 {lab=vdd}
N 0 -430 0 -400 {lab=outn}
N 0 -400 0 -375 {lab=outn}
N 0 -375 0 -350 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 20 -320 0 1 {name=M3 l=0.2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -320 -80 -320 {lab=vss}
C {devices/lab_pin.sym} -80 -320 0 0 {name=l4 sig_type=std_logic lab=vss}
N 0 -290 0 -250 {lab=p1}
N 0 -250 0 -210 {lab=p1}
N 40 -460 40 -385 {lab=outp}
N 40 -385 40 -320 {lab=outp}
N 40 -385 400 -385 {lab=outp}
N 0 -375 360 -375 {lab=outn}
T {M5, M6: latch PMOS, 4u / 0.2u in 2
fingers: regenerate the high side;
W L 0.8 um2: 2.2 / 0.9 = 2.5 mV a device} 90 -520 0 0 0.2 0.2 {}
T {M3, M4: latch NMOS, 6u / 0.2u in 3
fingers: W L 1.2 um2, 3.6 mV a device,
divided by the preamp's gain (the
2u / 0.13u first cut read 11.2 mV)} 100 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -180 0 0 {name=M1 l=0.2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 0 -180 50 -180 {lab=vss}
C {devices/lab_pin.sym} 50 -180 0 1 {name=l5 sig_type=std_logic lab=vss}
N 0 -150 0 -110 {lab=tl}
N 0 -110 200 -110 {lab=tl}
N 200 -110 400 -110 {lab=tl}
T {M1, M2: latch input pair 16u / 0.2u
in 8 fingers on the preamp's an / ap:
W L 3.2 um2, 2.2 mV a device, divided
by the preamp's gain; L 0.2u: the kit's
2 nm L mismatch is 1 %} -560 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 180 -40 0 0 {name=M0 l=0.13u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 200 -110 200 -70 {lab=tl}
N 200 -40 200 -10 {lab=vss}
N 200 -10 200 60 {lab=vss}
C {devices/lab_wire.sym} 120 -110 0 0 {name=l6 sig_type=std_logic lab=tl}
T {M0: clocked tail, 16u in 8 fingers:
twice the first cut; 32u pulled p1 and
p2 down fast enough to kick the pad
24 mV below a 20 mV input} 290 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -460 0 0 {name=M6 l=0.2u w=4u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
N 400 -490 400 -550 {lab=vdd}
N 400 -460 400 -490 {lab=vdd}
N 400 -430 400 -400 {lab=outp}
N 400 -400 400 -385 {lab=outp}
N 400 -385 400 -350 {lab=outp}
N 360 -460 360 -375 {lab=outn}
N 360 -375 360 -320 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -320 0 0 {name=M4 l=0.2u w=6u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -320 450 -320 {lab=vss}
C {devices/lab_pin.sym} 450 -320 0 1 {name=l7 sig_type=std_logic lab=vss}
N 400 -290 400 -250 {lab=p2}
N 400 -250 400 -210 {lab=p2}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -180 0 1 {name=M2 l=0.2u w=16u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
N 400 -180 350 -180 {lab=vss}
C {devices/lab_pin.sym} 350 -180 0 0 {name=l8 sig_type=std_logic lab=vss}
N 400 -150 400 -110 {lab=tl}
C {devices/lab_pin.sym} 440 -180 0 1 {name=l9 sig_type=std_logic lab=ap}
C {sg13g2_pr/sg13_lv_pmos.sym} 720 -460 0 1 {name=M8 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 700 -490 700 -550 {lab=vdd}
N 700 -460 700 -490 {lab=vdd}
N 700 -430 700 -400 {lab=outp}
N 700 -400 400 -400 {lab=outp}
C {devices/lab_pin.sym} 740 -460 0 1 {name=l10 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 700 -400 0 1 {name=l11 sig_type=std_logic lab=outp}
T {M8: precharges outp,
as M7} 800 -520 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -320 0 1 {name=M10 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1000 -350 1000 -550 {lab=vdd}
N 1000 -320 1000 -350 {lab=vdd}
N 1000 -290 1000 -250 {lab=p2}
N 1000 -250 400 -250 {lab=p2}
C {devices/lab_pin.sym} 1040 -320 0 1 {name=l12 sig_type=std_logic lab=clk}
T {M10: precharges p2, as M9} 780 -230 0 0 0.2 0.2 {}
T {SR latch: drivers from outn and sp, keepers cut by the setting input} 1250 -640 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -460 0 0 {name=MIP2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1400 -460 1400 -490 {lab=vdd}
N 1400 -490 1400 -550 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1380 -180 0 0 {name=MIN2 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1400 -180 1400 -150 {lab=vss}
N 1400 -150 1400 60 {lab=vss}
N 1340 -460 1360 -460 {lab=outp}
N 1340 -460 1340 -320 {lab=outp}
N 1340 -320 1340 -180 {lab=outp}
N 1340 -180 1360 -180 {lab=outp}
N 1220 -320 1270 -320 {lab=outp}
N 1270 -320 1340 -320 {lab=outp}
C {devices/lab_pin.sym} 1220 -320 0 0 {name=l30 sig_type=std_logic lab=outp}
C {devices/capa.sym} 1270 -290 0 0 {name=CWoutp m=1 value=1f}
N 1270 -260 1270 -240 {lab=vss}
C {devices/lab_pin.sym} 1270 -240 0 0 {name=l31 sig_type=std_logic lab=vss}
N 1400 -430 1400 -300 {lab=sp}
N 1400 -300 1400 -210 {lab=sp}
N 1400 -300 1540 -300 {lab=sp}
C {devices/lab_wire.sym} 1480 -300 0 0 {name=l32 sig_type=std_logic lab=sp}
T {MIP2, MIN2: sp = NOT outp,
3u / 0.8u: switches above
mid-rail, early in the fall,
yet below the 0.6 V dip that
both sides make first} 1410 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -460 0 0 {name=MQP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1600 -460 1600 -490 {lab=vdd}
N 1600 -490 1600 -550 {lab=vdd}
C {devices/lab_pin.sym} 1560 -460 0 0 {name=l33 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 -180 0 0 {name=MQN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1600 -180 1600 -150 {lab=vss}
N 1600 -150 1600 60 {lab=vss}
N 1540 -300 1540 -180 {lab=sp}
N 1540 -180 1560 -180 {lab=sp}
N 1600 -430 1600 -320 {lab=q}
N 1600 -320 1600 -210 {lab=q}
T {MQP, MQN: 3u drivers,
q up from outn, down
from sp: one gate for
each edge} 1610 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -480 0 0 {name=MQKP1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 -480 1800 -510 {lab=vdd}
N 1800 -510 1800 -550 {lab=vdd}
C {devices/lab_pin.sym} 1760 -480 0 0 {name=l34 sig_type=std_logic lab=qb}
N 1800 -450 1800 -430 {lab=kq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -400 0 0 {name=MQKP2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1800 -400 1870 -400 {lab=vdd}
C {devices/lab_pin.sym} 1870 -400 0 1 {name=l35 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 1760 -400 0 0 {name=l36 sig_type=std_logic lab=sp}
N 1800 -370 1800 -320 {lab=q}
N 1600 -320 1800 -320 {lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -270 0 0 {name=MQKN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 -320 1800 -300 {lab=q}
N 1800 -270 1870 -270 {lab=vss}
C {devices/lab_pin.sym} 1870 -270 0 1 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1760 -270 0 0 {name=l38 sig_type=std_logic lab=qb}
N 1800 -240 1800 -200 {lab=jq}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -170 0 0 {name=MQKN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1800 -170 1800 -140 {lab=vss}
N 1800 -140 1800 60 {lab=vss}
C {devices/lab_pin.sym} 1760 -170 0 0 {name=l39 sig_type=std_logic lab=outn}
N 1800 -320 1930 -320 {lab=q}
N 1930 -320 1970 -320 {lab=q}
C {devices/capa.sym} 1930 -290 0 0 {name=CWq m=1 value=1f}
N 1930 -260 1930 -240 {lab=vss}
C {devices/lab_pin.sym} 1930 -240 0 1 {name=l40 sig_type=std_logic lab=vss}
T {MQK: 0.2u keepers; each stack is
cut by the input that sets q the
other way (sp above, outn below),
so a keeper never fights a driver} 1810 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2130 -460 0 0 {name=MIP1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2150 -460 2150 -490 {lab=vdd}
N 2150 -490 2150 -550 {lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2130 -180 0 0 {name=MIN1 l=0.13u w=0.8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2150 -180 2150 -150 {lab=vss}
N 2150 -150 2150 60 {lab=vss}
N 2090 -460 2110 -460 {lab=outn}
N 2090 -460 2090 -420 {lab=outn}
N 2090 -420 2090 -180 {lab=outn}
N 2090 -180 2110 -180 {lab=outn}
N 1990 -420 2030 -420 {lab=outn}
N 2030 -420 2090 -420 {lab=outn}
C {devices/lab_pin.sym} 1990 -420 0 0 {name=l41 sig_type=std_logic lab=outn}
C {devices/capa.sym} 2030 -390 0 0 {name=CWoutn m=1 value=1f}
N 2030 -360 2030 -340 {lab=vss}
C {devices/lab_pin.sym} 2030 -340 0 1 {name=l42 sig_type=std_logic lab=vss}
N 2150 -430 2150 -300 {lab=sn}
N 2150 -300 2150 -210 {lab=sn}
N 2150 -300 2290 -300 {lab=sn}
C {devices/lab_wire.sym} 2230 -300 0 0 {name=l43 sig_type=std_logic lab=sn}
T {MIP1, MIN1:
sn = NOT outn,
as sp} 2160 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2330 -460 0 0 {name=MBP l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2350 -460 2350 -490 {lab=vdd}
N 2350 -490 2350 -550 {lab=vdd}
C {devices/lab_pin.sym} 2310 -460 0 0 {name=l44 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 2330 -180 0 0 {name=MBN l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2350 -180 2350 -150 {lab=vss}
N 2350 -150 2350 60 {lab=vss}
N 2290 -300 2290 -180 {lab=sn}
N 2290 -180 2310 -180 {lab=sn}
N 2350 -430 2350 -320 {lab=qb}
N 2350 -320 2350 -210 {lab=qb}
T {MBP, MBN, MBK:
the same for qb} 2360 -120 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2530 -480 0 0 {name=MBKP1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2550 -480 2550 -510 {lab=vdd}
N 2550 -510 2550 -550 {lab=vdd}
C {devices/lab_pin.sym} 2510 -480 0 0 {name=l45 sig_type=std_logic lab=q}
N 2550 -450 2550 -430 {lab=kqb}
C {sg13g2_pr/sg13_lv_pmos.sym} 2530 -400 0 0 {name=MBKP2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2550 -400 2620 -400 {lab=vdd}
C {devices/lab_pin.sym} 2620 -400 0 1 {name=l46 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2510 -400 0 0 {name=l47 sig_type=std_logic lab=sn}
N 2550 -370 2550 -320 {lab=qb}
N 2350 -320 2550 -320 {lab=qb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 -270 0 0 {name=MBKN1 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2550 -320 2550 -300 {lab=qb}
N 2550 -270 2620 -270 {lab=vss}
C {devices/lab_pin.sym} 2620 -270 0 1 {name=l48 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2510 -270 0 0 {name=l49 sig_type=std_logic lab=q}
N 2550 -240 2550 -200 {lab=jqb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2530 -170 0 0 {name=MBKN2 l=0.13u w=0.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2550 -170 2550 -140 {lab=vss}
N 2550 -140 2550 60 {lab=vss}
C {devices/lab_pin.sym} 2510 -170 0 0 {name=l50 sig_type=std_logic lab=outp}
N 2550 -320 2680 -320 {lab=qb}
N 2680 -320 2720 -320 {lab=qb}
C {devices/capa.sym} 2680 -290 0 0 {name=CWqb m=1 value=1f}
N 2680 -260 2680 -240 {lab=vss}
C {devices/lab_pin.sym} 2680 -240 0 1 {name=l51 sig_type=std_logic lab=vss}
T {CW: wire estimates} 2620 -120 0 0 0.2 0.2 {}
