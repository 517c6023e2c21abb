v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname u=@u lu=@lu ld=@ld wr=@wr m=@m"
template="name=x1 u=1 lu=5.83e-6 ld=6.18e-6 wr=0.5e-6 m=1"
}
V {}
S {}
E {}
L 4 -40 -60 40 -60 {}
L 4 -40 60 40 60 {}
L 4 -40 -60 -40 60 {}
L 4 40 -60 40 60 {}
T {sst_finger} -28 -6 0 0 0.15 0.15 {}
T {@name u=@u} 45 -58 0 0 0.2 0.2 {}
L 7 -60 -40 -40 -40 {}
B 5 -62.5 -42.5 -57.5 -37.5 {name=cu dir=in}
T {cu} -36 -46 0 0 0.15 0.15 {}
L 7 -60 -20 -40 -20 {}
B 5 -62.5 -22.5 -57.5 -17.5 {name=gpu dir=in}
T {gpu} -36 -26 0 0 0.15 0.15 {}
L 7 -60 20 -40 20 {}
B 5 -62.5 17.5 -57.5 22.5 {name=gpd dir=in}
T {gpd} -36 14 0 0 0.15 0.15 {}
L 7 -60 40 -40 40 {}
B 5 -62.5 37.5 -57.5 42.5 {name=cd dir=in}
T {cd} -36 34 0 0 0.15 0.15 {}
L 7 40 0 60 0 {}
B 5 57.5 -2.5 62.5 2.5 {name=pad dir=inout}
T {pad} 36 -6 0 1 0.15 0.15 {}
L 7 0 -80 0 -60 {}
B 5 -2.5 -82.5 2.5 -77.5 {name=vddq dir=inout}
T {vddq} 4 -57 0 0 0.15 0.15 {}
L 7 0 60 0 80 {}
B 5 -2.5 77.5 2.5 82.5 {name=vss dir=inout}
T {vss} 4 46 0 0 0.15 0.15 {}
