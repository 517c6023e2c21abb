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
N 320 -110 400 -110 {lab=t0}
N 440 -110 480 -110 {lab=vss}
N 440 -80 440 -20 {lab=k0}
N 440 -20 480 -20 {lab=k0}
N 520 -50 520 -20 {lab=vdd}
N 520 -20 520 10 {lab=vdd}
N 520 -20 560 -20 {lab=vdd}
N 700 -140 700 -180 {lab=x}
N 580 -110 660 -110 {lab=t1}
N 700 -110 740 -110 {lab=vss}
N 700 -80 700 -20 {lab=k1}
N 700 -20 740 -20 {lab=k1}
N 780 -50 780 -20 {lab=vdd}
N 780 -20 780 10 {lab=vdd}
N 780 -20 820 -20 {lab=vdd}
N 960 -140 960 -180 {lab=x}
N 840 -110 920 -110 {lab=t2}
N 960 -110 1000 -110 {lab=vss}
N 960 -80 960 -20 {lab=k2}
N 960 -20 1000 -20 {lab=k2}
N 1040 -50 1040 -20 {lab=vdd}
N 1040 -20 1040 10 {lab=vdd}
N 1040 -20 1080 -20 {lab=vdd}
N 1220 -140 1220 -180 {lab=x}
N 1100 -110 1180 -110 {lab=t3}
N 1220 -110 1260 -110 {lab=vss}
N 1220 -80 1220 -20 {lab=k3}
N 1220 -20 1260 -20 {lab=k3}
N 1300 -50 1300 -20 {lab=vdd}
N 1300 -20 1300 10 {lab=vdd}
N 1300 -20 1340 -20 {lab=vdd}
N 1480 -140 1480 -180 {lab=x}
N 1360 -110 1440 -110 {lab=t4}
N 1480 -110 1520 -110 {lab=vss}
N 1480 -80 1480 -20 {lab=k4}
N 1480 -20 1520 -20 {lab=k4}
N 1560 -50 1560 -20 {lab=vdd}
N 1560 -20 1560 10 {lab=vdd}
N 1560 -20 1600 -20 {lab=vdd}
N 1740 -140 1740 -180 {lab=x}
N 1620 -110 1700 -110 {lab=t5}
N 1740 -110 1780 -110 {lab=vss}
N 1740 -80 1740 -20 {lab=k5}
N 1740 -20 1780 -20 {lab=k5}
N 1820 -50 1820 -20 {lab=vdd}
N 1820 -20 1820 10 {lab=vdd}
N 1820 -20 1860 -20 {lab=vdd}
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
C {devices/ipin.sym} 1620 -110 0 0 {name=p3 lab=t5}
C {devices/ipin.sym} 1360 -110 0 0 {name=p4 lab=t4}
C {devices/ipin.sym} 1100 -110 0 0 {name=p5 lab=t3}
C {devices/ipin.sym} 840 -110 0 0 {name=p6 lab=t2}
C {devices/ipin.sym} 580 -110 0 0 {name=p7 lab=t1}
C {devices/ipin.sym} 320 -110 0 0 {name=p8 lab=t0}
C {devices/opin.sym} 2800 850 0 0 {name=p9 lab=ct}
C {devices/opin.sym} 2800 -50 0 0 {name=p10 lab=cb}
C {devices/iopin.sym} -200 -400 2 0 {name=p11 lab=vdd}
C {devices/iopin.sym} -200 300 2 0 {name=p12 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -250 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 180 -250 0 0 {name=l1 lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -100 0 0 {name=MN4 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 60 0 0 {name=MN1 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 -110 0 0 {name=MS0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -20 0 0 {name=MC0 l=0.13u w=0.635u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 480 -110 2 0 {name=l2 lab=vss}
C {devices/lab_pin.sym} 560 -20 2 0 {name=l3 lab=vdd}
C {devices/lab_wire.sym} 440 -50 0 0 {name=p17 sig_type=std_logic lab=k0}
C {sg13g2_pr/sg13_lv_nmos.sym} 680 -110 0 0 {name=MS1 l=0.13u w=0.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 -20 0 0 {name=MC1 l=0.13u w=1.045u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 740 -110 2 0 {name=l4 lab=vss}
C {devices/lab_pin.sym} 820 -20 2 0 {name=l5 lab=vdd}
C {devices/lab_wire.sym} 700 -50 0 0 {name=p18 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -110 0 0 {name=MS2 l=0.13u w=1.2u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -20 0 0 {name=MC2 l=0.13u w=2.715u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1000 -110 2 0 {name=l6 lab=vss}
C {devices/lab_pin.sym} 1080 -20 2 0 {name=l7 lab=vdd}
C {devices/lab_wire.sym} 960 -50 0 0 {name=p19 sig_type=std_logic lab=k2}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -110 0 0 {name=MS3 l=0.13u w=2.4u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -20 0 0 {name=MC3 l=0.13u w=5.7u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1260 -110 2 0 {name=l8 lab=vss}
C {devices/lab_pin.sym} 1340 -20 2 0 {name=l9 lab=vdd}
C {devices/lab_wire.sym} 1220 -50 0 0 {name=p20 sig_type=std_logic lab=k3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 -110 0 0 {name=MS4 l=0.13u w=4.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -20 0 0 {name=MC4 l=0.13u w=11.64u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1520 -110 2 0 {name=l10 lab=vss}
C {devices/lab_pin.sym} 1600 -20 2 0 {name=l11 lab=vdd}
C {devices/lab_wire.sym} 1480 -50 0 0 {name=p21 sig_type=std_logic lab=k4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1720 -110 0 0 {name=MS5 l=0.13u w=9.6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -20 0 0 {name=MC5 l=0.13u w=23.505u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1780 -110 2 0 {name=l12 lab=vss}
C {devices/lab_pin.sym} 1860 -20 2 0 {name=l13 lab=vdd}
C {devices/lab_wire.sym} 1740 -50 0 0 {name=p22 sig_type=std_logic lab=k5}
C {devices/lab_pin.sym} 2000 -400 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 2000 300 0 0 {name=l15 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -250 0 0 {name=MP6 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 150 0 0 {name=MN6 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 -250 0 0 {name=MP8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 150 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -250 0 0 {name=MP12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3100 150 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3000 -50 0 0 {name=l16 lab=ct}
C {devices/lab_pin.sym} 3200 -50 2 0 {name=l17 lab=cb}
C {devices/lab_pin.sym} 2000 500 0 0 {name=l18 lab=vdd}
C {devices/lab_pin.sym} 2000 1200 0 0 {name=l19 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 850 0 0 {name=MN7 l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 850 0 0 {name=l20 lab=vdd}
C {devices/lab_pin.sym} 2190 850 2 0 {name=l21 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2340 850 2 1 {name=MP7 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2290 850 0 0 {name=l22 lab=vss}
C {devices/lab_pin.sym} 2430 850 2 0 {name=l23 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2600 650 0 0 {name=MP9 l=0.13u w=5.85u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2600 1050 0 0 {name=MN9 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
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
T {trim bank on x: bit i = switch MSi (0.3 um x 2^i, two fingers from bit 1 on, k_i on the middle strip) and PMOS
gate cap MCi to vdd; t_i = 1 switches the cap in; rising c pulls x down through MN4: that edge is the trimmed one,
code 0 = least delay; the PMOS cap inverts only below vdd - |Vtp|: less C at ss than at ff;
MC0..MC5 0.635 / 1.045 / 2.715 / 5.7 / 11.64 / 23.505 um: fitted on the extracted layout, where each k_i carries
1 to 3 fF of wire and couples to its neighbour's k, and each switch's channel adds to its bit; largest step
<= 1.3 ps at ss_hot against 36 ps of range at ff_cold} 440 -560 0 0 0.2 0.2 {}
T {matched split (F5): cb = two inverters, ct = pass gate + inverter, same stage count} 2000 -480 0 0 0.3 0.3 {}
T {MN6 1.5 / MP6 3 um:
complement stage 1;
with the pass gate a
fixed load on x} 2200 -210 0 0 0.2 0.2 {}
T {MN8 3 / MP8 6 um: complement output;
loads: gates only, one NAND2 and one
NOR2 window decoder in mux4, the
aligners, and wire} 2700 -210 0 0 0.2 0.2 {}
T {aligners: MN12, MN13 0.6 um, MP12, MP13 1.2 um
(0.2 of the drivers) pull the ct and cb crossings
together; ct and cb drive gates only, so no
data-dependent kick reaches them} 3000 -560 0 0 0.2 0.2 {}
T {MN7 1.15 / MP7 2.3 um pass gate: delay matched to
MN6 / MP6} 2000 560 0 0 0.2 0.2 {}
T {MN9 3.2 / MP9 5.85 um: true output,
MN8 / MP8's load; N/P ratio sets the
rise edges against the fall edges} 2700 690 0 0 0.2 0.2 {}
C {devices/lab_wire.sym} 260 -180 0 0 {name=p13 sig_type=std_logic lab=x}
C {devices/lab_wire.sym} 20 -20 0 0 {name=p14 sig_type=std_logic lab=ne}
C {devices/lab_wire.sym} 2560 -50 0 0 {name=p15 sig_type=std_logic lab=tm}
C {devices/lab_wire.sym} 2560 760 0 0 {name=p16 sig_type=std_logic lab=cm}
