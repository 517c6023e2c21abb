v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 -60 60 60 60 {}
L 4 -60 -60 -60 60 {}
L 4 60 -60 60 60 {}
T {@symname} -30 -85 0 0 0.2 0.2 {}
T {@name} 10 65 0 0 0.2 0.2 {}
L 7 -80 -30 -60 -30 {}
B 5 -82.5 -32.5 -77.5 -27.5 {name=inp dir=in}
T {inp} -55 -37 0 0 0.15 0.15 {}
L 7 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=en dir=in}
T {en} -55 -17 0 0 0.15 0.15 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=strobe dir=in}
T {strobe} -55 3 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=swap dir=in}
T {swap} -55 23 0 0 0.15 0.15 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=cmp dir=out}
T {cmp} 55 -7 0 1 0.15 0.15 {}
L 7 20 -80 20 -60 {}
B 5 17.5 -82.5 22.5 -77.5 {name=vddq dir=inout}
T {vddq} 10 -55 0 0 0.15 0.15 {}
L 7 -20 -80 -20 -60 {}
B 5 -22.5 -82.5 -17.5 -77.5 {name=vdd dir=inout}
T {vdd} -30 -55 0 0 0.15 0.15 {}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 5 45 0 0 0.15 0.15 {}
