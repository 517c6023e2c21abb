v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -120 80 -120 {}
L 4 -80 120 80 120 {}
L 4 -80 -120 -80 120 {}
L 4 80 -120 80 120 {}
T {psdl} -14 -5 0 0 0.2 0.2 {}
T {@name} 85 105 0 0 0.2 0.2 {}
L 7 -100 -100 -80 -100 {}
B 5 -102.5 -102.5 -97.5 -97.5 {name=pa dir=in}
T {pa} -76 -106 0 0 0.15 0.15 {}
L 7 -100 -80 -80 -80 {}
B 5 -102.5 -82.5 -97.5 -77.5 {name=pb dir=in}
T {pb} -76 -86 0 0 0.15 0.15 {}
L 7 -100 -60 -80 -60 {}
B 5 -102.5 -62.5 -97.5 -57.5 {name=pm dir=in}
T {pm} -76 -66 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=sel1,sel0 dir=in}
T {sel1..sel0} -76 54 0 0 0.15 0.15 {}
L 7 -100 -40 -80 -40 {}
B 5 -102.5 -42.5 -97.5 -37.5 {name=pol dir=in}
T {pol} -76 -46 0 0 0.15 0.15 {}
L 7 -100 -20 -80 -20 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=clr dir=in}
T {clr} -76 -26 0 0 0.15 0.15 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=tap4,tap3,tap2,tap1,tap0 dir=in}
T {tap4..tap0} -76 -6 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=therm63,therm62,therm61,therm60,therm59,therm58,therm57,therm56,therm55,therm54,therm53,therm52,therm51,therm50,therm49,therm48,therm47,therm46,therm45,therm44,therm43,therm42,therm41,therm40,therm39,therm38,therm37,therm36,therm35,therm34,therm33,therm32,therm31,therm30,therm29,therm28,therm27,therm26,therm25,therm24,therm23,therm22,therm21,therm20,therm19,therm18,therm17,therm16,therm15,therm14,therm13,therm12,therm11,therm10,therm9,therm8,therm7,therm6,therm5,therm4,therm3,therm2,therm1,therm0 dir=out}
T {therm63..therm0} 76 -6 0 1 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=en dir=in}
T {en} -76 34 0 0 0.15 0.15 {}
L 7 0 -140 0 -120 {}
B 5 -2.5 -142.5 2.5 -137.5 {name=vdd dir=inout}
T {vdd} 4 -117 0 0 0.15 0.15 {}
L 7 0 120 0 140 {}
B 5 -2.5 137.5 2.5 142.5 {name=vss dir=inout}
T {vss} 4 106 0 0 0.15 0.15 {}
