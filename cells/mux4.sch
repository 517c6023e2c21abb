v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
N 100 10 220 10 {lab=c0}
N 140 30 220 30 {lab=en}
N 100 50 220 50 {lab=t0_5}
N 100 70 220 70 {lab=t0_4}
N 100 90 220 90 {lab=t0_3}
N 100 110 220 110 {lab=t0_2}
N 100 130 220 130 {lab=t0_1}
N 100 150 220 150 {lab=t0_0}
N 140 170 220 170 {lab=ct0}
N 140 190 220 190 {lab=cb0}
N 140 210 220 210 {lab=vdd}
N 140 230 220 230 {lab=vss}
N 100 410 220 410 {lab=c1}
N 140 430 220 430 {lab=en}
N 100 450 220 450 {lab=t1_5}
N 100 470 220 470 {lab=t1_4}
N 100 490 220 490 {lab=t1_3}
N 100 510 220 510 {lab=t1_2}
N 100 530 220 530 {lab=t1_1}
N 100 550 220 550 {lab=t1_0}
N 140 570 220 570 {lab=ct1}
N 140 590 220 590 {lab=cb1}
N 140 610 220 610 {lab=vdd}
N 140 630 220 630 {lab=vss}
N 100 810 220 810 {lab=c2}
N 140 830 220 830 {lab=en}
N 100 850 220 850 {lab=t2_5}
N 100 870 220 870 {lab=t2_4}
N 100 890 220 890 {lab=t2_3}
N 100 910 220 910 {lab=t2_2}
N 100 930 220 930 {lab=t2_1}
N 100 950 220 950 {lab=t2_0}
N 140 970 220 970 {lab=ct2}
N 140 990 220 990 {lab=cb2}
N 140 1010 220 1010 {lab=vdd}
N 140 1030 220 1030 {lab=vss}
N 100 1210 220 1210 {lab=c3}
N 140 1230 220 1230 {lab=en}
N 100 1250 220 1250 {lab=t3_5}
N 100 1270 220 1270 {lab=t3_4}
N 100 1290 220 1290 {lab=t3_3}
N 100 1310 220 1310 {lab=t3_2}
N 100 1330 220 1330 {lab=t3_1}
N 100 1350 220 1350 {lab=t3_0}
N 140 1370 220 1370 {lab=ct3}
N 140 1390 220 1390 {lab=cb3}
N 140 1410 220 1410 {lab=vdd}
N 140 1430 220 1430 {lab=vss}
N 900 -640 2120 -640 {lab=vdd}
N 900 -240 2120 -240 {lab=vss}
N 1060 -550 1060 -640 {lab=vdd}
N 1060 -520 1120 -520 {lab=vdd}
N 1120 -520 1120 -640 {lab=vdd}
N 1060 -330 1060 -240 {lab=vss}
N 1060 -360 1120 -360 {lab=vss}
N 1120 -360 1120 -240 {lab=vss}
N 1060 -490 1060 -390 {lab=enb}
N 1000 -520 1000 -360 {lab=en}
N 1000 -520 1020 -520 {lab=en}
N 1000 -360 1020 -360 {lab=en}
N 960 -440 1000 -440 {lab=en}
N 1060 -440 1100 -440 {lab=enb}
N 1300 -550 1300 -640 {lab=vdd}
N 1300 -520 1360 -520 {lab=vdd}
N 1360 -520 1360 -640 {lab=vdd}
N 1300 -330 1300 -240 {lab=vss}
N 1300 -360 1360 -360 {lab=vss}
N 1360 -360 1360 -240 {lab=vss}
N 1300 -490 1300 -390 {lab=qb0}
N 1240 -520 1240 -360 {lab=q0}
N 1240 -520 1260 -520 {lab=q0}
N 1240 -360 1260 -360 {lab=q0}
N 1200 -440 1240 -440 {lab=q0}
N 1300 -440 1340 -440 {lab=qb0}
N 1540 -550 1540 -640 {lab=vdd}
N 1540 -520 1600 -520 {lab=vdd}
N 1600 -520 1600 -640 {lab=vdd}
N 1540 -330 1540 -240 {lab=vss}
N 1540 -360 1600 -360 {lab=vss}
N 1600 -360 1600 -240 {lab=vss}
N 1540 -490 1540 -390 {lab=qb1}
N 1480 -520 1480 -360 {lab=q1}
N 1480 -520 1500 -520 {lab=q1}
N 1480 -360 1500 -360 {lab=q1}
N 1440 -440 1480 -440 {lab=q1}
N 1540 -440 1580 -440 {lab=qb1}
N 1780 -550 1780 -640 {lab=vdd}
N 1780 -520 1840 -520 {lab=vdd}
N 1840 -520 1840 -640 {lab=vdd}
N 1780 -330 1780 -240 {lab=vss}
N 1780 -360 1840 -360 {lab=vss}
N 1840 -360 1840 -240 {lab=vss}
N 1780 -490 1780 -390 {lab=qb2}
N 1720 -520 1720 -360 {lab=q2}
N 1720 -520 1740 -520 {lab=q2}
N 1720 -360 1740 -360 {lab=q2}
N 1680 -440 1720 -440 {lab=q2}
N 1780 -440 1820 -440 {lab=qb2}
N 2020 -550 2020 -640 {lab=vdd}
N 2020 -520 2080 -520 {lab=vdd}
N 2080 -520 2080 -640 {lab=vdd}
N 2020 -330 2020 -240 {lab=vss}
N 2020 -360 2080 -360 {lab=vss}
N 2080 -360 2080 -240 {lab=vss}
N 2020 -490 2020 -390 {lab=qb3}
N 1960 -520 1960 -360 {lab=q3}
N 1960 -520 1980 -520 {lab=q3}
N 1960 -360 1980 -360 {lab=q3}
N 1920 -440 1960 -440 {lab=q3}
N 2020 -440 2060 -440 {lab=qb3}
N 2120 -640 4200 -640 {lab=vdd}
N 2120 -240 4200 -240 {lab=vss}
N 2420 -550 2420 -640 {lab=vdd}
N 2420 -520 2480 -520 {lab=vdd}
N 2480 -520 2480 -640 {lab=vdd}
N 2420 -330 2420 -240 {lab=vss}
N 2420 -360 2480 -360 {lab=vss}
N 2480 -360 2480 -240 {lab=vss}
N 2420 -490 2420 -390 {lab=pn0}
N 2360 -520 2360 -360 {lab=p0}
N 2360 -520 2380 -520 {lab=p0}
N 2360 -360 2380 -360 {lab=p0}
N 2320 -440 2360 -440 {lab=p0}
N 2420 -440 2600 -440 {lab=pn0}
N 2660 -550 2660 -640 {lab=vdd}
N 2660 -520 2720 -520 {lab=vdd}
N 2720 -520 2720 -640 {lab=vdd}
N 2660 -330 2660 -240 {lab=vss}
N 2660 -360 2720 -360 {lab=vss}
N 2720 -360 2720 -240 {lab=vss}
N 2660 -490 2660 -390 {lab=pd0}
N 2600 -520 2600 -360 {lab=pn0}
N 2600 -520 2620 -520 {lab=pn0}
N 2600 -360 2620 -360 {lab=pn0}
N 2660 -440 2700 -440 {lab=pd0}
N 2900 -550 2900 -640 {lab=vdd}
N 2900 -520 2960 -520 {lab=vdd}
N 2960 -520 2960 -640 {lab=vdd}
N 2900 -330 2900 -240 {lab=vss}
N 2900 -360 2960 -360 {lab=vss}
N 2960 -360 2960 -240 {lab=vss}
N 2900 -490 2900 -390 {lab=pn1}
N 2840 -520 2840 -360 {lab=p1}
N 2840 -520 2860 -520 {lab=p1}
N 2840 -360 2860 -360 {lab=p1}
N 2800 -440 2840 -440 {lab=p1}
N 2900 -440 3080 -440 {lab=pn1}
N 3140 -550 3140 -640 {lab=vdd}
N 3140 -520 3200 -520 {lab=vdd}
N 3200 -520 3200 -640 {lab=vdd}
N 3140 -330 3140 -240 {lab=vss}
N 3140 -360 3200 -360 {lab=vss}
N 3200 -360 3200 -240 {lab=vss}
N 3140 -490 3140 -390 {lab=pd1}
N 3080 -520 3080 -360 {lab=pn1}
N 3080 -520 3100 -520 {lab=pn1}
N 3080 -360 3100 -360 {lab=pn1}
N 3140 -440 3180 -440 {lab=pd1}
N 3380 -550 3380 -640 {lab=vdd}
N 3380 -520 3440 -520 {lab=vdd}
N 3440 -520 3440 -640 {lab=vdd}
N 3380 -330 3380 -240 {lab=vss}
N 3380 -360 3440 -360 {lab=vss}
N 3440 -360 3440 -240 {lab=vss}
N 3380 -490 3380 -390 {lab=pn2}
N 3320 -520 3320 -360 {lab=p2}
N 3320 -520 3340 -520 {lab=p2}
N 3320 -360 3340 -360 {lab=p2}
N 3280 -440 3320 -440 {lab=p2}
N 3380 -440 3560 -440 {lab=pn2}
N 3620 -550 3620 -640 {lab=vdd}
N 3620 -520 3680 -520 {lab=vdd}
N 3680 -520 3680 -640 {lab=vdd}
N 3620 -330 3620 -240 {lab=vss}
N 3620 -360 3680 -360 {lab=vss}
N 3680 -360 3680 -240 {lab=vss}
N 3620 -490 3620 -390 {lab=pd2}
N 3560 -520 3560 -360 {lab=pn2}
N 3560 -520 3580 -520 {lab=pn2}
N 3560 -360 3580 -360 {lab=pn2}
N 3620 -440 3660 -440 {lab=pd2}
N 3860 -550 3860 -640 {lab=vdd}
N 3860 -520 3920 -520 {lab=vdd}
N 3920 -520 3920 -640 {lab=vdd}
N 3860 -330 3860 -240 {lab=vss}
N 3860 -360 3920 -360 {lab=vss}
N 3920 -360 3920 -240 {lab=vss}
N 3860 -490 3860 -390 {lab=pn3}
N 3800 -520 3800 -360 {lab=p3}
N 3800 -520 3820 -520 {lab=p3}
N 3800 -360 3820 -360 {lab=p3}
N 3760 -440 3800 -440 {lab=p3}
N 3860 -440 4040 -440 {lab=pn3}
N 4100 -550 4100 -640 {lab=vdd}
N 4100 -520 4160 -520 {lab=vdd}
N 4160 -520 4160 -640 {lab=vdd}
N 4100 -330 4100 -240 {lab=vss}
N 4100 -360 4160 -360 {lab=vss}
N 4160 -360 4160 -240 {lab=vss}
N 4100 -490 4100 -390 {lab=pd3}
N 4040 -520 4040 -360 {lab=pn3}
N 4040 -520 4060 -520 {lab=pn3}
N 4040 -360 4060 -360 {lab=pn3}
N 4100 -440 4140 -440 {lab=pd3}
N 940 0 2160 0 {lab=vdd}
N 940 760 2160 760 {lab=vss}
N 1020 70 1020 0 {lab=vdd}
N 1020 130 1020 170 {lab=mqa0}
N 1020 230 1020 270 {lab=mqb0}
N 1020 330 1020 430 {lab=out}
N 1020 490 1020 530 {lab=nqb0}
N 1020 590 1020 630 {lab=nqa0}
N 1020 690 1020 760 {lab=vss}
N 1020 100 1080 100 {lab=vdd}
N 1020 200 1080 200 {lab=vdd}
N 1020 300 1080 300 {lab=vdd}
N 1080 300 1080 0 {lab=vdd}
N 1020 460 1080 460 {lab=vss}
N 1020 560 1080 560 {lab=vss}
N 1020 660 1080 660 {lab=vss}
N 1080 460 1080 760 {lab=vss}
N 960 100 980 100 {lab=cb0}
N 960 200 980 200 {lab=ct1}
N 960 300 980 300 {lab=qb0}
N 960 460 980 460 {lab=qb0}
N 960 560 980 560 {lab=cb1}
N 960 660 980 660 {lab=ct0}
N 1220 70 1220 0 {lab=vdd}
N 1220 130 1220 170 {lab=mqa1}
N 1220 230 1220 270 {lab=mqb1}
N 1220 330 1220 430 {lab=out}
N 1220 490 1220 530 {lab=nqb1}
N 1220 590 1220 630 {lab=nqa1}
N 1220 690 1220 760 {lab=vss}
N 1220 100 1280 100 {lab=vdd}
N 1220 200 1280 200 {lab=vdd}
N 1220 300 1280 300 {lab=vdd}
N 1280 300 1280 0 {lab=vdd}
N 1220 460 1280 460 {lab=vss}
N 1220 560 1280 560 {lab=vss}
N 1220 660 1280 660 {lab=vss}
N 1280 460 1280 760 {lab=vss}
N 1160 100 1180 100 {lab=cb1}
N 1160 200 1180 200 {lab=ct2}
N 1160 300 1180 300 {lab=qb1}
N 1160 460 1180 460 {lab=qb1}
N 1160 560 1180 560 {lab=cb2}
N 1160 660 1180 660 {lab=ct1}
N 1420 70 1420 0 {lab=vdd}
N 1420 130 1420 170 {lab=mqa2}
N 1420 230 1420 270 {lab=mqb2}
N 1420 330 1420 430 {lab=out}
N 1420 490 1420 530 {lab=nqb2}
N 1420 590 1420 630 {lab=nqa2}
N 1420 690 1420 760 {lab=vss}
N 1420 100 1480 100 {lab=vdd}
N 1420 200 1480 200 {lab=vdd}
N 1420 300 1480 300 {lab=vdd}
N 1480 300 1480 0 {lab=vdd}
N 1420 460 1480 460 {lab=vss}
N 1420 560 1480 560 {lab=vss}
N 1420 660 1480 660 {lab=vss}
N 1480 460 1480 760 {lab=vss}
N 1360 100 1380 100 {lab=cb2}
N 1360 200 1380 200 {lab=ct3}
N 1360 300 1380 300 {lab=qb2}
N 1360 460 1380 460 {lab=qb2}
N 1360 560 1380 560 {lab=cb3}
N 1360 660 1380 660 {lab=ct2}
N 1620 70 1620 0 {lab=vdd}
N 1620 130 1620 170 {lab=mqa3}
N 1620 230 1620 270 {lab=mqb3}
N 1620 330 1620 430 {lab=out}
N 1620 490 1620 530 {lab=nqb3}
N 1620 590 1620 630 {lab=nqa3}
N 1620 690 1620 760 {lab=vss}
N 1620 100 1680 100 {lab=vdd}
N 1620 200 1680 200 {lab=vdd}
N 1620 300 1680 300 {lab=vdd}
N 1680 300 1680 0 {lab=vdd}
N 1620 460 1680 460 {lab=vss}
N 1620 560 1680 560 {lab=vss}
N 1620 660 1680 660 {lab=vss}
N 1680 460 1680 760 {lab=vss}
N 1560 100 1580 100 {lab=cb3}
N 1560 200 1580 200 {lab=ct0}
N 1560 300 1580 300 {lab=qb3}
N 1560 460 1580 460 {lab=qb3}
N 1560 560 1580 560 {lab=cb0}
N 1560 660 1580 660 {lab=ct3}
N 1020 380 1220 380 {lab=out}
N 1220 380 1420 380 {lab=out}
N 1420 380 1620 380 {lab=out}
N 1620 380 1820 380 {lab=out}
N 1820 380 1960 380 {lab=out}
N 1960 380 2100 380 {lab=out}
N 1820 430 1820 380 {lab=out}
N 1820 490 1820 760 {lab=vss}
N 1820 460 1880 460 {lab=vss}
N 1880 460 1880 760 {lab=vss}
N 1760 460 1780 460 {lab=enb}
N 940 1000 2160 1000 {lab=vdd}
N 940 1760 2160 1760 {lab=vss}
N 1020 1070 1020 1000 {lab=vdd}
N 1020 1130 1020 1170 {lab=mpa0}
N 1020 1230 1020 1270 {lab=mpb0}
N 1020 1330 1020 1430 {lab=outp}
N 1020 1490 1020 1530 {lab=npb0}
N 1020 1590 1020 1630 {lab=npa0}
N 1020 1690 1020 1760 {lab=vss}
N 1020 1100 1080 1100 {lab=vdd}
N 1020 1200 1080 1200 {lab=vdd}
N 1020 1300 1080 1300 {lab=vdd}
N 1080 1300 1080 1000 {lab=vdd}
N 1020 1460 1080 1460 {lab=vss}
N 1020 1560 1080 1560 {lab=vss}
N 1020 1660 1080 1660 {lab=vss}
N 1080 1460 1080 1760 {lab=vss}
N 960 1100 980 1100 {lab=cb0}
N 960 1200 980 1200 {lab=ct1}
N 960 1300 980 1300 {lab=pd0}
N 960 1460 980 1460 {lab=pd0}
N 960 1560 980 1560 {lab=cb1}
N 960 1660 980 1660 {lab=ct0}
N 1220 1070 1220 1000 {lab=vdd}
N 1220 1130 1220 1170 {lab=mpa1}
N 1220 1230 1220 1270 {lab=mpb1}
N 1220 1330 1220 1430 {lab=outp}
N 1220 1490 1220 1530 {lab=npb1}
N 1220 1590 1220 1630 {lab=npa1}
N 1220 1690 1220 1760 {lab=vss}
N 1220 1100 1280 1100 {lab=vdd}
N 1220 1200 1280 1200 {lab=vdd}
N 1220 1300 1280 1300 {lab=vdd}
N 1280 1300 1280 1000 {lab=vdd}
N 1220 1460 1280 1460 {lab=vss}
N 1220 1560 1280 1560 {lab=vss}
N 1220 1660 1280 1660 {lab=vss}
N 1280 1460 1280 1760 {lab=vss}
N 1160 1100 1180 1100 {lab=cb1}
N 1160 1200 1180 1200 {lab=ct2}
N 1160 1300 1180 1300 {lab=pd1}
N 1160 1460 1180 1460 {lab=pd1}
N 1160 1560 1180 1560 {lab=cb2}
N 1160 1660 1180 1660 {lab=ct1}
N 1420 1070 1420 1000 {lab=vdd}
N 1420 1130 1420 1170 {lab=mpa2}
N 1420 1230 1420 1270 {lab=mpb2}
N 1420 1330 1420 1430 {lab=outp}
N 1420 1490 1420 1530 {lab=npb2}
N 1420 1590 1420 1630 {lab=npa2}
N 1420 1690 1420 1760 {lab=vss}
N 1420 1100 1480 1100 {lab=vdd}
N 1420 1200 1480 1200 {lab=vdd}
N 1420 1300 1480 1300 {lab=vdd}
N 1480 1300 1480 1000 {lab=vdd}
N 1420 1460 1480 1460 {lab=vss}
N 1420 1560 1480 1560 {lab=vss}
N 1420 1660 1480 1660 {lab=vss}
N 1480 1460 1480 1760 {lab=vss}
N 1360 1100 1380 1100 {lab=cb2}
N 1360 1200 1380 1200 {lab=ct3}
N 1360 1300 1380 1300 {lab=pd2}
N 1360 1460 1380 1460 {lab=pd2}
N 1360 1560 1380 1560 {lab=cb3}
N 1360 1660 1380 1660 {lab=ct2}
N 1620 1070 1620 1000 {lab=vdd}
N 1620 1130 1620 1170 {lab=mpa3}
N 1620 1230 1620 1270 {lab=mpb3}
N 1620 1330 1620 1430 {lab=outp}
N 1620 1490 1620 1530 {lab=npb3}
N 1620 1590 1620 1630 {lab=npa3}
N 1620 1690 1620 1760 {lab=vss}
N 1620 1100 1680 1100 {lab=vdd}
N 1620 1200 1680 1200 {lab=vdd}
N 1620 1300 1680 1300 {lab=vdd}
N 1680 1300 1680 1000 {lab=vdd}
N 1620 1460 1680 1460 {lab=vss}
N 1620 1560 1680 1560 {lab=vss}
N 1620 1660 1680 1660 {lab=vss}
N 1680 1460 1680 1760 {lab=vss}
N 1560 1100 1580 1100 {lab=cb3}
N 1560 1200 1580 1200 {lab=ct0}
N 1560 1300 1580 1300 {lab=pd3}
N 1560 1460 1580 1460 {lab=pd3}
N 1560 1560 1580 1560 {lab=cb0}
N 1560 1660 1580 1660 {lab=ct3}
N 1020 1380 1220 1380 {lab=outp}
N 1220 1380 1420 1380 {lab=outp}
N 1420 1380 1620 1380 {lab=outp}
N 1620 1380 1820 1380 {lab=outp}
N 1820 1380 1960 1380 {lab=outp}
N 1960 1380 2100 1380 {lab=outp}
N 1820 1430 1820 1380 {lab=outp}
N 1820 1490 1820 1760 {lab=vss}
N 1820 1460 1880 1460 {lab=vss}
N 1880 1460 1880 1760 {lab=vss}
N 1760 1460 1780 1460 {lab=enb}
C {devices/ipin.sym} 1920 -440 0 0 {name=p1 lab=q3}
C {devices/ipin.sym} 1680 -440 0 0 {name=p2 lab=q2}
C {devices/ipin.sym} 1440 -440 0 0 {name=p3 lab=q1}
C {devices/ipin.sym} 1200 -440 0 0 {name=p4 lab=q0}
C {devices/ipin.sym} 3760 -440 0 0 {name=p5 lab=p3}
C {devices/lab_pin.sym} 1560 1100 0 0 {name=l80 lab=cb3}
C {devices/ipin.sym} 3280 -440 0 0 {name=p6 lab=p2}
C {devices/lab_pin.sym} 1360 1100 0 0 {name=l81 lab=cb2}
C {devices/ipin.sym} 2800 -440 0 0 {name=p7 lab=p1}
C {devices/lab_pin.sym} 1160 1100 0 0 {name=l82 lab=cb1}
C {devices/ipin.sym} 2320 -440 0 0 {name=p8 lab=p0}
C {devices/lab_pin.sym} 960 1100 0 0 {name=l83 lab=cb0}
C {devices/ipin.sym} 100 10 0 0 {name=p9 lab=c0}
C {devices/ipin.sym} 100 410 0 0 {name=p10 lab=c1}
C {devices/ipin.sym} 100 810 0 0 {name=p11 lab=c2}
C {devices/ipin.sym} 100 1210 0 0 {name=p12 lab=c3}
C {devices/ipin.sym} 100 50 0 0 {name=p13 lab=t0_5}
C {devices/ipin.sym} 100 70 0 0 {name=p14 lab=t0_4}
C {devices/ipin.sym} 100 90 0 0 {name=p15 lab=t0_3}
C {devices/ipin.sym} 100 110 0 0 {name=p16 lab=t0_2}
C {devices/ipin.sym} 100 130 0 0 {name=p17 lab=t0_1}
C {devices/ipin.sym} 100 150 0 0 {name=p18 lab=t0_0}
C {devices/ipin.sym} 100 450 0 0 {name=p19 lab=t1_5}
C {devices/ipin.sym} 100 470 0 0 {name=p20 lab=t1_4}
C {devices/ipin.sym} 100 490 0 0 {name=p21 lab=t1_3}
C {devices/ipin.sym} 100 510 0 0 {name=p22 lab=t1_2}
C {devices/ipin.sym} 100 530 0 0 {name=p23 lab=t1_1}
C {devices/ipin.sym} 100 550 0 0 {name=p24 lab=t1_0}
C {devices/ipin.sym} 100 850 0 0 {name=p25 lab=t2_5}
C {devices/ipin.sym} 100 870 0 0 {name=p26 lab=t2_4}
C {devices/ipin.sym} 100 890 0 0 {name=p27 lab=t2_3}
C {devices/ipin.sym} 100 910 0 0 {name=p28 lab=t2_2}
C {devices/ipin.sym} 100 930 0 0 {name=p29 lab=t2_1}
C {devices/ipin.sym} 100 950 0 0 {name=p30 lab=t2_0}
C {devices/ipin.sym} 100 1250 0 0 {name=p31 lab=t3_5}
C {devices/ipin.sym} 100 1270 0 0 {name=p32 lab=t3_4}
C {devices/ipin.sym} 100 1290 0 0 {name=p33 lab=t3_3}
C {devices/ipin.sym} 100 1310 0 0 {name=p34 lab=t3_2}
C {devices/ipin.sym} 100 1330 0 0 {name=p35 lab=t3_1}
C {devices/ipin.sym} 100 1350 0 0 {name=p36 lab=t3_0}
C {devices/ipin.sym} 960 -440 0 0 {name=p37 lab=en}
C {devices/opin.sym} 2100 380 0 0 {name=p38 lab=out}
C {devices/opin.sym} 2100 1380 0 0 {name=p39 lab=outp}
C {devices/iopin.sym} 940 0 2 0 {name=p40 lab=vdd}
C {devices/iopin.sym} 940 760 2 0 {name=p41 lab=vss}
C {trimph.sym} 300 0 0 0 {name=x0}
C {devices/lab_pin.sym} 140 30 0 0 {name=l1 lab=en}
C {devices/lab_pin.sym} 140 170 0 0 {name=l2 lab=ct0}
C {devices/lab_pin.sym} 140 190 0 0 {name=l3 lab=cb0}
C {devices/lab_pin.sym} 140 210 0 0 {name=l4 lab=vdd}
C {devices/lab_pin.sym} 140 230 0 0 {name=l5 lab=vss}
C {trimph.sym} 300 400 0 0 {name=x1}
C {devices/lab_pin.sym} 140 430 0 0 {name=l6 lab=en}
C {devices/lab_pin.sym} 140 570 0 0 {name=l7 lab=ct1}
C {devices/lab_pin.sym} 140 590 0 0 {name=l8 lab=cb1}
C {devices/lab_pin.sym} 140 610 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} 140 630 0 0 {name=l10 lab=vss}
C {trimph.sym} 300 800 0 0 {name=x2}
C {devices/lab_pin.sym} 140 830 0 0 {name=l11 lab=en}
C {devices/lab_pin.sym} 140 970 0 0 {name=l12 lab=ct2}
C {devices/lab_pin.sym} 140 990 0 0 {name=l13 lab=cb2}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l14 lab=vdd}
C {devices/lab_pin.sym} 140 1030 0 0 {name=l15 lab=vss}
C {trimph.sym} 300 1200 0 0 {name=x3}
C {devices/lab_pin.sym} 140 1230 0 0 {name=l16 lab=en}
C {devices/lab_pin.sym} 140 1370 0 0 {name=l17 lab=ct3}
C {devices/lab_pin.sym} 140 1390 0 0 {name=l18 lab=cb3}
C {devices/lab_pin.sym} 140 1410 0 0 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 140 1430 0 0 {name=l20 lab=vss}
C {devices/lab_pin.sym} 900 -640 0 0 {name=l21 lab=vdd}
C {devices/lab_pin.sym} 900 -240 0 0 {name=l22 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1040 -520 0 0 {name=MPe l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -360 0 0 {name=MNe l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1100 -440 2 0 {name=l23 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1280 -520 0 0 {name=MPi0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1280 -360 0 0 {name=MNi0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1340 -440 2 0 {name=l24 lab=qb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -520 0 0 {name=MPi1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -360 0 0 {name=MNi1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1580 -440 2 0 {name=l25 lab=qb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1760 -520 0 0 {name=MPi2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1760 -360 0 0 {name=MNi2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1820 -440 2 0 {name=l26 lab=qb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2000 -520 0 0 {name=MPi3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2000 -360 0 0 {name=MNi3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2060 -440 2 0 {name=l27 lab=qb3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -520 0 0 {name=MPj0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -360 0 0 {name=MNj0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -520 0 0 {name=MPk0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2640 -360 0 0 {name=MNk0 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2700 -440 2 0 {name=l84 lab=pd0}
C {sg13g2_pr/sg13_lv_pmos.sym} 2880 -520 0 0 {name=MPj1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -360 0 0 {name=MNj1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3120 -520 0 0 {name=MPk1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3120 -360 0 0 {name=MNk1 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3180 -440 2 0 {name=l85 lab=pd1}
C {sg13g2_pr/sg13_lv_pmos.sym} 3360 -520 0 0 {name=MPj2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3360 -360 0 0 {name=MNj2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3600 -520 0 0 {name=MPk2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 -360 0 0 {name=MNk2 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3660 -440 2 0 {name=l86 lab=pd2}
C {sg13g2_pr/sg13_lv_pmos.sym} 3840 -520 0 0 {name=MPj3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3840 -360 0 0 {name=MNj3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4080 -520 0 0 {name=MPk3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4080 -360 0 0 {name=MNk3 l=0.13u w=1.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4140 -440 2 0 {name=l87 lab=pd3}
C {devices/lab_wire.sym} 2520 -440 0 0 {name=p42 sig_type=std_logic lab=pn0}
C {devices/lab_wire.sym} 3000 -440 0 0 {name=p43 sig_type=std_logic lab=pn1}
C {devices/lab_wire.sym} 3480 -440 0 0 {name=p44 sig_type=std_logic lab=pn2}
C {devices/lab_wire.sym} 3960 -440 0 0 {name=p45 sig_type=std_logic lab=pn3}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 100 0 0 {name=MPqa0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPqb0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPqc0 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 460 0 0 {name=MNqc0 l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=MNqb0 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 660 0 0 {name=MNqa0 l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 100 0 0 {name=l28 lab=cb0}
C {devices/lab_pin.sym} 960 200 0 0 {name=l29 lab=ct1}
C {devices/lab_pin.sym} 960 300 0 0 {name=l30 lab=qb0}
C {devices/lab_pin.sym} 960 460 0 0 {name=l31 lab=qb0}
C {devices/lab_pin.sym} 960 560 0 0 {name=l32 lab=cb1}
C {devices/lab_pin.sym} 960 660 0 0 {name=l33 lab=ct0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 100 0 0 {name=MPqa1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPqb1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPqc1 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 460 0 0 {name=MNqc1 l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MNqb1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 660 0 0 {name=MNqa1 l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 100 0 0 {name=l34 lab=cb1}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l35 lab=ct2}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l36 lab=qb1}
C {devices/lab_pin.sym} 1160 460 0 0 {name=l37 lab=qb1}
C {devices/lab_pin.sym} 1160 560 0 0 {name=l38 lab=cb2}
C {devices/lab_pin.sym} 1160 660 0 0 {name=l39 lab=ct1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 100 0 0 {name=MPqa2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPqb2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPqc2 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 460 0 0 {name=MNqc2 l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=MNqb2 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 660 0 0 {name=MNqa2 l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 100 0 0 {name=l40 lab=cb2}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l41 lab=ct3}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l42 lab=qb2}
C {devices/lab_pin.sym} 1360 460 0 0 {name=l43 lab=qb2}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l44 lab=cb3}
C {devices/lab_pin.sym} 1360 660 0 0 {name=l45 lab=ct2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 100 0 0 {name=MPqa3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPqb3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPqc3 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=MNqc3 l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=MNqb3 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 660 0 0 {name=MNqa3 l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 100 0 0 {name=l46 lab=cb3}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l47 lab=ct0}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l48 lab=qb3}
C {devices/lab_pin.sym} 1560 460 0 0 {name=l49 lab=qb3}
C {devices/lab_pin.sym} 1560 560 0 0 {name=l50 lab=cb0}
C {devices/lab_pin.sym} 1560 660 0 0 {name=l51 lab=ct3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 460 0 0 {name=MNqk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 460 0 0 {name=l52 lab=enb}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l54 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1100 0 0 {name=MPpa0 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPpb0 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MPpc0 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1460 0 0 {name=MNpc0 l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1560 0 0 {name=MNpb0 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1660 0 0 {name=MNpa0 l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l55 lab=ct1}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l56 lab=pd0}
C {devices/lab_pin.sym} 960 1460 0 0 {name=l57 lab=pd0}
C {devices/lab_pin.sym} 960 1560 0 0 {name=l58 lab=cb1}
C {devices/lab_pin.sym} 960 1660 0 0 {name=l59 lab=ct0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1100 0 0 {name=MPpa1 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPpb1 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPpc1 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=MNpc1 l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MNpb1 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1660 0 0 {name=MNpa1 l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l60 lab=ct2}
C {devices/lab_pin.sym} 1160 1300 0 0 {name=l61 lab=pd1}
C {devices/lab_pin.sym} 1160 1460 0 0 {name=l62 lab=pd1}
C {devices/lab_pin.sym} 1160 1560 0 0 {name=l63 lab=cb2}
C {devices/lab_pin.sym} 1160 1660 0 0 {name=l64 lab=ct1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1100 0 0 {name=MPpa2 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPpb2 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPpc2 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1460 0 0 {name=MNpc2 l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MNpb2 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1660 0 0 {name=MNpa2 l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l65 lab=ct3}
C {devices/lab_pin.sym} 1360 1300 0 0 {name=l66 lab=pd2}
C {devices/lab_pin.sym} 1360 1460 0 0 {name=l67 lab=pd2}
C {devices/lab_pin.sym} 1360 1560 0 0 {name=l68 lab=cb3}
C {devices/lab_pin.sym} 1360 1660 0 0 {name=l69 lab=ct2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1100 0 0 {name=MPpa3 l=0.13u w=16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPpb3 l=0.13u w=10u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MPpc3 l=0.13u w=14u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1460 0 0 {name=MNpc3 l=0.13u w=7.8u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MNpb3 l=0.13u w=5.5u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1660 0 0 {name=MNpa3 l=0.13u w=8.85u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l70 lab=ct0}
C {devices/lab_pin.sym} 1560 1300 0 0 {name=l71 lab=pd3}
C {devices/lab_pin.sym} 1560 1460 0 0 {name=l72 lab=pd3}
C {devices/lab_pin.sym} 1560 1560 0 0 {name=l73 lab=cb0}
C {devices/lab_pin.sym} 1560 1660 0 0 {name=l74 lab=ct3}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1460 0 0 {name=MNpk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1760 1460 0 0 {name=l75 lab=enb}
T {x0..x3: trimmed phase buffers with the matched split
(cells/trimph.sch): c_k in, trim code t_k_5..t_k_0,
ct_k and cb_k the true and complement of c'_k} 0 -160 0 0 0.2 0.2 {}
T {data buffers: MNi 1.5 / MPi 3 um (q_k to qb_k) and MNj 0.3 / MPj 0.6 um then MNk 1.5 / MPk 3 um
(p_k to pd_k): the data gates sit at the output and take its Miller kick, so each is held by a
3 / 1.5 um stage (0.6 / 0.3 um gave 4 ps of out/outp skew); data settles a UI ahead of its window
out takes NOT q_k, outp takes p_k (outp = OR (NOT p_k AND W_k))} 900 -800 0 0 0.2 0.2 {}
T {main windows onto out: window k is open while c'_k is high and c'_(k+1) low} 940 -90 0 0 0.3 0.3 {}
T {MPqa 16 / MNqa 8.85 um: open the window (c_k)
at the rail: no phase device has its drain on
out, so ct_k and cb_k see no load from out's
level or Miller charge (split skew, F5)} 480 60 0 0 0.2 0.2 {}
T {MPqb 10 / MNqb 5.5 um: close the window
(c_(k+1)); kept narrower than the others: it
turns on as out switches for another window,
and its charge kick on ct/cb depends on the data} 480 180 0 0 0.2 0.2 {}
T {MPqc 14 / MNqc 7.8 um: data at out, gate static
through its window; wide stack: the rise/fall
difference drifts with corner in proportion to
the stack's delay (mux_dcd_ps); N/P set to centre it} 480 280 0 0 0.2 0.2 {}
T {every out edge is a window opening:
the rise on cb_k falling (MPqa),
the fall on ct_k rising (MNqa)} 480 480 0 0 0.2 0.2 {}
T {MNqk 0.3 um: en = 0 parks ct low
and cb high, every branch is off;
this holds out low} 1990 600 0 0 0.2 0.2 {}
T {post windows onto outp: the same devices and sizes on the same ct_k, cb_k nets, so outp moves in lock with out (F6)} 940 910 0 0 0.3 0.3 {}
T {MPpa..MNpc: as MPqa..MNqc;
data pd_k = p_k, buffered} 480 1100 0 0 0.2 0.2 {}
T {MNpk 0.3 um: holds outp
low with en = 0} 1990 1600 0 0 0.2 0.2 {}
