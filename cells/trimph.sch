v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -200 -400 1880 -400 {lab=vdd}
N -200 300 1880 300 {lab=vss}
N 20 -280 20 -400 {lab=vdd}
N 20 -250 80 -250 {lab=vdd}
N 80 -250 80 -400 {lab=vdd}
N 260 -280 260 -400 {lab=vdd}
N 260 -250 320 -250 {lab=vdd}
N 320 -250 320 -400 {lab=vdd}
N 180 -250 220 -250 {lab=en}
N 20 -220 20 -180 {lab=x}
N 260 -220 260 -180 {lab=x}
N 20 -180 2060 -180 {lab=x}
N 20 -180 20 -130 {lab=x}
N 20 -100 80 -100 {lab=vss}
N 80 -100 80 300 {lab=vss}
N 20 -70 20 -20 {lab=ne}
N 20 -20 20 30 {lab=ne}
N 20 90 20 300 {lab=vss}
N 20 60 80 60 {lab=vss}
N -200 -100 -20 -100 {lab=c}
N -60 -250 -60 -100 {lab=c}
N -60 -250 -20 -250 {lab=c}
N -200 60 -20 60 {lab=en}
N 440 -140 440 -180 {lab=x}
N 320 -80 380 -80 {lab=t0}
N 440 -20 440 300 {lab=vss}
N 700 -140 700 -180 {lab=x}
N 580 -80 640 -80 {lab=t1}
N 700 -20 700 300 {lab=vss}
N 960 -140 960 -180 {lab=x}
N 840 -80 900 -80 {lab=t2}
N 960 -20 960 300 {lab=vss}
N 1220 -140 1220 -180 {lab=x}
N 1100 -80 1160 -80 {lab=t3}
N 1220 -20 1220 300 {lab=vss}
N 1480 -140 1480 -180 {lab=x}
N 1360 -80 1420 -80 {lab=t4}
N 1480 -20 1480 300 {lab=vss}
N 1740 -140 1740 -180 {lab=x}
N 1620 -80 1680 -80 {lab=t5}
N 1740 -20 1740 300 {lab=vss}
N 1920 -180 1920 940 {lab=x}
N 2000 -400 3260 -400 {lab=vdd}
N 2000 300 3260 300 {lab=vss}
N 2120 -280 2120 -400 {lab=vdd}
N 2120 -250 2180 -250 {lab=vdd}
N 2180 -250 2180 -400 {lab=vdd}
N 2120 180 2120 300 {lab=vss}
N 2120 150 2180 150 {lab=vss}
N 2180 150 2180 300 {lab=vss}
N 2120 -220 2120 120 {lab=tm}
N 2060 -250 2060 150 {lab=x}
N 2060 -250 2080 -250 {lab=x}
N 2060 150 2080 150 {lab=x}
N 2120 -50 2560 -50 {lab=tm}
N 2620 -280 2620 -400 {lab=vdd}
N 2620 -250 2680 -250 {lab=vdd}
N 2680 -250 2680 -400 {lab=vdd}
N 2620 180 2620 300 {lab=vss}
N 2620 150 2680 150 {lab=vss}
N 2680 150 2680 300 {lab=vss}
N 2620 -220 2620 120 {lab=cb}
N 2560 -250 2560 150 {lab=tm}
N 2560 -250 2580 -250 {lab=tm}
N 2560 150 2580 150 {lab=tm}
N 2620 -50 2800 -50 {lab=cb}
N 2740 30 2740 -50 {lab=cb}
N 2740 90 2740 300 {lab=vss}
N 3120 -280 3120 -400 {lab=vdd}
N 3120 -250 3180 -250 {lab=vdd}
N 3180 -250 3180 -400 {lab=vdd}
N 3120 180 3120 300 {lab=vss}
N 3120 150 3180 150 {lab=vss}
N 3180 150 3180 300 {lab=vss}
N 3120 -220 3120 120 {lab=cb}
N 3060 -250 3060 150 {lab=ct}
N 3060 -250 3080 -250 {lab=ct}
N 3060 150 3080 150 {lab=ct}
N 3000 -50 3060 -50 {lab=ct}
N 3120 -50 3200 -50 {lab=cb}
N 2000 500 3260 500 {lab=vdd}
N 2000 1200 3260 1200 {lab=vss}
N 2060 850 2080 850 {lab=vdd}
N 2120 850 2190 850 {lab=vss}
N 2290 850 2320 850 {lab=vss}
N 2360 850 2430 850 {lab=vdd}
N 1920 940 2360 940 {lab=x}
N 2120 880 2120 940 {lab=x}
N 2360 880 2360 940 {lab=x}
N 2120 820 2120 760 {lab=cm}
N 2360 820 2360 760 {lab=cm}
N 2120 760 2560 760 {lab=cm}
N 2620 620 2620 500 {lab=vdd}
N 2620 650 2680 650 {lab=vdd}
N 2680 650 2680 500 {lab=vdd}
N 2620 1080 2620 1200 {lab=vss}
N 2620 1050 2680 1050 {lab=vss}
N 2680 1050 2680 1200 {lab=vss}
N 2620 680 2620 1020 {lab=ct}
N 2560 650 2560 1050 {lab=cm}
N 2560 650 2580 650 {lab=cm}
N 2560 1050 2580 1050 {lab=cm}
N 2620 850 2800 850 {lab=ct}
N 2740 930 2740 850 {lab=ct}
N 2740 990 2740 1200 {lab=vss}
N 3120 620 3120 500 {lab=vdd}
N 3120 650 3180 650 {lab=vdd}
N 3180 650 3180 500 {lab=vdd}
N 3120 1080 3120 1200 {lab=vss}
N 3120 1050 3180 1050 {lab=vss}
N 3180 1050 3180 1200 {lab=vss}
N 3120 680 3120 1020 {lab=ct}
N 3060 650 3060 1050 {lab=cb}
N 3060 650 3080 650 {lab=cb}
N 3060 1050 3080 1050 {lab=cb}
N 3000 850 3060 850 {lab=cb}
N 3120 850 3200 850 {lab=ct}
C {devices/ipin.sym} -200 -100 0 0 {name=p1 lab=c}
C {devices/ipin.sym} -200 60 0 0 {name=p2 lab=en}
C {devices/ipin.sym} 1620 -80 0 0 {name=p3 lab=t5}
C {devices/ipin.sym} 1360 -80 0 0 {name=p4 lab=t4}
C {devices/ipin.sym} 1100 -80 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} 840 -80 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} 580 -80 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} 320 -80 0 0 {name=p8 lab=t0}
C {devices/opin.sym} 2800 850 0 0 {name=p9 lab=ct}
C {devices/opin.sym} 2800 -50 0 0 {name=p10 lab=cb}
C {devices/iopin.sym} -200 -400 2 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 300 2 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP4 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -250 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l1 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN4 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=14u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {trimph_leg.sym} 440 -80 0 0 {name=XL0 m=1}
C {devices/lab_pin.sym} 500 -100 2 0 {name=l2 lab=k0}
C {devices/lab_pin.sym} 500 -60 2 0 {name=l3 lab=vdd}
C {trimph_leg.sym} 700 -80 0 0 {name=XL1 m=2}
C {devices/lab_pin.sym} 760 -100 2 0 {name=l4 lab=k1}
C {devices/lab_pin.sym} 760 -60 2 0 {name=l5 lab=vdd}
C {trimph_leg.sym} 960 -80 0 0 {name=XL2 m=4}
C {devices/lab_pin.sym} 1020 -100 2 0 {name=l6 lab=k2}
C {devices/lab_pin.sym} 1020 -60 2 0 {name=l7 lab=vdd}
C {trimph_leg.sym} 1220 -80 0 0 {name=XL3 m=8}
C {devices/lab_pin.sym} 1280 -100 2 0 {name=l8 lab=k3}
C {devices/lab_pin.sym} 1280 -60 2 0 {name=l9 lab=vdd}
C {trimph_leg.sym} 1480 -80 0 0 {name=XL4 m=16}
C {devices/lab_pin.sym} 1540 -100 2 0 {name=l10 lab=k4}
C {devices/lab_pin.sym} 1540 -60 2 0 {name=l11 lab=vdd}
C {trimph_leg.sym} 1740 -80 0 0 {name=XL5 m=32}
C {devices/lab_pin.sym} 1800 -100 2 0 {name=l12 lab=k5}
C {devices/lab_pin.sym} 1800 -60 2 0 {name=l13 lab=vdd}
C {devices/lab_pin.sym} 2000 -400 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=MP6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=MP8 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 2740 60 0 0 {name=C2 m=1 value=10f}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -250 0 0 {name=MP12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 150 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 -50 0 0 {name=l16 lab=ct}
C {devices/lab_pin.sym} 3200 -50 2 0 {name=l17 lab=cb}
C {devices/lab_pin.sym} 2000 500 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 850 0 0 {name=MN7 l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 850 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2190 850 2 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 850 2 1 {name=MP7 l=0.13u w=2.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2290 850 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2430 850 2 0 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 650 0 0 {name=MP9 l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1050 0 0 {name=MN9 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/capa.sym} 2740 960 0 0 {name=C1 m=1 value=10f}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 650 0 0 {name=MP13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 1050 0 0 {name=MN13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 850 0 0 {name=l24 lab=cb}
C {devices/lab_pin.sym} 3200 850 2 0 {name=l25 lab=ct}
T {trim driver: NAND2 (c, en) onto x} -200 -480 0 0 0.3 0.3 {}
T {MP4 6 um: restores x between edges
MP1 0.3 um: en = 0 holds x high, so ct low
and cb high (phases parked)} 360 -380 0 0 0.2 0.2 {}
T {MN4 3.5 um: the phase at the output side; with
MN1 its R times the unit C sets the trim step
(0.6 ps ff_cold, <= 1.3 ps ss_hot); c sees 20 fF
MN1 14 um: en, static; 4 x MN4 so that the
stack keeps the driver's R} 100 110 0 0 0.2 0.2 {}
T {trim bank on x: bit i = 2^i trimph_leg fingers (m = 2^i), t_i = 1 switches them in;
rising c pulls x down through MN4: that edge is the trimmed one, code 0 = least delay} 440 -300 0 0 0.2 0.2 {}
T {matched split (F5): cb = two inverters, ct = pass gate + inverter, same stage count} 2000 -480 0 0 0.3 0.3 {}
T {MN6 1.5 / MP6 3 um:
complement stage 1;
with the pass gate a
fixed load on x} 2200 -210 0 0 0.2 0.2 {}
T {MN8 3 / MP8 6 um: complement output;
loads: one NMOS and one PMOS gate
in each mux output, and wire} 2700 -210 0 0 0.2 0.2 {}
T {C2, C1 10 fF: wire to the
windows, until drawn} 2790 100 0 0 0.2 0.2 {}
T {aligners (weak): MN12, MN13 0.6 um,
MP12, MP13 1.2 um pull the ct and cb
crossings together; strong ones latch} 3000 -520 0 0 0.2 0.2 {}
T {MN7 1.1 / MP7 2.2 um pass gate: delay matched to
MN6 / MP6 (1.0/2.0 to 0.6/1.2 um swung the skew
from -14 to +24 ps; centred at tt)} 2000 560 0 0 0.2 0.2 {}
T {MN9 3 / MP9 6 um: true output,
same size and load as MN8 / MP8} 2700 690 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 260 -180 0 0 {name=p13 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 20 -20 0 0 {name=p14 sig_type=std_logic lab=ne}
C {devices/lab_wire.sym} 2560 -50 0 0 {name=p15 sig_type=std_logic lab=tm}
C {devices/lab_wire.sym} 2560 760 0 0 {name=p16 sig_type=std_logic lab=cm}
