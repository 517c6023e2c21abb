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
T {psdl_sel3} -30 -5 0 0 0.15 0.15 {}
T {@name} 45 45 0 0 0.2 0.2 {}
L 7 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=a dir=in}
T {a} -36 -46 0 0 0.15 0.15 {}
L 7 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=b dir=in}
T {b} -36 -26 0 0 0.15 0.15 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=c dir=in}
T {c} -36 -6 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=s1 dir=in}
T {s1} -36 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=s0 dir=in}
T {s0} -36 34 0 0 0.15 0.15 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=y dir=out}
T {y} 36 -6 0 1 0.15 0.15 {}
L 7 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vdd dir=inout}
T {vdd} 4 -57 0 0 0.15 0.15 {}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 4 46 0 0 0.15 0.15 {}
