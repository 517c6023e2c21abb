v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {psdl: shared pulse-shrinking line of the QEC replicas: input select and polarity, 31 coarse taps with a 32:1 tap tree, 64 fine stages with set latches} -640 -1160 0 0 0.35 0.35 {}
T {sel1 sel0: 00 takes pa, 01 pb, 10 pm, 11 none (line at rest); pol 1 inverts, so a 0-in-1 pulse is measured as a 1-in-0 pulse; en = 0 holds c[0] low} -640 -1100 0 0 0.25 0.25 {}
T {xs: psdl_sel3 (pa, pb, pm), xp: psdl_sel; pol 0 takes mb, pol 1 takes m, and the NOR2 inverts again: c[0] carries a 1-in-0 pulse either way} -640 380 0 0 0.2 0.2 {}
T {coarse taps: c[K] after K psdl_crs units
(at least 32 ps of shrink a unit at ff_cold);
xcp: lead-in unit, so the first unit too is
driven by a unit; xcd: c[31]'s next-unit load} 700 380 0 0 0.2 0.2 {}
T {CT: estimated 2 fF of route
from each tap to the tree} 980 -400 0 0 0.2 0.2 {}
T {tap tree: 16 + 8 + 4 + 2 + 1 psdl_sel, tap0 at the
leaves; every tap passes five equal levels, so the
tree's loss is the same for each tap;
CL1..CL4: estimated route loads 2, 3, 4, 6 fF} 1140 380 0 0 0.2 0.2 {}
T {fine line: 32 pairs = 64 stages f[N] to f[N+1],
about 2.2 ps of shrink a stage at ss_hot;
therm[2i] from stage A, therm[2i+1] from stage B of pair i} 2660 380 0 0 0.2 0.2 {}
T {MPD, MND: dummy load on f[32],
the next stage's gates (2 u, 1.27 u as MPA, MNA)} 2900 -380 0 0 0.2 0.2 {}
T {clr buffer: MPC1, MNC1 4 u / 2 u drive clrbi,
the 32 latch-B clear PMOS (about 30 fF); MPC2,
MNC2 4 u / 2 u drive clri, 32 clear NMOS} 240 -1040 0 0 0.2 0.2 {}
T {NOR2 (yp, enb): MP1, MP2 4 u,
MN1, MN2 1 u: drives c[0]
as a coarse stage's output} 320 -380 0 0 0.2 0.2 {}
N -640 -260 3100 -260 {lab=vdd}
N -640 260 3100 260 {lab=vss}
N -640 -900 1400 -900 {lab=vdd}
N -640 -500 1400 -500 {lab=vss}
N -640 -40 -460 -40 {lab=pa}
N -640 120 -500 120 {lab=pb}
N -500 120 -500 -20 {lab=pb}
N -500 -20 -460 -20 {lab=pb}
N -400 -260 -400 -80 {lab=vdd}
N -400 80 -400 260 {lab=vss}
N -340 0 -280 0 {lab=m}
N -280 0 -220 0 {lab=m}
N -220 -100 -220 0 {lab=m}
N -220 0 -220 100 {lab=m}
N -180 -260 -180 -130 {lab=vdd}
N -180 -70 -180 0 {lab=mb}
N -180 0 -180 70 {lab=mb}
N -180 130 -180 260 {lab=vss}
N -180 0 0 0 {lab=mb}
N 0 0 0 -40 {lab=mb}
N 0 -40 40 -40 {lab=mb}
N 100 -260 100 -80 {lab=vdd}
N 100 80 100 260 {lab=vss}
N 160 0 380 0 {lab=yp}
N 380 -160 380 0 {lab=yp}
N 380 0 380 100 {lab=yp}
N 420 -260 420 -190 {lab=vdd}
N 420 -130 460 -130 {lab=np}
N 460 -130 460 -110 {lab=np}
N 460 -50 460 0 {lab=cin}
N 420 0 460 0 {lab=cin}
N 420 0 420 70 {lab=cin}
N 460 0 520 0 {lab=cin}
N 520 0 520 70 {lab=cin}
N 520 0 620 0 {lab=cin}
N 420 130 420 260 {lab=vss}
N 520 130 520 260 {lab=vss}
N 800 -260 800 -60 {lab=vdd}
N 800 60 800 260 {lab=vss}
N 1200 -260 1200 -80 {lab=vdd}
N 1200 80 1200 260 {lab=vss}
N 1330 130 1330 260 {lab=vss}
N 1450 -260 1450 -80 {lab=vdd}
N 1450 80 1450 260 {lab=vss}
N 1580 130 1580 260 {lab=vss}
N 1700 -260 1700 -80 {lab=vdd}
N 1700 80 1700 260 {lab=vss}
N 1830 130 1830 260 {lab=vss}
N 1950 -260 1950 -80 {lab=vdd}
N 1950 80 1950 260 {lab=vss}
N 2080 130 2080 260 {lab=vss}
N 2200 -260 2200 -80 {lab=vdd}
N 2200 80 2200 260 {lab=vss}
N 2750 -260 2750 -80 {lab=vdd}
N 2750 80 2750 260 {lab=vss}
N 2900 0 2980 0 {lab=f[32]}
N 2980 -100 2980 0 {lab=f[32]}
N 2980 0 2980 100 {lab=f[32]}
N 3020 -260 3020 -130 {lab=vdd}
N 3020 -70 3020 0 {lab=fdum}
N 3020 0 3020 70 {lab=fdum}
N 3020 130 3020 260 {lab=vss}
N -250 -700 -170 -700 {lab=pol}
N -170 -800 -170 -700 {lab=pol}
N -170 -700 -170 -600 {lab=pol}
N -130 -900 -130 -830 {lab=vdd}
N -130 -770 -130 -700 {lab=polb}
N -130 -700 -130 -630 {lab=polb}
N -130 -570 -130 -500 {lab=vss}
N -130 -700 -70 -700 {lab=polb}
N 0 -700 80 -700 {lab=en}
N 80 -800 80 -700 {lab=en}
N 80 -700 80 -600 {lab=en}
N 120 -900 120 -830 {lab=vdd}
N 120 -770 120 -700 {lab=enb}
N 120 -700 120 -630 {lab=enb}
N 120 -570 120 -500 {lab=vss}
N 120 -700 180 -700 {lab=enb}
N 250 -700 330 -700 {lab=clr}
N 330 -800 330 -700 {lab=clr}
N 330 -700 330 -600 {lab=clr}
N 370 -900 370 -830 {lab=vdd}
N 370 -770 370 -700 {lab=clrbi}
N 370 -700 370 -630 {lab=clrbi}
N 370 -570 370 -500 {lab=vss}
N 370 -700 580 -700 {lab=clrbi}
N 580 -800 580 -700 {lab=clrbi}
N 580 -700 580 -600 {lab=clrbi}
N 620 -900 620 -830 {lab=vdd}
N 620 -770 620 -700 {lab=clri}
N 620 -700 620 -630 {lab=clri}
N 620 -570 620 -500 {lab=vss}
N 620 -700 680 -700 {lab=clri}
N 1180 -800 1180 -700 {lab=tap4,tap3,tap2,tap1,tap0}
N 1180 -700 1180 -600 {lab=tap4,tap3,tap2,tap1,tap0}
N 1100 -700 1180 -700 {lab=tap4,tap3,tap2,tap1,tap0}
N 1220 -900 1220 -830 {lab=vdd}
N 1220 -770 1220 -700 {lab=tapb4,tapb3,tapb2,tapb1,tapb0}
N 1220 -700 1220 -630 {lab=tapb4,tapb3,tapb2,tapb1,tapb0}
N 1220 -570 1220 -500 {lab=vss}
N 1220 -700 1300 -700 {lab=tapb4,tapb3,tapb2,tapb1,tapb0}
C {devices/ipin.sym} -640 -40 0 0 {name=p1 lab=pa}
C {devices/ipin.sym} -640 120 0 0 {name=p2 lab=pb}
C {devices/ipin.sym} -500 -700 0 0 {name=p3 lab=sel1,sel0}
C {devices/ipin.sym} -250 -700 0 0 {name=p4 lab=pol}
C {devices/ipin.sym} 250 -700 0 0 {name=p5 lab=clr}
C {devices/ipin.sym} 1100 -700 0 0 {name=p6 lab=tap4,tap3,tap2,tap1,tap0}
C {devices/opin.sym} 3100 -400 0 0 {name=p7 lab=therm63,therm62,therm61,therm60,therm59,therm58,therm57,therm56,therm55,therm54,therm53,therm52,therm51,therm50,therm49,therm48,therm47,therm46,therm45,therm44,therm43,therm42,therm41,therm40,therm39,therm38,therm37,therm36,therm35,therm34,therm33,therm32,therm31,therm30,therm29,therm28,therm27,therm26,therm25,therm24,therm23,therm22,therm21,therm20,therm19,therm18,therm17,therm16,therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0}
C {devices/ipin.sym} 0 -700 0 0 {name=p8 lab=en}
C {devices/iopin.sym} -640 -260 2 0 {name=p9 lab=vdd}
C {devices/iopin.sym} -640 260 2 0 {name=p10 lab=vss}
C {devices/lab_pin.sym} -640 -900 0 0 {name=l1 lab=vdd}
C {devices/lab_pin.sym} -640 -500 0 0 {name=l2 lab=vss}
C {psdl_sel3.sym} -400 0 0 0 {name=xs}
C {devices/lab_pin.sym} -460 20 0 0 {name=l3 lab=sel1}
C {devices/lab_pin.sym} -460 40 0 0 {name=l4 lab=sel0}
C {devices/ipin.sym} -640 200 0 0 {name=p11 lab=pm}
C {devices/lab_pin.sym} -460 0 0 0 {name=l4b lab=pm}
C {sg13g2_pr/sg13_lv_pmos.sym} -200 -100 0 0 {name=MPM l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -200 100 0 0 {name=MNM l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -180 -100 2 0 {name=l5 lab=vdd}
C {devices/lab_pin.sym} -180 100 2 0 {name=l6 lab=vss}
C {devices/lab_wire.sym} -300 0 0 0 {name=l7 lab=m}
C {devices/lab_wire.sym} -100 0 0 0 {name=l8 lab=mb}
C {psdl_sel.sym} 100 0 0 0 {name=xp}
C {devices/lab_pin.sym} 40 -20 0 0 {name=l9 lab=m}
C {devices/lab_pin.sym} 40 20 0 0 {name=l10 lab=pol}
C {devices/lab_pin.sym} 40 40 0 0 {name=l11 lab=polb}
C {devices/lab_wire.sym} 260 0 0 0 {name=l12 lab=yp}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -160 0 0 {name=MP1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 440 -80 0 0 {name=MP2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=MN1 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 100 0 0 {name=MN2 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 420 -80 0 0 {name=l13 lab=enb}
C {devices/lab_pin.sym} 480 100 0 0 {name=l14 lab=enb}
C {devices/lab_pin.sym} 420 -160 2 0 {name=l15 lab=vdd}
C {devices/lab_pin.sym} 460 -80 2 0 {name=l16 lab=vdd}
C {devices/lab_pin.sym} 420 100 2 0 {name=l17 lab=vss}
C {devices/lab_pin.sym} 520 100 2 0 {name=l18 lab=vss}
C {devices/lab_wire.sym} 440 -130 0 0 {name=l19 lab=np}
C {devices/lab_pin.sym} 620 0 2 0 {name=l20 lab=cin}
C {psdl_crs.sym} 660 -160 0 0 {name=xcp}
C {devices/lab_pin.sym} 600 -160 0 0 {name=l89 lab=cin}
C {devices/lab_pin.sym} 720 -160 2 0 {name=l90 lab=c[0]}
C {devices/lab_pin.sym} 660 -220 2 0 {name=l91 lab=vdd}
C {devices/lab_pin.sym} 660 -100 2 0 {name=l92 lab=vss}
C {psdl_crs.sym} 2450 -160 0 0 {name=xcd}
C {devices/lab_pin.sym} 2390 -160 0 0 {name=l93 lab=c[31]}
C {devices/lab_pin.sym} 2510 -160 2 0 {name=l94 lab=cdum}
C {devices/lab_pin.sym} 2450 -220 2 0 {name=l95 lab=vdd}
C {devices/lab_pin.sym} 2450 -100 2 0 {name=l96 lab=vss}
C {psdl_crs.sym} 800 0 0 0 {name=xc[30:0]}
C {devices/lab_pin.sym} 740 0 0 0 {name=l21 lab=c[30:0]}
C {devices/lab_pin.sym} 860 0 2 0 {name=l22 lab=c[31:1]}
C {psdl_sel.sym} 1200 0 0 0 {name=xt1[15:0]}
C {devices/lab_pin.sym} 1140 -40 0 0 {name=l24 lab=c[30:0:2]}
C {devices/lab_pin.sym} 1140 -20 0 0 {name=l25 lab=c[31:1:2]}
C {devices/lab_pin.sym} 1140 20 0 0 {name=l26 lab=tap0}
C {devices/lab_pin.sym} 1140 40 0 0 {name=l27 lab=tapb0}
C {devices/lab_pin.sym} 1260 0 2 0 {name=l28 lab=l1[15:0]}
C {devices/capa.sym} 1330 100 0 0 {name=CL1[15:0] m=1 value=2f}
C {devices/lab_pin.sym} 1330 70 2 0 {name=l29 lab=l1[15:0]}
C {psdl_sel.sym} 1450 0 0 0 {name=xt2[7:0]}
C {devices/lab_pin.sym} 1390 -40 0 0 {name=l30 lab=l1[14:0:2]}
C {devices/lab_pin.sym} 1390 -20 0 0 {name=l31 lab=l1[15:1:2]}
C {devices/lab_pin.sym} 1390 20 0 0 {name=l32 lab=tap1}
C {devices/lab_pin.sym} 1390 40 0 0 {name=l33 lab=tapb1}
C {devices/lab_pin.sym} 1510 0 2 0 {name=l34 lab=l2[7:0]}
C {devices/capa.sym} 1580 100 0 0 {name=CL2[7:0] m=1 value=3f}
C {devices/lab_pin.sym} 1580 70 2 0 {name=l35 lab=l2[7:0]}
C {psdl_sel.sym} 1700 0 0 0 {name=xt3[3:0]}
C {devices/lab_pin.sym} 1640 -40 0 0 {name=l36 lab=l2[6:0:2]}
C {devices/lab_pin.sym} 1640 -20 0 0 {name=l37 lab=l2[7:1:2]}
C {devices/lab_pin.sym} 1640 20 0 0 {name=l38 lab=tap2}
C {devices/lab_pin.sym} 1640 40 0 0 {name=l39 lab=tapb2}
C {devices/lab_pin.sym} 1760 0 2 0 {name=l40 lab=l3[3:0]}
C {devices/capa.sym} 1830 100 0 0 {name=CL3[3:0] m=1 value=4f}
C {devices/lab_pin.sym} 1830 70 2 0 {name=l41 lab=l3[3:0]}
C {psdl_sel.sym} 1950 0 0 0 {name=xt4[1:0]}
C {devices/lab_pin.sym} 1890 -40 0 0 {name=l42 lab=l3[2:0:2]}
C {devices/lab_pin.sym} 1890 -20 0 0 {name=l43 lab=l3[3:1:2]}
C {devices/lab_pin.sym} 1890 20 0 0 {name=l44 lab=tap3}
C {devices/lab_pin.sym} 1890 40 0 0 {name=l45 lab=tapb3}
C {devices/lab_pin.sym} 2010 0 2 0 {name=l46 lab=l4[1:0]}
C {devices/capa.sym} 2080 100 0 0 {name=CL4[1:0] m=1 value=6f}
C {devices/lab_pin.sym} 2080 70 2 0 {name=l47 lab=l4[1:0]}
C {psdl_sel.sym} 2200 0 0 0 {name=xt5}
C {devices/lab_pin.sym} 2140 -40 0 0 {name=l48 lab=l4[0]}
C {devices/lab_pin.sym} 2140 -20 0 0 {name=l49 lab=l4[1]}
C {devices/lab_pin.sym} 2140 20 0 0 {name=l50 lab=tap4}
C {devices/lab_pin.sym} 2140 40 0 0 {name=l51 lab=tapb4}
C {psdl_fine.sym} 2750 0 0 0 {name=xf[31:0]}
C {devices/lab_pin.sym} 2690 0 0 0 {name=l56 lab=f[31:0]}
C {devices/lab_pin.sym} 2690 -40 0 0 {name=l57 lab=clri}
C {devices/lab_pin.sym} 2690 40 0 0 {name=l58 lab=clrbi}
C {devices/lab_pin.sym} 2810 0 2 0 {name=l59 lab=f[32:1]}
C {devices/lab_pin.sym} 2810 -40 2 0 {name=l60 lab=therm62,therm60,therm58,therm56,therm54,therm52,therm50,therm48,therm46,therm44,therm42,therm40,therm38,therm36,therm34,therm32,therm30,therm28,therm26,therm24,therm22,therm20,therm18,therm16,therm14,therm12,therm10,therm8,therm6,therm4,therm2,therm0}
C {devices/lab_pin.sym} 2810 40 2 0 {name=l61 lab=therm63,therm61,therm59,therm57,therm55,therm53,therm51,therm49,therm47,therm45,therm43,therm41,therm39,therm37,therm35,therm33,therm31,therm29,therm27,therm25,therm23,therm21,therm19,therm17,therm15,therm13,therm11,therm9,therm7,therm5,therm3,therm1}
C {devices/lab_pin.sym} 2900 0 0 0 {name=l62 lab=f[32]}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 -100 0 0 {name=MPD l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 100 0 0 {name=MND l=0.13u w=1.27u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 3020 -100 2 0 {name=l63 lab=vdd}
C {devices/lab_pin.sym} 3020 100 2 0 {name=l64 lab=vss}
C {devices/lab_wire.sym} 3020 30 0 0 {name=l65 lab=fdum}
C {sg13g2_pr/sg13_lv_pmos.sym} -150 -800 0 0 {name=MPP l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} -150 -600 0 0 {name=MNP l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} -130 -800 2 0 {name=l69 lab=vdd}
C {devices/lab_pin.sym} -130 -600 2 0 {name=l70 lab=vss}
C {devices/lab_pin.sym} -70 -700 2 0 {name=l71 lab=polb}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -800 0 0 {name=MPE l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 -600 0 0 {name=MNE l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 120 -800 2 0 {name=l72 lab=vdd}
C {devices/lab_pin.sym} 120 -600 2 0 {name=l73 lab=vss}
C {devices/lab_pin.sym} 180 -700 2 0 {name=l74 lab=enb}
C {sg13g2_pr/sg13_lv_pmos.sym} 350 -800 0 0 {name=MPC1 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 350 -600 0 0 {name=MNC1 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 370 -800 2 0 {name=l75 lab=vdd}
C {devices/lab_pin.sym} 370 -600 2 0 {name=l76 lab=vss}
C {devices/lab_wire.sym} 480 -700 0 0 {name=l77 lab=clrbi}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -800 0 0 {name=MPC2 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 -600 0 0 {name=MNC2 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 620 -800 2 0 {name=l78 lab=vdd}
C {devices/lab_pin.sym} 620 -600 2 0 {name=l79 lab=vss}
C {devices/lab_pin.sym} 680 -700 2 0 {name=l80 lab=clri}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 -800 0 0 {name=MPT[4:0] l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1200 -600 0 0 {name=MNT[4:0] l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {devices/lab_pin.sym} 1220 -800 2 0 {name=l81 lab=vdd}
C {devices/lab_pin.sym} 1220 -600 2 0 {name=l82 lab=vss}
C {devices/lab_pin.sym} 1300 -700 2 0 {name=l83 lab=tapb4,tapb3,tapb2,tapb1,tapb0}
N 1070 90 1070 260 {lab=vss}
C {devices/capa.sym} 1070 60 0 0 {name=CT[31:0] m=1 value=2f}
C {devices/lab_pin.sym} 1070 30 2 0 {name=l84 lab=c[31:0]}
C {devices/lab_pin.sym} 2260 0 2 0 {name=l88 lab=fin}
C {psdl_fine.sym} 2450 160 0 0 {name=xfp}
C {devices/lab_pin.sym} 2390 160 0 0 {name=l97 lab=fin}
C {devices/lab_pin.sym} 2390 120 0 0 {name=l98 lab=clri}
C {devices/lab_pin.sym} 2390 200 0 0 {name=l99 lab=clrbi}
C {devices/lab_pin.sym} 2510 160 2 0 {name=l100 lab=f[0]}
C {devices/lab_pin.sym} 2510 120 2 0 {name=l101 lab=thpa}
C {devices/lab_pin.sym} 2510 200 2 0 {name=l102 lab=thpb}
C {devices/lab_pin.sym} 2450 80 2 0 {name=l103 lab=vdd}
C {devices/lab_pin.sym} 2450 240 2 0 {name=l104 lab=vss}
