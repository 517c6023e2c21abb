v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sst_slice: one 960 ohm unit of the 40 ohm SST driver; a weight-w segment is this cell with
instance m = w, so every device and every sst_finger inside keeps m = 1.} -700 -1120 0 0 0.4 0.4 {}
T {x = sel ? pin : din through equal transmission gates (pin arrives inverted: the mux serialises
NOT p); one NAND2 / NOR2 pair drives the data switches of all six fingers; the ZQ codes are static
switches at the rails inside the fingers, out of the data path. Code 16 = 58 units = 960 ohm at tt;
code 0 -27.6 %, code 31 +25.9 %, largest step 1/42 = 2.4 % (benches/slice.sp). en = 0 opens all.} -700 -1060 0 0 0.25 0.25 {}
N -700 -900 -40 -900 {lab=vdd}
N -280 -900 -280 -850 {lab=vdd}
N -280 -820 -280 -850 {lab=vdd}
N -280 -790 -280 -770 {lab=seln}
N -340 -820 -320 -820 {lab=sel}
N -340 -740 -320 -740 {lab=sel}
N -340 -820 -340 -740 {lab=sel}
N -700 -780 -340 -780 {lab=sel}
N -280 -740 -280 -710 {lab=vss}
N -280 -710 -280 -690 {lab=vss}
N -280 -780 -160 -780 {lab=seln}
N -80 -900 -80 -850 {lab=vdd}
N -80 -820 -80 -850 {lab=vdd}
N -80 -790 -80 -770 {lab=selp}
N -140 -820 -120 -820 {lab=seln}
N -140 -740 -120 -740 {lab=seln}
N -140 -820 -140 -740 {lab=seln}
N -160 -780 -140 -780 {lab=seln}
N -80 -780 60 -780 {lab=selp}
N -80 -740 -80 -710 {lab=vss}
N -80 -710 -80 -690 {lab=vss}
N -220 -780 -220 -540 {lab=seln}
N -240 -620 -220 -620 {lab=seln}
N -280 -650 -280 -620 {lab=vdd}
N -280 -620 -280 -560 {lab=vdd}
N -180 -570 -180 -540 {lab=vss}
N -180 -540 -180 -470 {lab=vss}
N -20 -780 -20 -540 {lab=selp}
N -40 -620 -20 -620 {lab=selp}
N -80 -650 -80 -620 {lab=vdd}
N -80 -620 -80 -560 {lab=vdd}
N 20 -570 20 -540 {lab=vss}
N 20 -540 20 -470 {lab=vss}
N -700 -250 20 -250 {lab=din}
N 20 -390 20 -120 {lab=din}
N 20 -390 180 -390 {lab=din}
N 180 -390 540 -390 {lab=din}
N 180 -450 540 -450 {lab=xda}
N 540 -450 600 -450 {lab=xda}
N 600 -450 600 -560 {lab=xda}
N 600 -560 660 -560 {lab=xda}
N 660 -560 720 -560 {lab=xda}
N 720 -560 780 -560 {lab=xda}
N 720 -560 720 -500 {lab=xda}
N 660 -500 660 -480 {lab=vss}
N 760 -530 760 -500 {lab=vss}
N 760 -500 760 -440 {lab=vss}
N 820 -620 820 -560 {lab=vdd}
N 820 -560 820 -530 {lab=vdd}
N 90 -420 140 -420 {lab=selp}
N 440 -420 500 -420 {lab=seln}
N 180 -420 280 -420 {lab=vss}
N 540 -420 620 -420 {lab=vdd}
N 20 -120 180 -120 {lab=din}
N 180 -120 540 -120 {lab=din}
N 180 -180 540 -180 {lab=x}
N 540 -180 680 -180 {lab=x}
N 90 -150 140 -150 {lab=seln}
N 440 -150 500 -150 {lab=selp}
N 180 -150 280 -150 {lab=vss}
N 540 -150 620 -150 {lab=vdd}
N -700 250 20 250 {lab=pin}
N 20 180 20 450 {lab=pin}
N 20 180 180 180 {lab=pin}
N 180 180 540 180 {lab=pin}
N 180 120 540 120 {lab=x}
N 540 120 680 120 {lab=x}
N 90 150 140 150 {lab=selp}
N 440 150 500 150 {lab=seln}
N 180 150 280 150 {lab=vss}
N 540 150 620 150 {lab=vdd}
N 680 -180 680 120 {lab=x}
N 680 0 740 0 {lab=x}
N 740 0 820 0 {lab=x}
N 740 60 740 80 {lab=vss}
N 20 450 180 450 {lab=pin}
N 180 450 540 450 {lab=pin}
N 180 390 540 390 {lab=xdb}
N 540 390 640 390 {lab=xdb}
N 640 390 640 560 {lab=xdb}
N 640 560 680 560 {lab=xdb}
N 680 560 740 560 {lab=xdb}
N 740 560 800 560 {lab=xdb}
N 740 560 740 620 {lab=xdb}
N 680 620 680 640 {lab=vss}
N 780 590 780 620 {lab=vss}
N 780 620 780 680 {lab=vss}
N 840 500 840 560 {lab=vdd}
N 840 560 840 590 {lab=vdd}
N 90 420 140 420 {lab=seln}
N 440 420 500 420 {lab=selp}
N 180 420 280 420 {lab=vss}
N 540 420 620 420 {lab=vdd}
N 820 -400 820 330 {lab=x}
N 820 -400 920 -400 {lab=x}
N 820 -270 920 -270 {lab=x}
N 820 210 920 210 {lab=x}
N 820 330 920 330 {lab=x}
N 960 -430 960 -460 {lab=vdd}
N 1160 -430 1160 -460 {lab=vdd}
N 960 -460 1160 -460 {lab=vdd}
N 960 -400 960 -430 {lab=vdd}
N 1160 -400 1160 -430 {lab=vdd}
N 960 -370 960 -330 {lab=gpu}
N 1160 -370 1160 -330 {lab=gpu}
N 960 -330 1160 -330 {lab=gpu}
N 1160 -330 1260 -330 {lab=gpu}
N 960 -330 960 -300 {lab=gpu}
N 960 -240 960 -210 {lab=gu_s}
N 960 -180 960 -150 {lab=vss}
N 960 -150 960 -130 {lab=vss}
N 960 -270 1040 -270 {lab=vss}
N 1080 -400 1120 -400 {lab=en}
N 880 -180 920 -180 {lab=en}
N 960 90 960 70 {lab=vdd}
N 960 120 960 90 {lab=vdd}
N 960 150 960 180 {lab=gd_s}
N 960 210 1040 210 {lab=vdd}
N 960 240 960 270 {lab=gpd}
N 960 270 1160 270 {lab=gpd}
N 1160 270 1160 300 {lab=gpd}
N 960 270 960 300 {lab=gpd}
N 1160 270 1240 270 {lab=gpd}
N 960 330 960 360 {lab=vss}
N 1160 330 1160 360 {lab=vss}
N 960 360 960 380 {lab=vss}
N 1160 360 1160 380 {lab=vss}
N 960 380 1160 380 {lab=vss}
N 880 120 920 120 {lab=enb}
N 1080 330 1120 330 {lab=enb}
N 1260 -520 1260 480 {lab=gpu}
N 1240 -480 1240 520 {lab=gpd}
N 1260 -520 1400 -520 {lab=gpu}
N 1240 -480 1400 -480 {lab=gpd}
N 1380 -540 1400 -540 {lab=vss}
N 1380 -460 1400 -460 {lab=vdd}
N 1260 -320 1400 -320 {lab=gpu}
N 1240 -280 1400 -280 {lab=gpd}
N 1380 -340 1400 -340 {lab=pub4}
N 1380 -260 1400 -260 {lab=pd4}
N 1260 -120 1400 -120 {lab=gpu}
N 1240 -80 1400 -80 {lab=gpd}
N 1380 -140 1400 -140 {lab=pub3}
N 1380 -60 1400 -60 {lab=pd3}
N 1260 80 1400 80 {lab=gpu}
N 1240 120 1400 120 {lab=gpd}
N 1380 60 1400 60 {lab=pub2}
N 1380 140 1400 140 {lab=pd2}
N 1260 280 1400 280 {lab=gpu}
N 1240 320 1400 320 {lab=gpd}
N 1380 260 1400 260 {lab=pub1}
N 1380 340 1400 340 {lab=pd1}
N 1260 480 1400 480 {lab=gpu}
N 1240 520 1400 520 {lab=gpd}
N 1380 460 1400 460 {lab=pub0}
N 1380 540 1400 540 {lab=pd0}
N 1520 -500 1580 -500 {lab=pad}
N 1520 -300 1580 -300 {lab=pad}
N 1520 -100 1580 -100 {lab=pad}
N 1520 100 1580 100 {lab=pad}
N 1520 300 1580 300 {lab=pad}
N 1520 500 1580 500 {lab=pad}
N 1580 -500 1580 500 {lab=pad}
N 1580 0 1620 0 {lab=pad}
N 1620 0 1660 0 {lab=pad}
N 1620 60 1620 80 {lab=vss}
N -280 330 -280 310 {lab=vdd}
N -280 360 -280 330 {lab=vdd}
N -280 390 -280 410 {lab=enb}
N -340 360 -320 360 {lab=en}
N -340 440 -320 440 {lab=en}
N -340 360 -340 440 {lab=en}
N -700 400 -340 400 {lab=en}
N -280 400 -160 400 {lab=enb}
N -280 440 -280 470 {lab=vss}
N -280 470 -280 490 {lab=vss}
N -280 550 -280 530 {lab=vdd}
N -280 580 -280 550 {lab=vdd}
N -280 610 -280 630 {lab=pub4,pub3,pub2,pub1,pub0}
N -340 580 -320 580 {lab=pu4,pu3,pu2,pu1,pu0}
N -340 660 -320 660 {lab=pu4,pu3,pu2,pu1,pu0}
N -340 580 -340 660 {lab=pu4,pu3,pu2,pu1,pu0}
N -400 620 -340 620 {lab=pu4,pu3,pu2,pu1,pu0}
N -280 620 -160 620 {lab=pub4,pub3,pub2,pub1,pub0}
N -280 660 -280 690 {lab=vss}
N -280 690 -280 710 {lab=vss}
C {devices/ipin.sym} -700 -250 0 0 {name=p1 lab=din}
C {devices/ipin.sym} -700 250 0 0 {name=p2 lab=pin}
C {devices/ipin.sym} -700 -780 0 0 {name=p3 lab=sel}
C {devices/ipin.sym} -700 760 0 0 {name=p4 lab=pu4}
C {devices/ipin.sym} -700 790 0 0 {name=p5 lab=pu3}
C {devices/ipin.sym} -700 820 0 0 {name=p6 lab=pu2}
C {devices/ipin.sym} -700 850 0 0 {name=p7 lab=pu1}
C {devices/ipin.sym} -700 880 0 0 {name=p8 lab=pu0}
C {devices/ipin.sym} -540 760 0 0 {name=p9 lab=pd4}
C {devices/ipin.sym} -540 790 0 0 {name=p10 lab=pd3}
C {devices/ipin.sym} -540 820 0 0 {name=p11 lab=pd2}
C {devices/ipin.sym} -540 850 0 0 {name=p12 lab=pd1}
C {devices/ipin.sym} -540 880 0 0 {name=p13 lab=pd0}
C {devices/ipin.sym} -700 400 0 0 {name=p14 lab=en}
C {devices/iopin.sym} 1660 0 0 0 {name=p15 lab=pad}
C {devices/iopin.sym} -700 -900 2 0 {name=p16 lab=vdd}
C {devices/iopin.sym} 1660 -640 0 0 {name=p17 lab=vddq}
C {devices/iopin.sym} -700 960 2 0 {name=p18 lab=vss}
T {ZQ codes: pu to the code inverters, pd straight to the NMOS code switches} -700 720 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 -820 0 0 {name=MPsel l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -740 0 0 {name=MNsel l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -820 0 0 {name=MPselp l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 -740 0 0 {name=MNselp l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 -690 0 0 {name=l5 lab=vss}
C {devices/lab_pin.sym} -80 -690 0 0 {name=l8 lab=vss}
T {sel, static: seln and selp from two equal
minimum inverters (0.3 / 0.6 um), so both
gates of every TG are driven alike} -360 -1000 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -260 -620 0 1 {name=MCselnp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 -540 0 0 {name=MCselnn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -60 -620 0 1 {name=MCselpp l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 -540 0 0 {name=MCselpn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -220 -780 0 0 {name=l1 lab=seln}
C {devices/lab_pin.sym} 60 -780 0 1 {name=l2 lab=selp}
C {devices/lab_pin.sym} -280 -560 0 0 {name=l9 lab=vdd}
C {devices/lab_pin.sym} -180 -470 0 1 {name=l10 lab=vss}
C {devices/lab_pin.sym} -80 -560 0 0 {name=l11 lab=vdd}
C {devices/lab_pin.sym} 20 -470 0 1 {name=l12 lab=vss}
T {MCsel*: 0.5 um MOS capacitors on seln
and selp: hold them against the x swing
through the TG overlap} -360 -470 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -420 0 0 {name=MNtda l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -420 0 0 {name=MPtda l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 90 -420 0 0 {name=l13 lab=selp}
C {devices/lab_pin.sym} 440 -420 0 0 {name=l14 lab=seln}
C {devices/lab_pin.sym} 280 -420 0 1 {name=l15 lab=vss}
C {devices/lab_pin.sym} 620 -420 0 1 {name=l16 lab=vdd}
C {devices/capa.sym} 660 -530 0 0 {name=Cwxda m=1 value=3f}
C {devices/lab_pin.sym} 660 -480 0 0 {name=l17 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 -500 0 0 {name=MCxdan l=0.13u w=3.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -560 0 0 {name=MCxdap l=0.13u w=4.56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 760 -440 0 1 {name=l18 lab=vss}
C {devices/lab_pin.sym} 820 -620 0 1 {name=l19 lab=vdd}
C {devices/lab_pin.sym} 600 -560 0 0 {name=l89 lab=xda}
T {dummy TG (on when sel = 1) into a copy of x's
load: din loads its predriver alike at every
FFE code; MCxda*: gates equal to the NAND2 and
NOR2 inputs on x (n 1.6 + 1.8 um, p 1.16 + 3.4 um),
Cwxda: a copy of x's wire} 120 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 -150 0 0 {name=MNta l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 -150 0 0 {name=MPta l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 90 -150 0 0 {name=l20 lab=seln}
C {devices/lab_pin.sym} 440 -150 0 0 {name=l21 lab=selp}
C {devices/lab_pin.sym} 280 -150 0 1 {name=l22 lab=vss}
C {devices/lab_pin.sym} 620 -150 0 1 {name=l23 lab=vdd}
C {devices/lab_pin.sym} 680 -180 0 1 {name=l88 lab=x}
T {main TG (sel = 0), 1.1 / 1.1 um: about 1.3 kohm
into x's 20 fF of gates and wire (about 25 ps)} 120 -290 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 150 0 0 {name=MNtb l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 150 0 0 {name=MPtb l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 90 150 0 0 {name=l24 lab=selp}
C {devices/lab_pin.sym} 440 150 0 0 {name=l25 lab=seln}
C {devices/lab_pin.sym} 280 150 0 1 {name=l26 lab=vss}
C {devices/lab_pin.sym} 620 150 0 1 {name=l27 lab=vdd}
T {post TG (sel = 1): the same devices as
the main TG, so both paths match (F6)} 120 230 0 0 0.2 0.2 {}
C {devices/capa.sym} 740 30 0 0 {name=Cwx m=1 value=3f}
C {devices/lab_pin.sym} 740 80 0 0 {name=l28 lab=vss}
T {Cwx: x wire to the two gates} 700 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 160 420 0 0 {name=MNtdb l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 420 0 0 {name=MPtdb l=0.13u w=1.1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 90 420 0 0 {name=l29 lab=seln}
C {devices/lab_pin.sym} 440 420 0 0 {name=l30 lab=selp}
C {devices/lab_pin.sym} 280 420 0 1 {name=l31 lab=vss}
C {devices/lab_pin.sym} 620 420 0 1 {name=l32 lab=vdd}
C {devices/capa.sym} 680 590 0 0 {name=Cwxdb m=1 value=3f}
C {devices/lab_pin.sym} 680 640 0 0 {name=l33 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 620 0 0 {name=MCxdbn l=0.13u w=3.4u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 560 0 0 {name=MCxdbp l=0.13u w=4.56u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 780 680 0 1 {name=l34 lab=vss}
C {devices/lab_pin.sym} 840 500 0 1 {name=l35 lab=vdd}
C {devices/lab_pin.sym} 640 560 0 0 {name=l90 lab=xdb}
T {dummy TG (on when sel = 0) and a copy of
x's load: pin loads its predriver as din does} 120 700 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 -400 0 0 {name=MPgua l=0.13u w=1.16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -400 0 0 {name=MPgub l=0.13u w=1.16u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -270 0 0 {name=MNgua l=0.13u w=1.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 -180 0 0 {name=MNgub l=0.13u w=1.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 -460 0 0 {name=l36 lab=vdd}
C {devices/lab_pin.sym} 960 -130 0 0 {name=l37 lab=vss}
C {devices/lab_pin.sym} 1080 -400 0 0 {name=l38 lab=en}
C {devices/lab_pin.sym} 880 -180 0 0 {name=l39 lab=en}
C {devices/lab_pin.sym} 1040 -270 0 1 {name=l42 lab=vss}
C {devices/lab_pin.sym} 1260 -330 0 1 {name=l91 lab=gpu}
T {NAND2(x, en) -> gpu, the PU data gates of all
73 units (21.9 um): n 1.6 um (x next to gpu),
p 1.16 um, four fingers each; with the NOR2 sized
for din-to-pad rise = fall within 2 ps and the
old per-finger gates' input load (drv_tran)} 880 -660 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 120 0 0 {name=MPgdb l=0.13u w=3.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 940 210 0 0 {name=MPgda l=0.13u w=3.4u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 940 330 0 0 {name=MNgda l=0.13u w=1.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1140 330 0 0 {name=MNgdb l=0.13u w=1.8u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 960 70 0 0 {name=l44 lab=vdd}
C {devices/lab_pin.sym} 960 380 0 0 {name=l45 lab=vss}
C {devices/lab_pin.sym} 880 120 0 0 {name=l46 lab=enb}
C {devices/lab_pin.sym} 1080 330 0 0 {name=l47 lab=enb}
C {devices/lab_pin.sym} 1040 210 0 1 {name=l49 lab=vdd}
C {devices/lab_pin.sym} 1240 270 0 0 {name=l92 lab=gpd}
T {NOR2(x, enb) -> gpd, the PD data gates
(21.9 um): p 3.4 um stack (x next to gpd)
turns the PD on as fast as the NAND2 turns
the PU on; n 1.8 um turns it off ahead} 880 440 0 0 0.2 0.2 {}
C {sst_finger.sym} 1460 -500 0 0 {name=xfb u=42 lu=5.83e-6 ld=6.18e-6 wr=1.33e-6 m=1}
C {devices/lab_pin.sym} 1380 -540 0 0 {name=l52 lab=vss}
C {devices/lab_pin.sym} 1380 -460 0 0 {name=l53 lab=vdd}
C {devices/lab_pin.sym} 1460 -580 0 0 {name=l54 lab=vddq}
C {devices/lab_pin.sym} 1460 -420 0 0 {name=l55 lab=vss}
T {xfb: base, 42 units, codes held on; rppd
1.33 um wide (2.625 cells) x 5.83 / 6.18 um} 1680 -560 0 0 0.2 0.2 {}
C {sst_finger.sym} 1460 -300 0 0 {name=xf4 u=16 lu=5.83e-6 ld=6.18e-6 wr=0.5e-6 m=1}
C {devices/lab_pin.sym} 1380 -340 0 0 {name=l56 lab=pub4}
C {devices/lab_pin.sym} 1380 -260 0 0 {name=l57 lab=pd4}
C {devices/lab_pin.sym} 1460 -380 0 0 {name=l58 lab=vddq}
C {devices/lab_pin.sym} 1460 -220 0 0 {name=l59 lab=vss}
T {xf4: code bit 4, 16 units: one rppd
cell, 0.5 x 5.83 um up, 0.5 x 6.18 um down} 1680 -360 0 0 0.2 0.2 {}
C {sst_finger.sym} 1460 -100 0 0 {name=xf3 u=8 lu=11.935e-6 ld=12.635e-6 wr=0.5e-6 m=1}
C {devices/lab_pin.sym} 1380 -140 0 0 {name=l60 lab=pub3}
C {devices/lab_pin.sym} 1380 -60 0 0 {name=l61 lab=pd3}
C {devices/lab_pin.sym} 1460 -180 0 0 {name=l62 lab=vddq}
C {devices/lab_pin.sym} 1460 -20 0 0 {name=l63 lab=vss}
T {xf3: bit 3, 8 units: two cells' resistance
in one rppd, less one pair of heads
(11.935 / 12.635 um)} 1680 -160 0 0 0.2 0.2 {}
C {sst_finger.sym} 1460 100 0 0 {name=xf2 u=4 lu=24.145e-6 ld=25.545e-6 wr=0.5e-6 m=1}
C {devices/lab_pin.sym} 1380 60 0 0 {name=l64 lab=pub2}
C {devices/lab_pin.sym} 1380 140 0 0 {name=l65 lab=pd2}
C {devices/lab_pin.sym} 1460 20 0 0 {name=l66 lab=vddq}
C {devices/lab_pin.sym} 1460 180 0 0 {name=l67 lab=vss}
T {xf2: bit 2, 4 units (24.145 / 25.545 um)} 1680 60 0 0 0.2 0.2 {}
C {sst_finger.sym} 1460 300 0 0 {name=xf1 u=2 lu=48.57e-6 ld=51.37e-6 wr=0.5e-6 m=1}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l68 lab=pub1}
C {devices/lab_pin.sym} 1380 340 0 0 {name=l69 lab=pd1}
C {devices/lab_pin.sym} 1460 220 0 0 {name=l70 lab=vddq}
C {devices/lab_pin.sym} 1460 380 0 0 {name=l71 lab=vss}
T {xf1: bit 1, 2 units (48.57 / 51.37 um)} 1680 260 0 0 0.2 0.2 {}
C {sst_finger.sym} 1460 500 0 0 {name=xf0 u=1 lu=97.415e-6 ld=103.015e-6 wr=0.5e-6 m=1}
C {devices/lab_pin.sym} 1380 460 0 0 {name=l72 lab=pub0}
C {devices/lab_pin.sym} 1380 540 0 0 {name=l73 lab=pd0}
C {devices/lab_pin.sym} 1460 420 0 0 {name=l74 lab=vddq}
C {devices/lab_pin.sym} 1460 580 0 0 {name=l75 lab=vss}
T {xf0: bit 0, 1 unit (97.415 / 103.015 um);
one rppd a leg: ratios within 0.5 % of the
16-cell chains at every corner (contact share)} 1680 460 0 0 0.2 0.2 {}
C {devices/capa.sym} 1620 30 0 0 {name=Cwp m=1 value=2f}
C {devices/lab_pin.sym} 1620 80 0 0 {name=l76 lab=vss}
T {Cwp: fingers to the pad bus, a unit of weight} 1680 -20 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 360 0 0 {name=MPen l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 440 0 0 {name=MNen l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 310 0 0 {name=l77 lab=vdd}
C {devices/lab_pin.sym} -280 490 0 0 {name=l78 lab=vss}
C {devices/lab_pin.sym} -160 400 0 1 {name=l79 lab=enb}
T {enb for the NOR2, static, minimum size} -150 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -300 580 0 0 {name=MPcu[4:0] l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 660 0 0 {name=MNcu[4:0] l=0.13u w=0.15u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -280 530 0 0 {name=l82 lab=vdd}
C {devices/lab_pin.sym} -280 710 0 0 {name=l83 lab=vss}
C {devices/lab_pin.sym} -400 620 0 0 {name=l84 lab=pu4,pu3,pu2,pu1,pu0}
C {devices/lab_pin.sym} -160 620 0 1 {name=l85 lab=pub4,pub3,pub2,pub1,pub0}
T {pub = NOT pu, five inverters: the PMOS code
switches are on when low; static, minimum size} -150 650 0 0 0.2 0.2 {}
