v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {sst_finger: one finger of sst_slice, u units of conductance (1/58 of 960 ohm each).
Pull-up leg above the pad, pull-down leg below; in each leg the static code switch
sits at the rail and the data switch next to the rppd, so a data edge charges only
the rppd end. Sizes scale with u; every device keeps m = 1 (the slice's weight m
reaches them through this instance's m = 1).} -300 -520 0 0 0.25 0.25 {}
N -300 -360 200 -360 {lab=vddq}
N -300 360 200 360 {lab=vss}
N -300 -280 -20 -280 {lab=cu}
N -300 -160 -20 -160 {lab=gpu}
N -300 160 -20 160 {lab=gpd}
N -300 280 -20 280 {lab=cd}
N 20 -360 20 -310 {lab=vddq}
N 20 -280 20 -310 {lab=vddq}
N 20 -250 20 -190 {lab=ru}
N 20 -130 20 -100 {lab=fu}
N 20 -40 20 0 {lab=pad}
N 20 0 20 40 {lab=pad}
N 20 0 200 0 {lab=pad}
N 20 100 20 130 {lab=fd}
N 20 190 20 250 {lab=rd}
N 20 310 20 360 {lab=vss}
N 20 280 20 310 {lab=vss}
N 20 -160 120 -160 {lab=vddq}
N 20 160 120 160 {lab=vss}
C {devices/iopin.sym} -300 -360 2 0 {name=p6 lab=vddq}
C {devices/ipin.sym} -300 -280 0 0 {name=p1 lab=cu}
C {devices/ipin.sym} -300 -160 0 0 {name=p2 lab=gpu}
C {devices/ipin.sym} -300 160 0 0 {name=p3 lab=gpd}
C {devices/ipin.sym} -300 280 0 0 {name=p4 lab=cd}
C {devices/iopin.sym} 200 0 0 0 {name=p5 lab=pad}
C {devices/iopin.sym} -300 360 2 0 {name=p7 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -280 0 0 {name=MCU l=0.13u w="'0.6e-6*u'" ng="'4*u'" m=1 model=sg13_lv_pmos spiceprefix=X}
T {MCU: code switch at the rail, static (cu low = bit on);
0.6 um a unit as four 0.15 um fingers (the kit's
narrowest fingers give the most conductance per um):
a third of the leg's MOS resistance} 220 -330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 -160 0 0 {name=MSU l=0.13u w="'0.3e-6*u'" ng="'2*u'" m=1 model=sg13_lv_pmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -160 0 1 {name=l1 lab=vddq}
T {MSU: data switch, 0.3 um a unit as two 0.15 um
fingers; with MCU about 11 % of the leg's drop at
VDDQ/2 (rppd carries the rest: slope within 1.2 %
of chord at every corner, F4)} 220 -210 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 -70 0 0 {name=RU w=wr l=lu model=rppd body=vss spiceprefix=X b=0 m=1}
T {RU: rppd wr x lu from the slice: one 5.83 um cell
is 16 units; fewer units are one longer resistor} 220 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 20 70 0 0 {name=RD w=wr l=ld model=rppd body=vss spiceprefix=X b=0 m=1}
T {RD: rppd wr x ld; one 6.18 um cell is 16 units
(the NMOS legs drop less than the PMOS legs)} 220 30 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 160 0 0 {name=MSD l=0.13u w="'0.3e-6*u'" ng="'2*u'" m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 160 0 1 {name=l2 lab=vss}
T {MSD: data switch, 0.3 um a unit as two 0.15 um
fingers; with MCD about 6 % of the leg's drop} 220 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=MCD l=0.13u w="'0.3e-6*u'" ng="'2*u'" m=1 model=sg13_lv_nmos spiceprefix=X}
T {MCD: code switch at the rail, static (cd high =
bit on); equal to MSD, half the leg's MOS drop} 220 250 0 0 0.2 0.2 {}
T {defaults for the cell netlisted alone; each instance in sst_slice
sets its own u, lu, ld, wr} -300 400 0 0 0.2 0.2 {}
C {devices/code_shown.sym} -300 460 0 0 {name=DEFAULTS only_toplevel=false value=".param u=1 lu=5.83e-6 ld=6.18e-6 wr=0.5e-6"}
