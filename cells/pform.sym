v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
T {pform} -20 -5 0 0 0.15 0.15 {}
T {@name} 45 28 0 0 0.2 0.2 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=in dir=in}
T {in} -36 -6 0 0 0.15 0.15 {}
L 7 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=en dir=in}
T {en} -36 -26 0 0 0.15 0.15 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=out dir=out}
T {out} 36 -6 0 1 0.15 0.15 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=vdd dir=inout}
T {vdd} 4 -37 0 0 0.15 0.15 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 4 26 0 0 0.15 0.15 {}
