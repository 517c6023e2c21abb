v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -40 -40 40 -40 {}
L 4 -40 40 40 40 {}
L 4 -40 -40 -40 40 {}
L 4 40 -40 40 40 {}
T {trimph_leg} -23 -5 0 0 0.15 0.15 {}
T {@name m=@m} 45 28 0 0 0.2 0.2 {}
L 7 0 -60 0 -40 {}
B 5 -2.5 -62.5 2.5 -57.5 {name=x dir=inout}
T {x} 4 -37 0 0 0.15 0.15 {}
L 7 -60 0 -40 0 {}
B 5 -62.5 -2.5 -57.5 2.5 {name=t dir=in}
T {t} -36 -6 0 0 0.15 0.15 {}
L 7 40 -20 60 -20 {}
B 5 57.5 -22.5 62.5 -17.5 {name=k dir=inout}
T {k} 36 -26 0 1 0.15 0.15 {}
L 7 40 20 60 20 {}
B 5 57.5 17.5 62.5 22.5 {name=vdd dir=inout}
T {vdd} 36 14 0 1 0.15 0.15 {}
L 7 0 40 0 60 {}
B 5 -2.5 57.5 2.5 62.5 {name=vss dir=inout}
T {vss} 4 26 0 0 0.15 0.15 {}
