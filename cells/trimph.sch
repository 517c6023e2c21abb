v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N -100 -420 4300 -420 {lab=vdd}
N -100 320 4300 320 {lab=vss}
N -300 -100 -240 -100 {lab=c}
N -300 -40 -240 -40 {lab=en}
N -300 20 -240 20 {lab=t0}
N -300 60 -240 60 {lab=t1}
N -300 100 -240 100 {lab=t2}
N -300 140 -240 140 {lab=t3}
N -300 180 -240 180 {lab=t4}
N -300 220 -240 220 {lab=t5}
N -40 -250 -20 -250 {lab=c}
N 20 -250 40 -250 {lab=vdd}
N 20 -280 20 -420 {lab=vdd}
N 120 -250 140 -250 {lab=en}
N 180 -250 200 -250 {lab=vdd}
N 180 -280 180 -420 {lab=vdd}
N -40 40 -20 40 {lab=c}
N 20 40 40 40 {lab=vss}
N 20 70 20 90 {lab=ne}
N -40 190 -20 190 {lab=en}
N 20 190 40 190 {lab=vss}
N 20 160 20 140 {lab=ne}
N 20 220 20 320 {lab=vss}
N 20 -220 20 -170 {lab=x}
N 20 -170 20 10 {lab=x}
N 180 -220 180 -170 {lab=x}
N 380 -250 400 -250 {lab=t0}
N 440 -250 460 -250 {lab=vdd}
N 440 -280 440 -420 {lab=vdd}
N 380 190 400 190 {lab=t0}
N 440 190 460 190 {lab=vss}
N 440 220 440 320 {lab=vss}
N 440 -220 440 -100 {lab=tb0}
N 440 -100 440 160 {lab=tb0}
N 610 -100 630 -100 {lab=vdd}
N 440 -100 570 -100 {lab=tb0}
N 610 -130 610 -170 {lab=x}
N 610 60 630 60 {lab=vss}
N 610 30 610 10 {lab=vss}
N 610 90 610 110 {lab=vss}
N 610 -70 610 -20 {lab=k0}
N 610 -20 540 -20 {lab=k0}
N 540 -20 540 60 {lab=k0}
N 540 60 570 60 {lab=k0}
N 710 -250 730 -250 {lab=t1}
N 770 -250 790 -250 {lab=vdd}
N 770 -280 770 -420 {lab=vdd}
N 710 190 730 190 {lab=t1}
N 770 190 790 190 {lab=vss}
N 770 220 770 320 {lab=vss}
N 770 -220 770 -100 {lab=tb1}
N 770 -100 770 160 {lab=tb1}
N 940 -100 960 -100 {lab=vdd}
N 770 -100 900 -100 {lab=tb1}
N 940 -130 940 -170 {lab=x}
N 940 60 960 60 {lab=vss}
N 940 30 940 10 {lab=vss}
N 940 90 940 110 {lab=vss}
N 940 -70 940 -20 {lab=k1}
N 940 -20 870 -20 {lab=k1}
N 870 -20 870 60 {lab=k1}
N 870 60 900 60 {lab=k1}
N 1040 -250 1060 -250 {lab=t2}
N 1100 -250 1120 -250 {lab=vdd}
N 1100 -280 1100 -420 {lab=vdd}
N 1040 190 1060 190 {lab=t2}
N 1100 190 1120 190 {lab=vss}
N 1100 220 1100 320 {lab=vss}
N 1100 -220 1100 -100 {lab=tb2}
N 1100 -100 1100 160 {lab=tb2}
N 1270 -100 1290 -100 {lab=vdd}
N 1100 -100 1230 -100 {lab=tb2}
N 1270 -130 1270 -170 {lab=x}
N 1270 60 1290 60 {lab=vss}
N 1270 30 1270 10 {lab=vss}
N 1270 90 1270 110 {lab=vss}
N 1270 -70 1270 -20 {lab=k2}
N 1270 -20 1200 -20 {lab=k2}
N 1200 -20 1200 60 {lab=k2}
N 1200 60 1230 60 {lab=k2}
N 1370 -250 1390 -250 {lab=t3}
N 1430 -250 1450 -250 {lab=vdd}
N 1430 -280 1430 -420 {lab=vdd}
N 1370 190 1390 190 {lab=t3}
N 1430 190 1450 190 {lab=vss}
N 1430 220 1430 320 {lab=vss}
N 1430 -220 1430 -100 {lab=tb3}
N 1430 -100 1430 160 {lab=tb3}
N 1600 -100 1620 -100 {lab=vdd}
N 1430 -100 1560 -100 {lab=tb3}
N 1600 -130 1600 -170 {lab=x}
N 1600 60 1620 60 {lab=vss}
N 1600 30 1600 10 {lab=vss}
N 1600 90 1600 110 {lab=vss}
N 1600 -70 1600 -20 {lab=k3}
N 1600 -20 1530 -20 {lab=k3}
N 1530 -20 1530 60 {lab=k3}
N 1530 60 1560 60 {lab=k3}
N 1700 -250 1720 -250 {lab=t4}
N 1760 -250 1780 -250 {lab=vdd}
N 1760 -280 1760 -420 {lab=vdd}
N 1700 190 1720 190 {lab=t4}
N 1760 190 1780 190 {lab=vss}
N 1760 220 1760 320 {lab=vss}
N 1760 -220 1760 -100 {lab=tb4}
N 1760 -100 1760 160 {lab=tb4}
N 1930 -100 1950 -100 {lab=vdd}
N 1760 -100 1890 -100 {lab=tb4}
N 1930 -130 1930 -170 {lab=x}
N 1930 60 1950 60 {lab=vss}
N 1930 30 1930 10 {lab=vss}
N 1930 90 1930 110 {lab=vss}
N 1930 -70 1930 -20 {lab=k4}
N 1930 -20 1860 -20 {lab=k4}
N 1860 -20 1860 60 {lab=k4}
N 1860 60 1890 60 {lab=k4}
N 2030 -250 2050 -250 {lab=t5}
N 2090 -250 2110 -250 {lab=vdd}
N 2090 -280 2090 -420 {lab=vdd}
N 2030 190 2050 190 {lab=t5}
N 2090 190 2110 190 {lab=vss}
N 2090 220 2090 320 {lab=vss}
N 2090 -220 2090 -100 {lab=tb5}
N 2090 -100 2090 160 {lab=tb5}
N 2260 -100 2280 -100 {lab=vdd}
N 2090 -100 2220 -100 {lab=tb5}
N 2260 -130 2260 -170 {lab=x}
N 2260 60 2280 60 {lab=vss}
N 2260 30 2260 10 {lab=vss}
N 2260 90 2260 110 {lab=vss}
N 2260 -70 2260 -20 {lab=k5}
N 2260 -20 2190 -20 {lab=k5}
N 2190 -20 2190 60 {lab=k5}
N 2190 60 2220 60 {lab=k5}
N 2520 -250 2540 -250 {lab=vdd}
N 2520 -280 2520 -420 {lab=vdd}
N 2520 190 2540 190 {lab=vss}
N 2520 220 2520 320 {lab=vss}
N 20 -170 180 -170 {lab=x}
N 180 -170 610 -170 {lab=x}
N 610 -170 940 -170 {lab=x}
N 940 -170 1270 -170 {lab=x}
N 1270 -170 1600 -170 {lab=x}
N 1600 -170 1930 -170 {lab=x}
N 1930 -170 2260 -170 {lab=x}
N 2260 -170 2440 -170 {lab=x}
N 2440 -170 2440 -250 {lab=x}
N 2440 -250 2480 -250 {lab=x}
N 2440 -170 2440 190 {lab=x}
N 2440 190 2480 190 {lab=x}
N 2520 -220 2520 -170 {lab=y}
N 2520 -170 2520 160 {lab=y}
N 2710 -100 2730 -100 {lab=t3}
N 2770 -100 2790 -100 {lab=vss}
N 2770 -130 2770 -170 {lab=y}
N 2770 60 2790 60 {lab=vdd}
N 2770 90 2770 110 {lab=vdd}
N 2770 30 2770 10 {lab=vdd}
N 2770 -70 2770 -20 {lab=ky3}
N 2770 -20 2710 -20 {lab=ky3}
N 2710 -20 2710 60 {lab=ky3}
N 2710 60 2730 60 {lab=ky3}
N 2970 -100 2990 -100 {lab=t4}
N 3030 -100 3050 -100 {lab=vss}
N 3030 -130 3030 -170 {lab=y}
N 3030 60 3050 60 {lab=vdd}
N 3030 90 3030 110 {lab=vdd}
N 3030 30 3030 10 {lab=vdd}
N 3030 -70 3030 -20 {lab=ky4}
N 3030 -20 2970 -20 {lab=ky4}
N 2970 -20 2970 60 {lab=ky4}
N 2970 60 2990 60 {lab=ky4}
N 3230 -100 3250 -100 {lab=t5}
N 3290 -100 3310 -100 {lab=vss}
N 3290 -130 3290 -170 {lab=y}
N 3290 60 3310 60 {lab=vdd}
N 3290 90 3290 110 {lab=vdd}
N 3290 30 3290 10 {lab=vdd}
N 3290 -70 3290 -20 {lab=ky5}
N 3290 -20 3230 -20 {lab=ky5}
N 3230 -20 3230 60 {lab=ky5}
N 3230 60 3250 60 {lab=ky5}
N 2520 -170 2770 -170 {lab=y}
N 2770 -170 3030 -170 {lab=y}
N 3030 -170 3290 -170 {lab=y}
N 3290 -170 3340 -170 {lab=y}
N 3420 -250 3440 -250 {lab=vdd}
N 3420 -220 3420 -200 {lab=tm}
N 3420 -280 3420 -420 {lab=vdd}
N 3340 -170 3340 -250 {lab=y}
N 3340 -250 3380 -250 {lab=y}
N 3340 -170 3340 190 {lab=y}
N 3340 190 3380 190 {lab=y}
N 3420 190 3440 190 {lab=vss}
N 3420 160 3420 140 {lab=tm}
N 3420 220 3420 320 {lab=vss}
N 3610 -250 3630 -250 {lab=tm}
N 3670 -250 3690 -250 {lab=vdd}
N 3670 -220 3670 -200 {lab=ct}
N 3670 -280 3670 -420 {lab=vdd}
N 3610 190 3630 190 {lab=tm}
N 3670 190 3690 190 {lab=vss}
N 3670 160 3670 140 {lab=ct}
N 3670 220 3670 320 {lab=vss}
N 3860 -250 3880 -250 {lab=cb}
N 3920 -250 3940 -250 {lab=vdd}
N 3920 -220 3920 -200 {lab=ct}
N 3920 -280 3920 -420 {lab=vdd}
N 3860 190 3880 190 {lab=cb}
N 3920 190 3940 190 {lab=vss}
N 3920 160 3920 140 {lab=ct}
N 3920 220 3920 320 {lab=vss}
N 3300 480 4300 480 {lab=vdd}
N 3300 1100 4300 1100 {lab=vss}
N 3360 790 3380 790 {lab=vdd}
N 3420 790 3440 790 {lab=vss}
N 3420 760 3420 740 {lab=y}
N 3420 820 3420 840 {lab=cm}
N 3490 790 3510 790 {lab=vss}
N 3550 790 3570 790 {lab=vdd}
N 3550 820 3550 840 {lab=cm}
N 3550 760 3550 740 {lab=y}
N 3610 630 3630 630 {lab=cm}
N 3670 630 3690 630 {lab=vdd}
N 3670 660 3670 680 {lab=cb}
N 3670 600 3670 480 {lab=vdd}
N 3610 950 3630 950 {lab=cm}
N 3670 950 3690 950 {lab=vss}
N 3670 920 3670 900 {lab=cb}
N 3670 980 3670 1100 {lab=vss}
N 3860 630 3880 630 {lab=ct}
N 3920 630 3940 630 {lab=vdd}
N 3920 660 3920 680 {lab=cb}
N 3920 600 3920 480 {lab=vdd}
N 3860 950 3880 950 {lab=ct}
N 3920 950 3940 950 {lab=vss}
N 3920 920 3920 900 {lab=cb}
N 3920 980 3920 1100 {lab=vss}
N 4300 -60 4360 -60 {lab=ct}
N 4300 0 4360 0 {lab=cb}
C {devices/iopin.sym} -100 -420 2 0 {name=p1 lab=vdd}
C {devices/iopin.sym} -100 320 2 0 {name=p2 lab=vss}
C {devices/ipin.sym} -300 -100 0 0 {name=p3 lab=c}
C {devices/ipin.sym} -300 -40 0 0 {name=p4 lab=en}
C {devices/ipin.sym} -300 20 0 0 {name=p5 lab=t0}
C {devices/ipin.sym} -300 60 0 0 {name=p6 lab=t1}
C {devices/ipin.sym} -300 100 0 0 {name=p7 lab=t2}
C {devices/ipin.sym} -300 140 0 0 {name=p8 lab=t3}
C {devices/ipin.sym} -300 180 0 0 {name=p9 lab=t4}
C {devices/ipin.sym} -300 220 0 0 {name=p10 lab=t5}
C {devices/lab_pin.sym} -240 -100 2 0 {name=l11 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} -240 -40 2 0 {name=l12 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -240 20 2 0 {name=l13 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} -240 60 2 0 {name=l14 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} -240 100 2 0 {name=l15 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} -240 140 2 0 {name=l16 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} -240 180 2 0 {name=l17 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} -240 220 2 0 {name=l18 sig_type=std_logic lab=t5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -250 0 0 {name=MP4 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} -40 -250 0 0 {name=l19 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 40 -250 2 0 {name=l20 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 160 -250 0 0 {name=MP1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -250 0 0 {name=l21 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 200 -250 2 0 {name=l22 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 40 0 0 {name=MN4 l=0.13u w=3.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 40 0 0 {name=l23 sig_type=std_logic lab=c}
C {devices/lab_pin.sym} 40 40 2 0 {name=l24 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 90 2 0 {name=l25 sig_type=std_logic lab=ne}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 190 0 0 {name=MN1 l=0.13u w=14u ng=3 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -40 190 0 0 {name=l26 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 40 190 2 0 {name=l27 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 140 2 0 {name=l28 sig_type=std_logic lab=ne}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -250 0 0 {name=MJ0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 380 -250 0 0 {name=l29 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 460 -250 2 0 {name=l30 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 190 0 0 {name=MI0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 380 190 0 0 {name=l31 sig_type=std_logic lab=t0}
C {devices/lab_pin.sym} 460 190 2 0 {name=l32 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 500 -100 0 0 {name=w33 sig_type=std_logic lab=tb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 590 -100 0 0 {name=MS0 l=0.13u w=0.36u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 630 -100 2 0 {name=l34 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 590 60 0 0 {name=MC0 l=0.13u w=0.72u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 630 60 2 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 10 2 0 {name=l36 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 610 110 2 0 {name=l37 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 570 -20 0 0 {name=w38 sig_type=std_logic lab=k0}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 -250 0 0 {name=MJ1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 710 -250 0 0 {name=l39 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 790 -250 2 0 {name=l40 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 190 0 0 {name=MI1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 710 190 0 0 {name=l41 sig_type=std_logic lab=t1}
C {devices/lab_pin.sym} 790 190 2 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 830 -100 0 0 {name=w43 sig_type=std_logic lab=tb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 920 -100 0 0 {name=MS1 l=0.13u w=0.52u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -100 2 0 {name=l44 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 920 60 0 0 {name=MC1 l=0.13u w=1.03u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 60 2 0 {name=l45 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 10 2 0 {name=l46 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 110 2 0 {name=l47 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 900 -20 0 0 {name=w48 sig_type=std_logic lab=k1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 -250 0 0 {name=MJ2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 -250 0 0 {name=l49 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1120 -250 2 0 {name=l50 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 190 0 0 {name=MI2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1040 190 0 0 {name=l51 sig_type=std_logic lab=t2}
C {devices/lab_pin.sym} 1120 190 2 0 {name=l52 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1160 -100 0 0 {name=w53 sig_type=std_logic lab=tb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1250 -100 0 0 {name=MS2 l=0.13u w=1.32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1290 -100 2 0 {name=l54 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1250 60 0 0 {name=MC2 l=0.13u w=2.63u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1290 60 2 0 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 10 2 0 {name=l56 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1270 110 2 0 {name=l57 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1230 -20 0 0 {name=w58 sig_type=std_logic lab=k2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1410 -250 0 0 {name=MJ3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 -250 0 0 {name=l59 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1450 -250 2 0 {name=l60 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1410 190 0 0 {name=MI3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1370 190 0 0 {name=l61 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 1450 190 2 0 {name=l62 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1490 -100 0 0 {name=w63 sig_type=std_logic lab=tb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -100 0 0 {name=MS3 l=0.13u w=0.94u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 -100 2 0 {name=l64 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 60 0 0 {name=MC3 l=0.13u w=1.88u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1620 60 2 0 {name=l65 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 10 2 0 {name=l66 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1600 110 2 0 {name=l67 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1560 -20 0 0 {name=w68 sig_type=std_logic lab=k3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 -250 0 0 {name=MJ4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -250 0 0 {name=l69 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1780 -250 2 0 {name=l70 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 190 0 0 {name=MI4 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 190 0 0 {name=l71 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 1780 190 2 0 {name=l72 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1820 -100 0 0 {name=w73 sig_type=std_logic lab=tb4}
C {sg13g2_pr/sg13_lv_pmos.sym} 1910 -100 0 0 {name=MS4 l=0.13u w=3.93u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1950 -100 2 0 {name=l74 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1910 60 0 0 {name=MC4 l=0.13u w=7.86u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1950 60 2 0 {name=l75 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1930 10 2 0 {name=l76 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1930 110 2 0 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 1890 -20 0 0 {name=w78 sig_type=std_logic lab=k4}
C {sg13g2_pr/sg13_lv_pmos.sym} 2070 -250 0 0 {name=MJ5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2030 -250 0 0 {name=l79 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 2110 -250 2 0 {name=l80 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2070 190 0 0 {name=MI5 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2030 190 0 0 {name=l81 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 2110 190 2 0 {name=l82 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2150 -100 0 0 {name=w83 sig_type=std_logic lab=tb5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -100 0 0 {name=MS5 l=0.13u w=7.54u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 -100 2 0 {name=l84 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 60 0 0 {name=MC5 l=0.13u w=15.06u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2280 60 2 0 {name=l85 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 10 2 0 {name=l86 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2260 110 2 0 {name=l87 sig_type=std_logic lab=vss}
C {devices/lab_wire.sym} 2220 -20 0 0 {name=w88 sig_type=std_logic lab=k5}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -250 0 0 {name=MPB l=0.13u w=6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 -250 2 0 {name=l89 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2500 190 0 0 {name=MNB l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2540 190 2 0 {name=l90 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2440 -170 0 0 {name=l91 sig_type=std_logic lab=x}
C {sg13g2_pr/sg13_lv_nmos.sym} 2750 -100 0 0 {name=MSY3 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2710 -100 0 0 {name=l92 sig_type=std_logic lab=t3}
C {devices/lab_pin.sym} 2790 -100 2 0 {name=l93 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 2750 60 0 0 {name=MCY3 l=0.13u w=2.4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 2790 60 2 0 {name=l94 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2770 110 2 0 {name=l95 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2770 10 2 0 {name=l96 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 2740 -20 0 0 {name=w97 sig_type=std_logic lab=ky3}
C {sg13g2_pr/sg13_lv_nmos.sym} 3010 -100 0 0 {name=MSY4 l=0.13u w=1.28u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2970 -100 0 0 {name=l98 sig_type=std_logic lab=t4}
C {devices/lab_pin.sym} 3050 -100 2 0 {name=l99 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3010 60 0 0 {name=MCY4 l=0.13u w=2.57u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3050 60 2 0 {name=l100 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3030 110 2 0 {name=l101 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3030 10 2 0 {name=l102 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3000 -20 0 0 {name=w103 sig_type=std_logic lab=ky4}
C {sg13g2_pr/sg13_lv_nmos.sym} 3270 -100 0 0 {name=MSY5 l=0.13u w=3.93u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3230 -100 0 0 {name=l104 sig_type=std_logic lab=t5}
C {devices/lab_pin.sym} 3310 -100 2 0 {name=l105 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 3270 60 0 0 {name=MCY5 l=0.13u w=7.85u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3310 60 2 0 {name=l106 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3290 110 2 0 {name=l107 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3290 10 2 0 {name=l108 sig_type=std_logic lab=vdd}
C {devices/lab_wire.sym} 3260 -20 0 0 {name=w109 sig_type=std_logic lab=ky5}
C {devices/lab_pin.sym} 3340 -170 2 0 {name=l110 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 3400 -250 0 0 {name=MP6 l=0.13u w=3.39u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3440 -250 2 0 {name=l111 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3420 -200 2 0 {name=l112 sig_type=std_logic lab=tm}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 190 0 0 {name=MN6 l=0.13u w=1.69u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3440 190 2 0 {name=l113 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 140 2 0 {name=l114 sig_type=std_logic lab=tm}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 -250 0 0 {name=MP8 l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3610 -250 0 0 {name=l115 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 3690 -250 2 0 {name=l116 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3670 -200 2 0 {name=l117 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 190 0 0 {name=MN8 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3610 190 0 0 {name=l118 sig_type=std_logic lab=tm}
C {devices/lab_pin.sym} 3690 190 2 0 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3670 140 2 0 {name=l120 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 -250 0 0 {name=MP13 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 -250 0 0 {name=l121 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 3940 -250 2 0 {name=l122 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 -200 2 0 {name=l123 sig_type=std_logic lab=ct}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 190 0 0 {name=MN13 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 190 0 0 {name=l124 sig_type=std_logic lab=cb}
C {devices/lab_pin.sym} 3940 190 2 0 {name=l125 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 140 2 0 {name=l126 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 3300 480 0 0 {name=l127 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3300 1100 0 0 {name=l128 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 3400 790 0 0 {name=MN7 l=0.13u w=1.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3360 790 0 0 {name=l129 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3440 790 2 0 {name=l130 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3420 740 2 0 {name=l131 sig_type=std_logic lab=y}
C {devices/lab_pin.sym} 3420 840 2 0 {name=l132 sig_type=std_logic lab=cm}
C {sg13g2_pr/sg13_lv_pmos.sym} 3530 790 0 0 {name=MP7 l=0.13u w=2.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3490 790 0 0 {name=l133 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3570 790 2 0 {name=l134 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3550 840 2 0 {name=l135 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 3550 740 2 0 {name=l136 sig_type=std_logic lab=y}
C {sg13g2_pr/sg13_lv_pmos.sym} 3650 630 0 0 {name=MP9 l=0.13u w=5.85u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3610 630 0 0 {name=l137 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 3690 630 2 0 {name=l138 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3670 680 2 0 {name=l139 sig_type=std_logic lab=cb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3650 950 0 0 {name=MN9 l=0.13u w=3.2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3610 950 0 0 {name=l140 sig_type=std_logic lab=cm}
C {devices/lab_pin.sym} 3690 950 2 0 {name=l141 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3670 900 2 0 {name=l142 sig_type=std_logic lab=cb}
C {sg13g2_pr/sg13_lv_pmos.sym} 3900 630 0 0 {name=MP12 l=0.13u w=1.2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 630 0 0 {name=l143 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 3940 630 2 0 {name=l144 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 3920 680 2 0 {name=l145 sig_type=std_logic lab=cb}
C {sg13g2_pr/sg13_lv_nmos.sym} 3900 950 0 0 {name=MN12 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3860 950 0 0 {name=l146 sig_type=std_logic lab=ct}
C {devices/lab_pin.sym} 3940 950 2 0 {name=l147 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 3920 900 2 0 {name=l148 sig_type=std_logic lab=cb}
C {devices/opin.sym} 4360 -60 0 0 {name=p149 lab=ct}
C {devices/lab_pin.sym} 4300 -60 0 0 {name=l150 sig_type=std_logic lab=ct}
C {devices/opin.sym} 4360 0 0 0 {name=p151 lab=cb}
C {devices/lab_pin.sym} 4300 0 0 0 {name=l152 sig_type=std_logic lab=cb}
T {gated inverter: x = NAND(c, en)} -60 -520 0 0 0.3 0.3 {}
T {MP4 6 um: x restored
between edges
MP1 0.3 um: x high
when disabled} -80 -150 0 0 0.25 0.25 {}
T {MN4 3.5 um / MN1 14 um:
the foot wide, x falls fast} 60 90 0 0 0.25 0.25 {}
T {trim bank on x, bit i: inverter MJi/MIi 0.3 um gives tb_i; pMOS switch MSi from x to k_i, on from VDD down to about |Vtp|,
so k_i starts every edge at VDD (no memory of the last one); nMOS gate cap MCi on k_i, large while k_i > Vtn;
switch half its cap's width (one RC per bit); caps fitted in periodic operation on the extraction (benches/trim.sp)} 400 -560 0 0 0.25 0.25 {}
T {MC: 0.72 1.03 2.63 1.88 7.86 15.06 um
MS: 0.36 0.52 1.32 0.94 3.93 7.54 um
(bits 3 to 5 split with the y half)} 400 240 0 0 0.25 0.25 {}
T {buffer y = NOT x:
MPB 6 / MNB 3 um,
drives the split} 2460 -140 0 0 0.25 0.25 {}
T {y half of bits 3 to 5: nMOS switch MSYi from y
to ky_i, pMOS gate cap MCYi: its rise/fall error
is the opposite of the x half's, so each split
bit moves both out edges alike (F14)
MCY 2.4 2.57 7.85 / MSY 1.2 1.28 3.93 um} 2730 -400 0 0 0.25 0.25 {}
T {matched split (F5): ct = two inverters, cb = pass gate + inverter} 3360 -520 0 0 0.3 0.3 {}
T {MN6 1.69 / MP6 3.39 um: sized on the
extracted ct/cb loads (skew <= 2 ps, F5)
MN8 3 / MP8 6 um: ct
MN13 0.6 / MP13 1.2 um:
cross inverter cb -> ct} 3960 -180 0 0 0.25 0.25 {}
T {MN7 1.15 / MP7 2.3 um: pass gate, always on,
its delay matches the ct path's first stage
MN9 3.2 / MP9 5.85 um: cb
MN12 0.6 / MP12 1.2 um: cross inverter ct -> cb} 3960 700 0 0 0.25 0.25 {}
