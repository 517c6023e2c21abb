v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {zq_cmp: clocked comparator of inp against VDDQ/2 with input swap (F4)} -2500 -1040 0 0 0.5 0.5 {}
T {cmp = 1 when inp > ref (swap = 0) or inp < ref (swap = 1): decided on each strobe rise while en = 1, held until the next one.
ref = VDDQ/2 from two equal rppd resistors. The swap mux exchanges the preamp's inputs, so the logic's average of the
two codes cancels the offset of preamp and latch; what stays is the divider's error. en = 0: divider, bias and clock off, cmp = 0.} -2500 -980 0 0 0.28 0.28 {}
C {devices/ipin.sym} -820 -590 0 0 {name=p1 lab=inp}
C {devices/ipin.sym} -2500 -330 0 0 {name=p2 lab=en}
C {devices/ipin.sym} -2100 -330 0 0 {name=p3 lab=strobe}
C {devices/ipin.sym} -1500 70 0 0 {name=p4 lab=swap}
C {devices/opin.sym} 3700 -235 0 0 {name=p5 lab=cmp}
C {devices/iopin.sym} -1250 -700 2 0 {name=p6 lab=vddq}
C {devices/iopin.sym} -2500 -800 2 0 {name=p7 lab=vdd}
C {devices/iopin.sym} -2500 400 2 0 {name=p8 lab=vss}
N -2500 -800 3700 -800 {lab=vdd}
N -1250 -700 -950 -700 {lab=vddq}
N -2500 400 3700 400 {lab=vss}

T {controls} -2500 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -2400 -400 0 0 {name=MPE l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2400 -260 0 0 {name=MNE l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -2380 -430 -2380 -800 {lab=vdd}
N -2380 -400 -2380 -430 {lab=vdd}
N -2380 -370 -2380 -330 {lab=enb}
N -2380 -330 -2380 -290 {lab=enb}
N -2380 -330 -2320 -330 {lab=enb}
C {devices/lab_pin.sym} -2320 -330 0 1 {name=l1 sig_type=std_logic lab=enb}
N -2380 -230 -2380 400 {lab=vss}
N -2380 -260 -2380 -230 {lab=vss}
N -2420 -400 -2420 -330 {lab=en}
N -2420 -330 -2420 -260 {lab=en}
N -2500 -330 -2420 -330 {lab=en}
T {MPE, MNE:
enb = NOT en,
minimum} -2500 -600 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -2000 -400 0 0 {name=MPG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -1800 -400 0 0 {name=MPG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -260 0 0 {name=MNG1 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -2000 -160 0 0 {name=MNG2 l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1980 -430 -1980 -800 {lab=vdd}
N -1980 -400 -1980 -430 {lab=vdd}
N -1780 -430 -1780 -800 {lab=vdd}
N -1780 -400 -1780 -430 {lab=vdd}
N -1980 -370 -1980 -330 {lab=ckb}
N -1980 -330 -1980 -290 {lab=ckb}
N -1780 -370 -1780 -330 {lab=ckb}
N -1980 -330 -1780 -330 {lab=ckb}
N -1780 -330 -1620 -330 {lab=ckb}
N -1980 -230 -1980 -190 {lab=ng1}
N -1980 -130 -1980 400 {lab=vss}
N -1980 -160 -1980 -130 {lab=vss}
N -1980 -260 -1930 -260 {lab=vss}
C {devices/lab_pin.sym} -1930 -260 0 1 {name=l2 sig_type=std_logic lab=vss}
N -2020 -400 -2020 -330 {lab=strobe}
N -2020 -330 -2020 -260 {lab=strobe}
N -2100 -330 -2020 -330 {lab=strobe}
C {devices/lab_pin.sym} -1820 -400 0 0 {name=l3 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} -2020 -160 0 0 {name=l4 sig_type=std_logic lab=en}
T {MPG1, MPG2, MNG1, MNG2:
ckb = NAND(strobe, en);
en = 0 keeps the latch
in precharge; 0.6 um} -1960 -100 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1600 -400 0 0 {name=MPK l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1600 -260 0 0 {name=MNK l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1580 -430 -1580 -800 {lab=vdd}
N -1580 -400 -1580 -430 {lab=vdd}
N -1580 -370 -1580 -330 {lab=clk}
N -1580 -330 -1580 -290 {lab=clk}
N -1580 -330 -1520 -330 {lab=clk}
C {devices/lab_pin.sym} -1520 -330 0 1 {name=l5 sig_type=std_logic lab=clk}
N -1580 -230 -1580 400 {lab=vss}
N -1580 -260 -1580 -230 {lab=vss}
N -1620 -400 -1620 -330 {lab=ckb}
N -1620 -330 -1620 -260 {lab=ckb}
T {MPK, MNK: clk = NOT ckb,
2 / 1 um: drives M0 and
the four precharge gates} -1560 -200 0 0 0.2 0.2 {}

C {sg13g2_pr/sg13_lv_pmos.sym} -1400 0 0 0 {name=MPS l=0.13u w=0.6u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 140 0 0 {name=MNS l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N -1380 -30 -1380 -800 {lab=vdd}
N -1380 0 -1380 -30 {lab=vdd}
N -1380 30 -1380 70 {lab=swb}
N -1380 70 -1380 110 {lab=swb}
N -1380 70 -1320 70 {lab=swb}
C {devices/lab_pin.sym} -1320 70 0 1 {name=l6 sig_type=std_logic lab=swb}
N -1380 170 -1380 400 {lab=vss}
N -1380 140 -1380 170 {lab=vss}
N -1420 0 -1420 70 {lab=swap}
N -1420 70 -1420 140 {lab=swap}
N -1500 70 -1420 70 {lab=swap}
T {MPS, MNS: swb = NOT swap,
minimum} -1560 230 0 0 0.2 0.2 {}

T {VDDQ/2 divider} -1250 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1120 -620 0 0 {name=MPH l=0.13u w=32u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
N -1100 -650 -1100 -700 {lab=vddq}
N -1100 -620 -1100 -650 {lab=vddq}
C {devices/lab_pin.sym} -1140 -620 0 0 {name=l7 sig_type=std_logic lab=enb}
N -1100 -590 -1100 -550 {lab=dt}
C {sg13g2_pr/rppd.sym} -1100 -520 0 0 {name=RT w=2e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=19.5k}
N -1100 -490 -1100 -470 {lab=ref}
N -1100 -470 -1100 -450 {lab=ref}
C {sg13g2_pr/rppd.sym} -1100 -420 0 0 {name=RB w=2e-6 l=150e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=19.5k}
N -1100 -390 -1100 -360 {lab=db}
C {sg13g2_pr/sg13_lv_nmos.sym} -1120 -330 0 0 {name=MNF l=0.13u w=12u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -1140 -330 0 0 {name=l8 sig_type=std_logic lab=en}
N -1100 -300 -1100 400 {lab=vss}
N -1100 -330 -1100 -300 {lab=vss}
N -1100 -470 -950 -470 {lab=ref}
N -950 -470 -880 -470 {lab=ref}
C {devices/lab_pin.sym} -880 -470 0 1 {name=l9 sig_type=std_logic lab=ref}
N -950 -470 -950 -380 {lab=ref}
C {sg13g2_pr/sg13_lv_nmos.sym} -930 -380 0 0 {name=MCR l=10u w=20u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
N -910 -410 -910 -380 {lab=vss}
N -910 -380 -910 -350 {lab=vss}
N -910 -350 -910 400 {lab=vss}
T {MPH: vddq switch, 32 um in 8
fingers (about 50 ohm): its drop
stays within 0.2 mV of MNF's at
every corner} -1300 -290 0 0 0.2 0.2 {}
T {RT, RB: rppd 2 x 150 um,
19.5 kohm each, 31 uA while en;
300 um2 each holds the kit's
sheet mismatch to about 0.2 mV
on ref} -1300 -180 0 0 0.2 0.2 {}
T {MNF: vss switch, 12 um in 4
fingers, its drop matched to MPH} -1300 -40 0 0 0.2 0.2 {}
T {MCR: gate capacitor, 20 x 10 um
(about 2 pF): holds ref against
the mux's switching charge} -895 -215 0 0 0.2 0.2 {}

T {swap mux} -780 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -560 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -560 0 1 {name=MP1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -820 -590 -740 -590 {lab=inp}
N -740 -590 -480 -590 {lab=inp}
N -740 -530 -480 -530 {lab=a}
N -740 -560 -680 -560 {lab=vss}
C {devices/lab_pin.sym} -680 -560 0 1 {name=l10 sig_type=std_logic lab=vss}
N -480 -560 -540 -560 {lab=vdd}
C {devices/lab_pin.sym} -540 -560 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 -560 0 0 {name=l12 sig_type=std_logic lab=swb}
C {devices/lab_pin.sym} -440 -560 0 1 {name=l13 sig_type=std_logic lab=swap}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -560 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -560 0 1 {name=MP2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -340 -590 -280 -590 {lab=ref}
C {devices/lab_pin.sym} -340 -590 0 0 {name=l14 sig_type=std_logic lab=ref}
N -280 -590 -20 -590 {lab=ref}
N -480 -530 -280 -530 {lab=a}
N -280 -530 -20 -530 {lab=a}
N -280 -560 -220 -560 {lab=vss}
C {devices/lab_pin.sym} -220 -560 0 1 {name=l15 sig_type=std_logic lab=vss}
N -20 -560 -80 -560 {lab=vdd}
C {devices/lab_pin.sym} -80 -560 0 0 {name=l16 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -560 0 0 {name=l17 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 20 -560 0 1 {name=l18 sig_type=std_logic lab=swb}
N -20 -530 100 -530 {lab=a}
C {devices/capa.sym} 100 -500 0 0 {name=CWa value=2f m=1}
C {devices/lab_pin.sym} 100 -470 0 0 {name=l19 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -530 0 1 {name=l20 sig_type=std_logic lab=a}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 -260 0 0 {name=MN3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} -460 -260 0 1 {name=MP3 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -800 -290 -740 -290 {lab=ref}
C {devices/lab_pin.sym} -800 -290 0 0 {name=l21 sig_type=std_logic lab=ref}
N -740 -290 -480 -290 {lab=ref}
N -740 -230 -480 -230 {lab=b}
N -740 -260 -680 -260 {lab=vss}
C {devices/lab_pin.sym} -680 -260 0 1 {name=l22 sig_type=std_logic lab=vss}
N -480 -260 -540 -260 {lab=vdd}
C {devices/lab_pin.sym} -540 -260 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -780 -260 0 0 {name=l24 sig_type=std_logic lab=swb}
C {devices/lab_pin.sym} -440 -260 0 1 {name=l25 sig_type=std_logic lab=swap}
C {sg13g2_pr/sg13_lv_nmos.sym} -300 -260 0 0 {name=MN4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -260 0 1 {name=MP4 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N -340 -290 -280 -290 {lab=inp}
C {devices/lab_pin.sym} -340 -290 0 0 {name=l26 sig_type=std_logic lab=inp}
N -280 -290 -20 -290 {lab=inp}
N -480 -230 -280 -230 {lab=b}
N -280 -230 -20 -230 {lab=b}
N -280 -260 -220 -260 {lab=vss}
C {devices/lab_pin.sym} -220 -260 0 1 {name=l27 sig_type=std_logic lab=vss}
N -20 -260 -80 -260 {lab=vdd}
C {devices/lab_pin.sym} -80 -260 0 0 {name=l28 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} -320 -260 0 0 {name=l29 sig_type=std_logic lab=swap}
C {devices/lab_pin.sym} 20 -260 0 1 {name=l30 sig_type=std_logic lab=swb}
N -20 -230 100 -230 {lab=b}
C {devices/capa.sym} 100 -200 0 0 {name=CWb value=2f m=1}
C {devices/lab_pin.sym} 100 -170 0 0 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 100 -230 0 1 {name=l32 sig_type=std_logic lab=b}
T {MN1..MN4, MP1..MP4: transmission gates 1 / 2 um.
swap = 0: a = inp, b = ref;  swap = 1: a = ref, b = inp.
They carry only gate charge: no drop at DC.
CWa, CWb: wire estimates} -780 -120 0 0 0.2 0.2 {}

T {preamp} 300 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -620 0 0 {name=MPB l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 320 -650 320 -800 {lab=vdd}
N 320 -620 320 -650 {lab=vdd}
C {devices/lab_pin.sym} 280 -620 0 0 {name=l33 sig_type=std_logic lab=enb}
N 320 -590 320 -530 {lab=rb}
C {sg13g2_pr/rppd.sym} 320 -500 0 0 {name=RBI w=0.5e-6 l=60e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=31k}
N 320 -470 320 -310 {lab=bn}
N 320 -310 320 -290 {lab=bn}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -260 0 0 {name=MB l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 320 -230 320 400 {lab=vss}
N 320 -260 320 -230 {lab=vss}
N 280 -260 280 -310 {lab=bn}
N 280 -310 320 -310 {lab=bn}
N 320 -310 450 -310 {lab=bn}
N 450 -310 450 -260 {lab=bn}
N 450 -260 610 -260 {lab=bn}
C {devices/lab_wire.sym} 400 -310 0 0 {name=l34 sig_type=std_logic lab=bn}
T {MPB, RBI, MB: bias, about
20 uA while en: RBI 31 kohm
from vdd less a Vgs into
MB, 1 / 1 um} 90 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 500 -620 0 0 {name=RL1 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=30k}
N 500 -800 500 -650 {lab=vdd}
N 500 -590 500 -510 {lab=o1}
N 500 -510 500 -430 {lab=o1}
N 500 -510 560 -510 {lab=o1}
C {devices/capa.sym} 560 -480 0 0 {name=CWo1 value=1f m=1}
C {devices/lab_pin.sym} 560 -450 0 0 {name=l35 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 560 -510 0 1 {name=l36 sig_type=std_logic lab=o1}
C {sg13g2_pr/sg13_lv_nmos.sym} 480 -400 0 0 {name=MA1 l=1.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 460 -400 0 0 {name=l37 sig_type=std_logic lab=a}
N 500 -400 560 -400 {lab=vss}
C {devices/lab_pin.sym} 560 -400 0 1 {name=l38 sig_type=std_logic lab=vss}
N 500 -370 500 -330 {lab=ts}
N 500 -330 650 -330 {lab=ts}
N 650 -330 800 -330 {lab=ts}
N 800 -370 800 -330 {lab=ts}
C {devices/lab_wire.sym} 570 -330 0 0 {name=l39 sig_type=std_logic lab=ts}
C {sg13g2_pr/sg13_lv_nmos.sym} 820 -400 0 1 {name=MA2 l=1.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 840 -400 0 1 {name=l40 sig_type=std_logic lab=b}
N 800 -400 690 -400 {lab=vss}
C {devices/lab_pin.sym} 690 -400 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sg13g2_pr/rppd.sym} 800 -620 0 0 {name=RL2 w=0.5e-6 l=58e-6 model=rppd body=vss spiceprefix=X b=0 m=1 value=30k}
N 800 -800 800 -650 {lab=vdd}
N 800 -590 800 -510 {lab=o2}
N 800 -510 800 -430 {lab=o2}
N 800 -510 900 -510 {lab=o2}
C {devices/capa.sym} 900 -480 0 0 {name=CWo2 value=1f m=1}
C {devices/lab_pin.sym} 900 -450 0 0 {name=l42 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 900 -510 0 1 {name=l43 sig_type=std_logic lab=o2}
C {sg13g2_pr/sg13_lv_nmos.sym} 630 -260 0 0 {name=MT l=1u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 650 -330 650 -290 {lab=ts}
N 650 -230 650 400 {lab=vss}
N 650 -260 650 -230 {lab=vss}
T {MA1, MA2: preamp pair 48 / 1.5 um in
8 fingers: 72 um2 holds Vt to 0.46 mV a
device, W/L 32 lifts the gain to divide the
latch's offset; the latch kicks o1, o2} 670 -200 0 0 0.2 0.2 {}
T {RL1, RL2: rppd 0.5 x 58 um, 30 kohm:
18 uA a side drops 0.53 V, gain about 8,
o1 and o2 near 0.67 V for the latch pair} 670 -90 0 0 0.2 0.2 {}
T {MT: tail, twice MB: about 36 uA} 670 0 0 0 0.2 0.2 {}
T {CWo1, CWo2: wire estimates} 670 50 0 0 0.2 0.2 {}

T {StrongARM latch} 1100 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1100 -240 0 0 {name=M9 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1120 -270 1120 -800 {lab=vdd}
N 1120 -240 1120 -270 {lab=vdd}
N 1120 -210 1120 -170 {lab=p1}
C {devices/lab_pin.sym} 1120 -170 0 1 {name=l44 sig_type=std_logic lab=p1}
C {devices/lab_pin.sym} 1080 -240 0 0 {name=l45 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 -240 0 0 {name=M7 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1320 -270 1320 -800 {lab=vdd}
N 1320 -240 1320 -270 {lab=vdd}
N 1320 -210 1320 -170 {lab=outn}
C {devices/lab_pin.sym} 1320 -170 0 1 {name=l46 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 1280 -240 0 0 {name=l47 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -240 0 0 {name=M5 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1470 -270 1470 -800 {lab=vdd}
N 1470 -240 1470 -270 {lab=vdd}
N 1470 -210 1470 -160 {lab=outn}
N 1470 -160 1470 -110 {lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1750 -240 0 1 {name=M6 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1730 -270 1730 -800 {lab=vdd}
N 1730 -240 1730 -270 {lab=vdd}
N 1730 -210 1730 -160 {lab=outp}
N 1730 -160 1730 -110 {lab=outp}
N 1430 -240 1430 -130 {lab=outp}
N 1430 -130 1430 -80 {lab=outp}
N 1770 -240 1770 -190 {lab=outn}
N 1770 -190 1770 -80 {lab=outn}
N 1730 -160 1430 -130 {lab=outp}
N 1470 -160 1770 -190 {lab=outn}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 -80 0 0 {name=M3 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1470 -80 1520 -80 {lab=vss}
C {devices/lab_pin.sym} 1520 -80 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 -80 0 1 {name=M4 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 1730 -80 1680 -80 {lab=vss}
C {devices/lab_pin.sym} 1680 -80 0 0 {name=l49 sig_type=std_logic lab=vss}
N 1470 -50 1470 -15 {lab=p1}
N 1470 -15 1470 20 {lab=p1}
C {devices/lab_wire.sym} 1470 -15 0 0 {name=l50 sig_type=std_logic lab=p1}
N 1730 -50 1730 -15 {lab=p2}
N 1730 -15 1730 20 {lab=p2}
C {devices/lab_wire.sym} 1730 -15 0 0 {name=l51 sig_type=std_logic lab=p2}
C {devices/lab_wire.sym} 1470 -125 0 0 {name=l52 sig_type=std_logic lab=outn}
C {devices/lab_wire.sym} 1730 -125 0 0 {name=l53 sig_type=std_logic lab=outp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1450 50 0 0 {name=M1 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1430 50 0 0 {name=l54 sig_type=std_logic lab=o2}
N 1470 50 1520 50 {lab=vss}
C {devices/lab_pin.sym} 1520 50 0 1 {name=l55 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 50 0 1 {name=M2 l=0.5u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1770 50 0 1 {name=l56 sig_type=std_logic lab=o1}
N 1730 50 1680 50 {lab=vss}
C {devices/lab_pin.sym} 1680 50 0 0 {name=l57 sig_type=std_logic lab=vss}
N 1470 80 1470 100 {lab=tl}
N 1470 100 1600 100 {lab=tl}
N 1600 100 1730 100 {lab=tl}
N 1730 100 1730 80 {lab=tl}
N 1600 100 1600 120 {lab=tl}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 150 0 0 {name=M0 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1560 150 0 0 {name=l58 sig_type=std_logic lab=clk}
N 1600 180 1600 400 {lab=vss}
N 1600 150 1600 180 {lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1900 -240 0 0 {name=M8 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 1920 -270 1920 -800 {lab=vdd}
N 1920 -240 1920 -270 {lab=vdd}
N 1920 -210 1920 -170 {lab=outp}
C {devices/lab_pin.sym} 1920 -170 0 1 {name=l59 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 1880 -240 0 0 {name=l60 sig_type=std_logic lab=clk}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 -240 0 0 {name=M10 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2120 -270 2120 -800 {lab=vdd}
N 2120 -240 2120 -270 {lab=vdd}
N 2120 -210 2120 -170 {lab=p2}
C {devices/lab_pin.sym} 2120 -170 0 1 {name=l61 sig_type=std_logic lab=p2}
C {devices/lab_pin.sym} 2080 -240 0 0 {name=l62 sig_type=std_logic lab=clk}
T {M1, M2: latch pair 2 / 0.5 um on the preamp
outputs (o2 on M1: cmp = 1 when a > b); its
offset is divided by the preamp gain and
cancelled by the swap} 1100 200 0 0 0.2 0.2 {}
T {M0: clocked tail, 2 um
M3..M6: cross-coupled latch, 1 um
M7..M10: precharge, 0.5 um, while
clk is low (no memory of the last
decision)} 1620 220 0 0 0.2 0.2 {}

T {hold latch and output} 2300 -760 0 0 0.35 0.35 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2300 -300 0 0 {name=MAP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2500 -300 0 0 {name=MAP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 -300 0 0 {name=MAP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2320 -330 2320 -800 {lab=vdd}
N 2320 -300 2320 -330 {lab=vdd}
N 2520 -330 2520 -800 {lab=vdd}
N 2520 -300 2520 -330 {lab=vdd}
N 2720 -330 2720 -800 {lab=vdd}
N 2720 -300 2720 -330 {lab=vdd}
N 2320 -270 2320 -240 {lab=q}
N 2520 -270 2520 -240 {lab=q}
N 2720 -270 2720 -240 {lab=q}
N 2320 -240 2520 -240 {lab=q}
N 2520 -240 2720 -240 {lab=q}
N 2720 -240 2760 -240 {lab=q}
C {devices/lab_pin.sym} 2760 -240 0 1 {name=l63 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2280 -300 0 0 {name=l64 sig_type=std_logic lab=outn}
C {devices/lab_pin.sym} 2480 -300 0 0 {name=l65 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2680 -300 0 0 {name=l66 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -170 0 0 {name=MAN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 -80 0 0 {name=MAN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2300 10 0 0 {name=MAN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2320 -240 2320 -200 {lab=q}
N 2320 -140 2320 -110 {lab=xq3}
N 2320 -50 2320 -20 {lab=xq}
N 2320 40 2320 400 {lab=vss}
N 2320 10 2320 40 {lab=vss}
N 2320 -170 2370 -170 {lab=vss}
C {devices/lab_pin.sym} 2370 -170 0 1 {name=l67 sig_type=std_logic lab=vss}
N 2320 -80 2370 -80 {lab=vss}
C {devices/lab_pin.sym} 2370 -80 0 1 {name=l68 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2280 -170 0 0 {name=l69 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2280 -80 0 0 {name=l70 sig_type=std_logic lab=vdd}
C {devices/lab_pin.sym} 2280 10 0 0 {name=l71 sig_type=std_logic lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2900 -300 0 0 {name=MBP1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3100 -300 0 0 {name=MBP2 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 3300 -300 0 0 {name=MBP3 l=0.13u w=0.3u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
N 2920 -330 2920 -800 {lab=vdd}
N 2920 -300 2920 -330 {lab=vdd}
N 3120 -330 3120 -800 {lab=vdd}
N 3120 -300 3120 -330 {lab=vdd}
N 3320 -330 3320 -800 {lab=vdd}
N 3320 -300 3320 -330 {lab=vdd}
N 2920 -270 2920 -240 {lab=qb}
N 3120 -270 3120 -240 {lab=qb}
N 3320 -270 3320 -240 {lab=qb}
N 2920 -240 3120 -240 {lab=qb}
N 3120 -240 3320 -240 {lab=qb}
N 3320 -240 3480 -240 {lab=qb}
C {devices/lab_wire.sym} 3400 -240 0 0 {name=l72 sig_type=std_logic lab=qb}
C {devices/lab_pin.sym} 2880 -300 0 0 {name=l73 sig_type=std_logic lab=outp}
C {devices/lab_pin.sym} 3080 -300 0 0 {name=l74 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 3280 -300 0 0 {name=l75 sig_type=std_logic lab=en}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -170 0 0 {name=MBN2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 -80 0 0 {name=MBN3 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2900 10 0 0 {name=MBN1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 2920 -240 2920 -200 {lab=qb}
N 2920 -140 2920 -110 {lab=xqb3}
N 2920 -50 2920 -20 {lab=xqb}
N 2920 40 2920 400 {lab=vss}
N 2920 10 2920 40 {lab=vss}
N 2920 -170 2970 -170 {lab=vss}
C {devices/lab_pin.sym} 2970 -170 0 1 {name=l76 sig_type=std_logic lab=vss}
N 2920 -80 2970 -80 {lab=vss}
C {devices/lab_pin.sym} 2970 -80 0 1 {name=l77 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2880 -170 0 0 {name=l78 sig_type=std_logic lab=q}
C {devices/lab_pin.sym} 2880 -80 0 0 {name=l79 sig_type=std_logic lab=en}
C {devices/lab_pin.sym} 2880 10 0 0 {name=l80 sig_type=std_logic lab=outp}
T {MAP1..3, MAN1..3: q = NAND(outn, qb, 1);
MBP1..3, MBN1..3: qb = NAND(outp, q, en).
Latch precharged (outn = outp = 1): q, qb held.
en = 0 forces qb = 1, cmp = 0: no metastable
rest while disabled. MAP3, MAN3 tied on, so
both NANDs load the latch alike. 0.5 / 0.3 um} 2300 100 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3500 -300 0 0 {name=MPO l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 -170 0 0 {name=MNO l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
N 3520 -330 3520 -800 {lab=vdd}
N 3520 -300 3520 -330 {lab=vdd}
N 3520 -270 3520 -235 {lab=cmp}
N 3520 -235 3520 -200 {lab=cmp}
N 3520 -140 3520 400 {lab=vss}
N 3520 -170 3520 -140 {lab=vss}
N 3480 -300 3480 -240 {lab=qb}
N 3480 -240 3480 -170 {lab=qb}
N 3520 -235 3640 -235 {lab=cmp}
N 3640 -235 3700 -235 {lab=cmp}
C {devices/capa.sym} 3640 -205 0 0 {name=CWcmp value=3f m=1}
C {devices/lab_pin.sym} 3640 -175 0 1 {name=l81 sig_type=std_logic lab=vss}
T {MPO, MNO: cmp = NOT qb,
1 / 0.5 um to the logic's
flop; CWcmp: wire estimate} 3540 -100 0 0 0.2 0.2 {}
