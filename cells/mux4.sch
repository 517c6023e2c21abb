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
N 2180 -560 2220 -560 {lab=p0}
N 2180 -520 2220 -520 {lab=p1}
N 2180 -480 2220 -480 {lab=p2}
N 2180 -440 2220 -440 {lab=p3}
N 2420 -590 2420 -640 {lab=vdd}
N 2660 -590 2660 -640 {lab=vdd}
N 2420 -560 2460 -560 {lab=vdd}
N 2460 -560 2460 -640 {lab=vdd}
N 2660 -560 2700 -560 {lab=vdd}
N 2700 -560 2700 -640 {lab=vdd}
N 2420 -530 2420 -450 {lab=wpb0}
N 2660 -530 2660 -480 {lab=wpb0}
N 2420 -480 2660 -480 {lab=wpb0}
N 2420 -390 2420 -350 {lab=wx0}
N 2420 -290 2420 -240 {lab=vss}
N 2420 -420 2460 -420 {lab=vss}
N 2460 -420 2460 -240 {lab=vss}
N 2420 -320 2460 -320 {lab=vss}
N 2360 -560 2380 -560 {lab=ct0}
N 2600 -560 2620 -560 {lab=cb1}
N 2360 -420 2380 -420 {lab=ct0}
N 2360 -320 2380 -320 {lab=cb1}
N 2860 -610 2860 -640 {lab=vdd}
N 2860 -550 2860 -530 {lab=wy0}
N 2860 -580 2900 -580 {lab=vdd}
N 2860 -500 2900 -500 {lab=vdd}
N 2900 -500 2900 -640 {lab=vdd}
N 2860 -470 2860 -370 {lab=wn0}
N 2860 -420 3100 -420 {lab=wn0}
N 3100 -420 3100 -370 {lab=wn0}
N 2860 -310 2860 -240 {lab=vss}
N 3100 -310 3100 -240 {lab=vss}
N 2860 -340 2900 -340 {lab=vss}
N 2900 -340 2900 -240 {lab=vss}
N 3100 -340 3140 -340 {lab=vss}
N 3140 -340 3140 -240 {lab=vss}
N 2800 -580 2820 -580 {lab=ct1}
N 2800 -500 2820 -500 {lab=cb0}
N 2800 -340 2820 -340 {lab=cb0}
N 3040 -340 3060 -340 {lab=ct1}
N 3300 -590 3300 -640 {lab=vdd}
N 3540 -590 3540 -640 {lab=vdd}
N 3300 -560 3340 -560 {lab=vdd}
N 3340 -560 3340 -640 {lab=vdd}
N 3540 -560 3580 -560 {lab=vdd}
N 3580 -560 3580 -640 {lab=vdd}
N 3300 -530 3300 -450 {lab=wpb1}
N 3540 -530 3540 -480 {lab=wpb1}
N 3300 -480 3540 -480 {lab=wpb1}
N 3300 -390 3300 -350 {lab=wx1}
N 3300 -290 3300 -240 {lab=vss}
N 3300 -420 3340 -420 {lab=vss}
N 3340 -420 3340 -240 {lab=vss}
N 3300 -320 3340 -320 {lab=vss}
N 3240 -560 3260 -560 {lab=ct1}
N 3480 -560 3500 -560 {lab=cb2}
N 3240 -420 3260 -420 {lab=ct1}
N 3240 -320 3260 -320 {lab=cb2}
N 3740 -610 3740 -640 {lab=vdd}
N 3740 -550 3740 -530 {lab=wy1}
N 3740 -580 3780 -580 {lab=vdd}
N 3740 -500 3780 -500 {lab=vdd}
N 3780 -500 3780 -640 {lab=vdd}
N 3740 -470 3740 -370 {lab=wn1}
N 3740 -420 3980 -420 {lab=wn1}
N 3980 -420 3980 -370 {lab=wn1}
N 3740 -310 3740 -240 {lab=vss}
N 3980 -310 3980 -240 {lab=vss}
N 3740 -340 3780 -340 {lab=vss}
N 3780 -340 3780 -240 {lab=vss}
N 3980 -340 4020 -340 {lab=vss}
N 4020 -340 4020 -240 {lab=vss}
N 3680 -580 3700 -580 {lab=ct2}
N 3680 -500 3700 -500 {lab=cb1}
N 3680 -340 3700 -340 {lab=cb1}
N 3920 -340 3940 -340 {lab=ct2}
N 4180 -590 4180 -640 {lab=vdd}
N 4420 -590 4420 -640 {lab=vdd}
N 4180 -560 4220 -560 {lab=vdd}
N 4220 -560 4220 -640 {lab=vdd}
N 4420 -560 4460 -560 {lab=vdd}
N 4460 -560 4460 -640 {lab=vdd}
N 4180 -530 4180 -450 {lab=wpb2}
N 4420 -530 4420 -480 {lab=wpb2}
N 4180 -480 4420 -480 {lab=wpb2}
N 4180 -390 4180 -350 {lab=wx2}
N 4180 -290 4180 -240 {lab=vss}
N 4180 -420 4220 -420 {lab=vss}
N 4220 -420 4220 -240 {lab=vss}
N 4180 -320 4220 -320 {lab=vss}
N 4120 -560 4140 -560 {lab=ct2}
N 4360 -560 4380 -560 {lab=cb3}
N 4120 -420 4140 -420 {lab=ct2}
N 4120 -320 4140 -320 {lab=cb3}
N 4620 -610 4620 -640 {lab=vdd}
N 4620 -550 4620 -530 {lab=wy2}
N 4620 -580 4660 -580 {lab=vdd}
N 4620 -500 4660 -500 {lab=vdd}
N 4660 -500 4660 -640 {lab=vdd}
N 4620 -470 4620 -370 {lab=wn2}
N 4620 -420 4860 -420 {lab=wn2}
N 4860 -420 4860 -370 {lab=wn2}
N 4620 -310 4620 -240 {lab=vss}
N 4860 -310 4860 -240 {lab=vss}
N 4620 -340 4660 -340 {lab=vss}
N 4660 -340 4660 -240 {lab=vss}
N 4860 -340 4900 -340 {lab=vss}
N 4900 -340 4900 -240 {lab=vss}
N 4560 -580 4580 -580 {lab=ct3}
N 4560 -500 4580 -500 {lab=cb2}
N 4560 -340 4580 -340 {lab=cb2}
N 4800 -340 4820 -340 {lab=ct3}
N 5060 -590 5060 -640 {lab=vdd}
N 5300 -590 5300 -640 {lab=vdd}
N 5060 -560 5100 -560 {lab=vdd}
N 5100 -560 5100 -640 {lab=vdd}
N 5300 -560 5340 -560 {lab=vdd}
N 5340 -560 5340 -640 {lab=vdd}
N 5060 -530 5060 -450 {lab=wpb3}
N 5300 -530 5300 -480 {lab=wpb3}
N 5060 -480 5300 -480 {lab=wpb3}
N 5060 -390 5060 -350 {lab=wx3}
N 5060 -290 5060 -240 {lab=vss}
N 5060 -420 5100 -420 {lab=vss}
N 5100 -420 5100 -240 {lab=vss}
N 5060 -320 5100 -320 {lab=vss}
N 5000 -560 5020 -560 {lab=ct3}
N 5240 -560 5260 -560 {lab=cb0}
N 5000 -420 5020 -420 {lab=ct3}
N 5000 -320 5020 -320 {lab=cb0}
N 5500 -610 5500 -640 {lab=vdd}
N 5500 -550 5500 -530 {lab=wy3}
N 5500 -580 5540 -580 {lab=vdd}
N 5500 -500 5540 -500 {lab=vdd}
N 5540 -500 5540 -640 {lab=vdd}
N 5500 -470 5500 -370 {lab=wn3}
N 5500 -420 5740 -420 {lab=wn3}
N 5740 -420 5740 -370 {lab=wn3}
N 5500 -310 5500 -240 {lab=vss}
N 5740 -310 5740 -240 {lab=vss}
N 5500 -340 5540 -340 {lab=vss}
N 5540 -340 5540 -240 {lab=vss}
N 5740 -340 5780 -340 {lab=vss}
N 5780 -340 5780 -240 {lab=vss}
N 5440 -580 5460 -580 {lab=ct0}
N 5440 -500 5460 -500 {lab=cb3}
N 5440 -340 5460 -340 {lab=cb3}
N 5680 -340 5700 -340 {lab=ct0}
N 900 -640 2120 -640 {lab=vdd}
N 900 -240 2120 -240 {lab=vss}
N 1080 -550 1080 -640 {lab=vdd}
N 1080 -330 1080 -240 {lab=vss}
N 1080 -520 1120 -520 {lab=vdd}
N 1120 -520 1120 -640 {lab=vdd}
N 1080 -360 1120 -360 {lab=vss}
N 1120 -360 1120 -240 {lab=vss}
N 1080 -490 1080 -440 {lab=pb0}
N 1080 -440 1080 -390 {lab=pb0}
N 1040 -520 1020 -520 {lab=p0}
N 1020 -520 1020 -440 {lab=p0}
N 1020 -440 1020 -360 {lab=p0}
N 1020 -360 1040 -360 {lab=p0}
N 980 -440 1020 -440 {lab=p0}
N 1080 -440 1120 -440 {lab=pb0}
N 1320 -550 1320 -640 {lab=vdd}
N 1320 -330 1320 -240 {lab=vss}
N 1320 -520 1360 -520 {lab=vdd}
N 1360 -520 1360 -640 {lab=vdd}
N 1320 -360 1360 -360 {lab=vss}
N 1360 -360 1360 -240 {lab=vss}
N 1320 -490 1320 -440 {lab=pb1}
N 1320 -440 1320 -390 {lab=pb1}
N 1280 -520 1260 -520 {lab=p1}
N 1260 -520 1260 -440 {lab=p1}
N 1260 -440 1260 -360 {lab=p1}
N 1260 -360 1280 -360 {lab=p1}
N 1220 -440 1260 -440 {lab=p1}
N 1320 -440 1360 -440 {lab=pb1}
N 1560 -550 1560 -640 {lab=vdd}
N 1560 -330 1560 -240 {lab=vss}
N 1560 -520 1600 -520 {lab=vdd}
N 1600 -520 1600 -640 {lab=vdd}
N 1560 -360 1600 -360 {lab=vss}
N 1600 -360 1600 -240 {lab=vss}
N 1560 -490 1560 -440 {lab=pb2}
N 1560 -440 1560 -390 {lab=pb2}
N 1520 -520 1500 -520 {lab=p2}
N 1500 -520 1500 -440 {lab=p2}
N 1500 -440 1500 -360 {lab=p2}
N 1500 -360 1520 -360 {lab=p2}
N 1460 -440 1500 -440 {lab=p2}
N 1560 -440 1600 -440 {lab=pb2}
N 1800 -550 1800 -640 {lab=vdd}
N 1800 -330 1800 -240 {lab=vss}
N 1800 -520 1840 -520 {lab=vdd}
N 1840 -520 1840 -640 {lab=vdd}
N 1800 -360 1840 -360 {lab=vss}
N 1840 -360 1840 -240 {lab=vss}
N 1800 -490 1800 -440 {lab=pb3}
N 1800 -440 1800 -390 {lab=pb3}
N 1760 -520 1740 -520 {lab=p3}
N 1740 -520 1740 -440 {lab=p3}
N 1740 -440 1740 -360 {lab=p3}
N 1740 -360 1760 -360 {lab=p3}
N 1700 -440 1740 -440 {lab=p3}
N 1800 -440 1840 -440 {lab=pb3}
N 940 0 2300 0 {lab=vdd}
N 940 760 2300 760 {lab=vss}
N 960 200 980 200 {lab=q0}
N 1020 200 1040 200 {lab=vdd}
N 960 300 980 300 {lab=wpb0}
N 1020 300 1040 300 {lab=vdd}
N 960 460 980 460 {lab=wn0}
N 1020 460 1040 460 {lab=vss}
N 960 560 980 560 {lab=q0}
N 1020 560 1040 560 {lab=vss}
N 1020 170 1020 0 {lab=vdd}
N 1020 590 1020 760 {lab=vss}
N 1020 230 1020 270 {lab=spq0}
N 1020 490 1020 530 {lab=snq0}
N 1020 330 1020 380 {lab=mq}
N 1020 380 1020 430 {lab=mq}
N 1160 200 1180 200 {lab=q1}
N 1220 200 1240 200 {lab=vdd}
N 1160 300 1180 300 {lab=wpb1}
N 1220 300 1240 300 {lab=vdd}
N 1160 460 1180 460 {lab=wn1}
N 1220 460 1240 460 {lab=vss}
N 1160 560 1180 560 {lab=q1}
N 1220 560 1240 560 {lab=vss}
N 1220 170 1220 0 {lab=vdd}
N 1220 590 1220 760 {lab=vss}
N 1220 230 1220 270 {lab=spq1}
N 1220 490 1220 530 {lab=snq1}
N 1220 330 1220 380 {lab=mq}
N 1220 380 1220 430 {lab=mq}
N 1360 200 1380 200 {lab=q2}
N 1420 200 1440 200 {lab=vdd}
N 1360 300 1380 300 {lab=wpb2}
N 1420 300 1440 300 {lab=vdd}
N 1360 460 1380 460 {lab=wn2}
N 1420 460 1440 460 {lab=vss}
N 1360 560 1380 560 {lab=q2}
N 1420 560 1440 560 {lab=vss}
N 1420 170 1420 0 {lab=vdd}
N 1420 590 1420 760 {lab=vss}
N 1420 230 1420 270 {lab=spq2}
N 1420 490 1420 530 {lab=snq2}
N 1420 330 1420 380 {lab=mq}
N 1420 380 1420 430 {lab=mq}
N 1560 200 1580 200 {lab=q3}
N 1620 200 1640 200 {lab=vdd}
N 1560 300 1580 300 {lab=wpb3}
N 1620 300 1640 300 {lab=vdd}
N 1560 460 1580 460 {lab=wn3}
N 1620 460 1640 460 {lab=vss}
N 1560 560 1580 560 {lab=q3}
N 1620 560 1640 560 {lab=vss}
N 1620 170 1620 0 {lab=vdd}
N 1620 590 1620 760 {lab=vss}
N 1620 230 1620 270 {lab=spq3}
N 1620 490 1620 530 {lab=snq3}
N 1620 330 1620 380 {lab=mq}
N 1620 380 1620 430 {lab=mq}
N 1020 380 1220 380 {lab=mq}
N 1220 380 1420 380 {lab=mq}
N 1420 380 1620 380 {lab=mq}
N 1620 380 1760 380 {lab=mq}
N 1760 380 1860 380 {lab=mq}
N 1700 200 1720 200 {lab=en}
N 1760 200 1780 200 {lab=vdd}
N 1760 170 1760 0 {lab=vdd}
N 1760 230 1760 380 {lab=mq}
N 1860 300 1920 300 {lab=mq}
N 1860 300 1860 380 {lab=mq}
N 1860 380 1860 460 {lab=mq}
N 1860 460 1920 460 {lab=mq}
N 1960 270 1960 0 {lab=vdd}
N 1960 490 1960 760 {lab=vss}
N 1960 300 2000 300 {lab=vdd}
N 1960 460 2000 460 {lab=vss}
N 1960 330 1960 380 {lab=out}
N 1960 380 1960 430 {lab=out}
N 1960 380 2100 380 {lab=out}
N 940 1000 2300 1000 {lab=vdd}
N 940 1760 2300 1760 {lab=vss}
N 960 1200 980 1200 {lab=pb0}
N 1020 1200 1040 1200 {lab=vdd}
N 960 1300 980 1300 {lab=wpb0}
N 1020 1300 1040 1300 {lab=vdd}
N 960 1460 980 1460 {lab=wn0}
N 1020 1460 1040 1460 {lab=vss}
N 960 1560 980 1560 {lab=pb0}
N 1020 1560 1040 1560 {lab=vss}
N 1020 1170 1020 1000 {lab=vdd}
N 1020 1590 1020 1760 {lab=vss}
N 1020 1230 1020 1270 {lab=spp0}
N 1020 1490 1020 1530 {lab=snp0}
N 1020 1330 1020 1380 {lab=mp}
N 1020 1380 1020 1430 {lab=mp}
N 1160 1200 1180 1200 {lab=pb1}
N 1220 1200 1240 1200 {lab=vdd}
N 1160 1300 1180 1300 {lab=wpb1}
N 1220 1300 1240 1300 {lab=vdd}
N 1160 1460 1180 1460 {lab=wn1}
N 1220 1460 1240 1460 {lab=vss}
N 1160 1560 1180 1560 {lab=pb1}
N 1220 1560 1240 1560 {lab=vss}
N 1220 1170 1220 1000 {lab=vdd}
N 1220 1590 1220 1760 {lab=vss}
N 1220 1230 1220 1270 {lab=spp1}
N 1220 1490 1220 1530 {lab=snp1}
N 1220 1330 1220 1380 {lab=mp}
N 1220 1380 1220 1430 {lab=mp}
N 1360 1200 1380 1200 {lab=pb2}
N 1420 1200 1440 1200 {lab=vdd}
N 1360 1300 1380 1300 {lab=wpb2}
N 1420 1300 1440 1300 {lab=vdd}
N 1360 1460 1380 1460 {lab=wn2}
N 1420 1460 1440 1460 {lab=vss}
N 1360 1560 1380 1560 {lab=pb2}
N 1420 1560 1440 1560 {lab=vss}
N 1420 1170 1420 1000 {lab=vdd}
N 1420 1590 1420 1760 {lab=vss}
N 1420 1230 1420 1270 {lab=spp2}
N 1420 1490 1420 1530 {lab=snp2}
N 1420 1330 1420 1380 {lab=mp}
N 1420 1380 1420 1430 {lab=mp}
N 1560 1200 1580 1200 {lab=pb3}
N 1620 1200 1640 1200 {lab=vdd}
N 1560 1300 1580 1300 {lab=wpb3}
N 1620 1300 1640 1300 {lab=vdd}
N 1560 1460 1580 1460 {lab=wn3}
N 1620 1460 1640 1460 {lab=vss}
N 1560 1560 1580 1560 {lab=pb3}
N 1620 1560 1640 1560 {lab=vss}
N 1620 1170 1620 1000 {lab=vdd}
N 1620 1590 1620 1760 {lab=vss}
N 1620 1230 1620 1270 {lab=spp3}
N 1620 1490 1620 1530 {lab=snp3}
N 1620 1330 1620 1380 {lab=mp}
N 1620 1380 1620 1430 {lab=mp}
N 1020 1380 1220 1380 {lab=mp}
N 1220 1380 1420 1380 {lab=mp}
N 1420 1380 1620 1380 {lab=mp}
N 1620 1380 1760 1380 {lab=mp}
N 1760 1380 1860 1380 {lab=mp}
N 1700 1200 1720 1200 {lab=en}
N 1760 1200 1780 1200 {lab=vdd}
N 1760 1170 1760 1000 {lab=vdd}
N 1760 1230 1760 1380 {lab=mp}
N 1860 1300 1920 1300 {lab=mp}
N 1860 1300 1860 1380 {lab=mp}
N 1860 1380 1860 1460 {lab=mp}
N 1860 1460 1920 1460 {lab=mp}
N 1960 1270 1960 1000 {lab=vdd}
N 1960 1490 1960 1760 {lab=vss}
N 1960 1300 2000 1300 {lab=vdd}
N 1960 1460 2000 1460 {lab=vss}
N 1960 1330 1960 1380 {lab=outp}
N 1960 1380 1960 1430 {lab=outp}
N 1960 1380 2100 1380 {lab=outp}
N 2120 -640 5800 -640 {lab=vdd}
N 2120 -240 5800 -240 {lab=vss}
N 560 -300 640 -300 {lab=q3}
N 560 -270 640 -270 {lab=q2}
N 560 -240 640 -240 {lab=q1}
N 560 -210 640 -210 {lab=q0}
N 560 -180 640 -180 {lab=en}
N 560 -150 640 -150 {lab=vdd}
N 560 -120 640 -120 {lab=vss}
C {devices/ipin.sym} 560 -300 0 0 {name=p591 lab=q3}
C {devices/ipin.sym} 560 -270 0 0 {name=p593 lab=q2}
C {devices/ipin.sym} 560 -240 0 0 {name=p595 lab=q1}
C {devices/ipin.sym} 560 -210 0 0 {name=p597 lab=q0}
C {devices/ipin.sym} 2180 -440 0 0 {name=p5 lab=p3}
C {devices/ipin.sym} 2180 -480 0 0 {name=p6 lab=p2}
C {devices/ipin.sym} 2180 -520 0 0 {name=p7 lab=p1}
C {devices/ipin.sym} 2180 -560 0 0 {name=p8 lab=p0}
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
C {devices/ipin.sym} 560 -180 0 0 {name=p599 lab=en}
C {devices/opin.sym} 2100 380 0 0 {name=p550 lab=out}
C {devices/opin.sym} 2100 1380 0 0 {name=p590 lab=outp}
C {devices/iopin.sym} 560 -150 2 0 {name=p601 lab=vdd}
C {devices/iopin.sym} 560 -120 2 0 {name=p603 lab=vss}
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
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -560 0 0 {name=MPa0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2640 -560 0 0 {name=MPb0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -420 0 0 {name=MNa0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 -320 0 0 {name=MNb0 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -580 0 0 {name=MPd0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2840 -500 0 0 {name=MPc0 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2840 -340 0 0 {name=MNc0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3080 -340 0 0 {name=MNd0 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2360 -560 0 0 {name=l100 lab=ct0}
C {devices/lab_pin.sym} 2600 -560 0 0 {name=l101 lab=cb1}
C {devices/lab_pin.sym} 2360 -420 0 0 {name=l102 lab=ct0}
C {devices/lab_pin.sym} 2360 -320 0 0 {name=l103 lab=cb1}
C {devices/lab_pin.sym} 2660 -480 2 0 {name=l104 lab=wpb0}
C {devices/lab_pin.sym} 2800 -580 0 0 {name=l105 lab=ct1}
C {devices/lab_pin.sym} 2800 -500 0 0 {name=l106 lab=cb0}
C {devices/lab_pin.sym} 2800 -340 0 0 {name=l107 lab=cb0}
C {devices/lab_pin.sym} 3040 -340 0 0 {name=l108 lab=ct1}
C {devices/lab_pin.sym} 3100 -420 2 0 {name=l109 lab=wn0}
C {sg13g2_pr/sg13_lv_pmos.sym} 3280 -560 0 0 {name=MPa1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3520 -560 0 0 {name=MPb1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -420 0 0 {name=MNa1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3280 -320 0 0 {name=MNb1 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -580 0 0 {name=MPd1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3720 -500 0 0 {name=MPc1 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3720 -340 0 0 {name=MNc1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3960 -340 0 0 {name=MNd1 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3240 -560 0 0 {name=l110 lab=ct1}
C {devices/lab_pin.sym} 3480 -560 0 0 {name=l111 lab=cb2}
C {devices/lab_pin.sym} 3240 -420 0 0 {name=l112 lab=ct1}
C {devices/lab_pin.sym} 3240 -320 0 0 {name=l113 lab=cb2}
C {devices/lab_pin.sym} 3540 -480 2 0 {name=l114 lab=wpb1}
C {devices/lab_pin.sym} 3680 -580 0 0 {name=l115 lab=ct2}
C {devices/lab_pin.sym} 3680 -500 0 0 {name=l116 lab=cb1}
C {devices/lab_pin.sym} 3680 -340 0 0 {name=l117 lab=cb1}
C {devices/lab_pin.sym} 3920 -340 0 0 {name=l118 lab=ct2}
C {devices/lab_pin.sym} 3980 -420 2 0 {name=l119 lab=wn1}
C {sg13g2_pr/sg13_lv_pmos.sym} 4160 -560 0 0 {name=MPa2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4400 -560 0 0 {name=MPb2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 -420 0 0 {name=MNa2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4160 -320 0 0 {name=MNb2 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -580 0 0 {name=MPd2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 4600 -500 0 0 {name=MPc2 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4600 -340 0 0 {name=MNc2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 4840 -340 0 0 {name=MNd2 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 4120 -560 0 0 {name=l120 lab=ct2}
C {devices/lab_pin.sym} 4360 -560 0 0 {name=l121 lab=cb3}
C {devices/lab_pin.sym} 4120 -420 0 0 {name=l122 lab=ct2}
C {devices/lab_pin.sym} 4120 -320 0 0 {name=l123 lab=cb3}
C {devices/lab_pin.sym} 4420 -480 2 0 {name=l124 lab=wpb2}
C {devices/lab_pin.sym} 4560 -580 0 0 {name=l125 lab=ct3}
C {devices/lab_pin.sym} 4560 -500 0 0 {name=l126 lab=cb2}
C {devices/lab_pin.sym} 4560 -340 0 0 {name=l127 lab=cb2}
C {devices/lab_pin.sym} 4800 -340 0 0 {name=l128 lab=ct3}
C {devices/lab_pin.sym} 4860 -420 2 0 {name=l129 lab=wn2}
C {sg13g2_pr/sg13_lv_pmos.sym} 5040 -560 0 0 {name=MPa3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5280 -560 0 0 {name=MPb3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -420 0 0 {name=MNa3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5040 -320 0 0 {name=MNb3 l=0.13u w=6u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -580 0 0 {name=MPd3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 5480 -500 0 0 {name=MPc3 l=0.13u w=12u ng=3 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5480 -340 0 0 {name=MNc3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 5720 -340 0 0 {name=MNd3 l=0.13u w=3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 5000 -560 0 0 {name=l130 lab=ct3}
C {devices/lab_pin.sym} 5240 -560 0 0 {name=l131 lab=cb0}
C {devices/lab_pin.sym} 5000 -420 0 0 {name=l132 lab=ct3}
C {devices/lab_pin.sym} 5000 -320 0 0 {name=l133 lab=cb0}
C {devices/lab_pin.sym} 5300 -480 2 0 {name=l134 lab=wpb3}
C {devices/lab_pin.sym} 5440 -580 0 0 {name=l135 lab=ct0}
C {devices/lab_pin.sym} 5440 -500 0 0 {name=l136 lab=cb3}
C {devices/lab_pin.sym} 5440 -340 0 0 {name=l137 lab=cb3}
C {devices/lab_pin.sym} 5680 -340 0 0 {name=l138 lab=ct0}
C {devices/lab_pin.sym} 5740 -420 2 0 {name=l139 lab=wn3}
C {devices/lab_pin.sym} 2120 -640 2 0 {name=l501 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2120 -240 2 0 {name=l502 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -520 0 0 {name=MPi0 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -360 0 0 {name=MNi0 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 980 -440 0 0 {name=l503 sig_type=std_logic lab=p0}
C {devices/lab_pin.sym} 1120 -440 2 0 {name=l504 sig_type=std_logic lab=pb0}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -520 0 0 {name=MPi1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 -360 0 0 {name=MNi1 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -440 0 0 {name=l505 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1360 -440 2 0 {name=l506 sig_type=std_logic lab=pb1}
C {sg13g2_pr/sg13_lv_pmos.sym} 1540 -520 0 0 {name=MPi2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1540 -360 0 0 {name=MNi2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1460 -440 0 0 {name=l507 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 1600 -440 2 0 {name=l508 sig_type=std_logic lab=pb2}
C {sg13g2_pr/sg13_lv_pmos.sym} 1780 -520 0 0 {name=MPi3 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1780 -360 0 0 {name=MNi3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 -440 0 0 {name=l509 sig_type=std_logic lab=p3}
C {devices/lab_pin.sym} 1840 -440 2 0 {name=l510 sig_type=std_logic lab=pb3}
C {devices/lab_pin.sym} 940 0 0 0 {name=l511 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 760 0 0 {name=l512 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 200 0 0 {name=MPqd0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 200 0 0 {name=l513 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1040 200 2 0 {name=l514 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 300 0 0 {name=MPqw0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 300 0 0 {name=l515 sig_type=std_logic lab=wpb0}
C {devices/lab_pin.sym} 1040 300 2 0 {name=l516 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 460 0 0 {name=MNqw0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 460 0 0 {name=l517 sig_type=std_logic lab=wn0}
C {devices/lab_pin.sym} 1040 460 2 0 {name=l518 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 0 {name=MNqd0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 560 0 0 {name=l519 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 1040 560 2 0 {name=l520 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 200 0 0 {name=MPqd1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 200 0 0 {name=l521 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1240 200 2 0 {name=l522 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 300 0 0 {name=MPqw1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 300 0 0 {name=l523 sig_type=std_logic lab=wpb1}
C {devices/lab_pin.sym} 1240 300 2 0 {name=l524 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 460 0 0 {name=MNqw1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 460 0 0 {name=l525 sig_type=std_logic lab=wn1}
C {devices/lab_pin.sym} 1240 460 2 0 {name=l526 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 560 0 0 {name=MNqd1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 560 0 0 {name=l527 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 1240 560 2 0 {name=l528 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 200 0 0 {name=MPqd2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 200 0 0 {name=l529 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1440 200 2 0 {name=l530 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 300 0 0 {name=MPqw2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 300 0 0 {name=l531 sig_type=std_logic lab=wpb2}
C {devices/lab_pin.sym} 1440 300 2 0 {name=l532 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 460 0 0 {name=MNqw2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 460 0 0 {name=l533 sig_type=std_logic lab=wn2}
C {devices/lab_pin.sym} 1440 460 2 0 {name=l534 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 560 0 0 {name=MNqd2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 560 0 0 {name=l535 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 1440 560 2 0 {name=l536 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 200 0 0 {name=MPqd3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 200 0 0 {name=l537 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1640 200 2 0 {name=l538 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 300 0 0 {name=MPqw3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 300 0 0 {name=l539 sig_type=std_logic lab=wpb3}
C {devices/lab_pin.sym} 1640 300 2 0 {name=l540 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 460 0 0 {name=MNqw3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 460 0 0 {name=l541 sig_type=std_logic lab=wn3}
C {devices/lab_pin.sym} 1640 460 2 0 {name=l542 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 560 0 0 {name=MNqd3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 560 0 0 {name=l543 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 1640 560 2 0 {name=l544 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 380 2 0 {name=l545 sig_type=std_logic lab=mq}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 200 0 0 {name=MPqk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 200 0 0 {name=l546 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1780 200 2 0 {name=l547 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 300 0 0 {name=MPqo l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 460 0 0 {name=MNqo l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 300 2 0 {name=l548 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 460 2 0 {name=l549 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 940 1000 0 0 {name=l551 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 940 1760 0 0 {name=l552 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1200 0 0 {name=MPpd0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1200 0 0 {name=l553 sig_type=std_logic lab=pb0}
C {devices/lab_pin.sym} 1040 1200 2 0 {name=l554 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 1300 0 0 {name=MPpw0 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1300 0 0 {name=l555 sig_type=std_logic lab=wpb0}
C {devices/lab_pin.sym} 1040 1300 2 0 {name=l556 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1460 0 0 {name=MNpw0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1460 0 0 {name=l557 sig_type=std_logic lab=wn0}
C {devices/lab_pin.sym} 1040 1460 2 0 {name=l558 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1560 0 0 {name=MNpd0 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 1560 0 0 {name=l559 sig_type=std_logic lab=pb0}
C {devices/lab_pin.sym} 1040 1560 2 0 {name=l560 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1200 0 0 {name=MPpd1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1200 0 0 {name=l561 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 1240 1200 2 0 {name=l562 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 1300 0 0 {name=MPpw1 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1300 0 0 {name=l563 sig_type=std_logic lab=wpb1}
C {devices/lab_pin.sym} 1240 1300 2 0 {name=l564 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1460 0 0 {name=MNpw1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1460 0 0 {name=l565 sig_type=std_logic lab=wn1}
C {devices/lab_pin.sym} 1240 1460 2 0 {name=l566 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 1560 0 0 {name=MNpd1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1160 1560 0 0 {name=l567 sig_type=std_logic lab=pb1}
C {devices/lab_pin.sym} 1240 1560 2 0 {name=l568 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1200 0 0 {name=MPpd2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1200 0 0 {name=l569 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 1440 1200 2 0 {name=l570 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1400 1300 0 0 {name=MPpw2 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1300 0 0 {name=l571 sig_type=std_logic lab=wpb2}
C {devices/lab_pin.sym} 1440 1300 2 0 {name=l572 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1460 0 0 {name=MNpw2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1460 0 0 {name=l573 sig_type=std_logic lab=wn2}
C {devices/lab_pin.sym} 1440 1460 2 0 {name=l574 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1400 1560 0 0 {name=MNpd2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1360 1560 0 0 {name=l575 sig_type=std_logic lab=pb2}
C {devices/lab_pin.sym} 1440 1560 2 0 {name=l576 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1200 0 0 {name=MPpd3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1200 0 0 {name=l577 sig_type=std_logic lab=pb3}
C {devices/lab_pin.sym} 1640 1200 2 0 {name=l578 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 1300 0 0 {name=MPpw3 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1300 0 0 {name=l579 sig_type=std_logic lab=wpb3}
C {devices/lab_pin.sym} 1640 1300 2 0 {name=l580 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1460 0 0 {name=MNpw3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1460 0 0 {name=l581 sig_type=std_logic lab=wn3}
C {devices/lab_pin.sym} 1640 1460 2 0 {name=l582 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1600 1560 0 0 {name=MNpd3 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 1560 0 0 {name=l583 sig_type=std_logic lab=pb3}
C {devices/lab_pin.sym} 1640 1560 2 0 {name=l584 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1860 1380 2 0 {name=l585 sig_type=std_logic lab=mp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1200 0 0 {name=MPpk l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 1700 1200 0 0 {name=l586 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 1780 1200 2 0 {name=l587 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 1300 0 0 {name=MPpo l=0.13u w=6u ng=2 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1940 1460 0 0 {name=MNpo l=0.13u w=3u ng=2 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 2000 1300 2 0 {name=l588 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2000 1460 2 0 {name=l589 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 640 -300 2 0 {name=l592 sig_type=std_logic lab=q3}
C {devices/lab_pin.sym} 640 -270 2 0 {name=l594 sig_type=std_logic lab=q2}
C {devices/lab_pin.sym} 640 -240 2 0 {name=l596 sig_type=std_logic lab=q1}
C {devices/lab_pin.sym} 640 -210 2 0 {name=l598 sig_type=std_logic lab=q0}
C {devices/lab_pin.sym} 640 -180 2 0 {name=l600 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 640 -150 2 0 {name=l602 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 640 -120 2 0 {name=l604 sig_type=std_logic lab=vss}
T {x0..x3: trimmed phase buffers with the matched split
(cells/trimph.sch): c_k in, trim code t_k_5..t_k_0,
ct_k and cb_k the true and complement of c'_k} 0 -160 0 0 0.2 0.2 {}
T {window decoders, shared by out and outp: W_k = c'_k AND NOT c'_(k+1)
wpb_k = NAND (ct_k, cb_(k+1)), low through window k; wn_k = NOR (cb_k, ct_(k+1)), high through window k
ct and cb load gate inputs only: no closed window's stack node reaches out} 2300 -800 0 0 0.2 0.2 {}
T {MPa, MPb 4 um: NAND pull-ups;
MNa, MNb 6 um (2 x 3): series pull-down,
wpb_k falls at c'_k's rise (window opens)} 2300 -200 0 0 0.2 0.2 {}
T {MPd, MPc 12 um (3 x 4): series pull-up,
wn_k rises at c'_k's rise; MNc, MNd 3 um:
NOR pull-downs; the four edges into out
sized so that the opening rise and fall
of wpb and wn cross together (split, F5)} 2840 -200 0 0 0.2 0.2 {}
T {data buffers: MNi 0.3 / MPi 0.6 um (p_k to pb_k); q_k drives its rail gates directly
(mq = NOT q_k, out = q_k; mp = p_k, outp = NOT p_k = OR (NOT p_k AND W_k))} 900 -820 0 0 0.2 0.2 {}
T {main windows onto mq: window k is open while c'_k is high and c'_(k+1) low} 940 -90 0 0 0.3 0.3 {}
T {MPqd 8 / MNqd 4 um: data q_k at the rail,
gate static through its window
MPqw 8 / MNqw 4 um: the window device at mq,
driven by wpb_k / wn_k} 420 180 0 0 0.2 0.2 {}
T {MPqo 6 (2 x 3) / MNqo 3 um (2 x 1.5): output inverter;
out sees its drains and predrv only, not the
windows' self-load: out and outp 20-80 % within
100 ps at ss_hot (F18); shared-drain fingers} 2020 120 0 0 0.2 0.2 {}
T {MPqk 0.3 um: en = 0 parks ct low
and cb high, every window is off;
this holds mq high, out low} 1580 20 0 0 0.2 0.2 {}
T {post windows onto mp, then outp: the same devices and sizes on the same wpb_k, wn_k nets, so outp moves in lock with out (F6)} 940 910 0 0 0.3 0.3 {}
T {MPpd..MNpo: as MPqd..MNqo;
data pb_k at the rail gates} 420 1180 0 0 0.2 0.2 {}
