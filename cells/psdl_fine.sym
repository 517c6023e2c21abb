v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
T {psdl_fine} -28 -5 0 0 0.15 0.15 {}
T {@name} 45 45 0 0 0.2 0.2 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
T {in} -36 -6 0 0 0.15 0.15 {}
L 7 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=clr dir=in}
T {clr} -36 -46 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=clrb dir=in}
T {clrb} -36 34 0 0 0.15 0.15 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {out} 36 -6 0 1 0.15 0.15 {}
L 7 40 -40 60 -40 {}
B 5 57.5 -42.5 62.5 -37.5 {name=tha dir=out}
T {tha} 36 -46 0 1 0.15 0.15 {}
L 7 40 40 60 40 {}
B 5 57.5 37.5 62.5 42.5 {name=thb dir=out}
T {thb} 36 34 0 1 0.15 0.15 {}
L 7 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 4 -57 0 0 0.15 0.15 {}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 4 46 0 0 0.15 0.15 {}
