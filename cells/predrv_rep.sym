v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 -80 80 80 80 {}
L 4 -80 -80 -80 80 {}
L 4 80 -80 80 80 {}
T {@symname} -78 -100 0 0 0.2 0.2 {}
T {@name} 20 90 0 0 0.2 0.2 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=din dir=in}
T {din} -75 -57 0 0 0.15 0.15 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=dcd4 dir=in}
T {dcd4} -75 -17 0 0 0.15 0.15 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=dcd3 dir=in}
T {dcd3} -75 3 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=dcd2 dir=in}
T {dcd2} -75 23 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=dcd1 dir=in}
T {dcd1} -75 43 0 0 0.15 0.15 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=dcd0 dir=in}
T {dcd0} -75 63 0 0 0.15 0.15 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=en dir=in}
T {en} -75 -37 0 0 0.15 0.15 {}
L 7 80 -50 100 -50 {}
B 5 97.5 -52.5 102.5 -47.5 {name=dout dir=out}
T {dout} 75 -57 0 1 0.15 0.15 {}
L 7 0 -100 0 -80 {}
B 5 -2.5 -102.5 2.5 -97.5 {name=vdd dir=inout}
T {vdd} 5 -75 0 0 0.15 0.15 {}
L 7 0 80 0 100 {}
B 5 -2.5 97.5 2.5 102.5 {name=vss dir=inout}
T {vss} 5 65 0 0 0.15 0.15 {}
