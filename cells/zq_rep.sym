v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -140 80 -140 {}
L 4 -80 140 80 140 {}
L 4 -80 -140 -80 140 {}
L 4 80 -140 80 140 {}
T {@symname} -30 -165 0 0 0.2 0.2 {}
T {@name} 10 145 0 0 0.2 0.2 {}
L 7 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=pu4 dir=in}
T {pu4} -75 -117 0 0 0.15 0.15 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=pu3 dir=in}
T {pu3} -75 -97 0 0 0.15 0.15 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=pu2 dir=in}
T {pu2} -75 -77 0 0 0.15 0.15 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pu1 dir=in}
T {pu1} -75 -57 0 0 0.15 0.15 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pu0 dir=in}
T {pu0} -75 -37 0 0 0.15 0.15 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pd4 dir=in}
T {pd4} -75 -17 0 0 0.15 0.15 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pd3 dir=in}
T {pd3} -75 3 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pd2 dir=in}
T {pd2} -75 23 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pd1 dir=in}
T {pd1} -75 43 0 0 0.15 0.15 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pd0 dir=in}
T {pd0} -75 63 0 0 0.15 0.15 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=side dir=in}
T {side} -75 83 0 0 0.15 0.15 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=en dir=in}
T {en} -75 103 0 0 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=rzq dir=inout}
T {rzq} 75 33 0 1 0.15 0.15 {}
L 7 80 -40 100 -40 {}
B 5 97.5 -42.5 102.5 -37.5 {name=zq dir=out}
T {zq} 75 -47 0 1 0.15 0.15 {}
L 7 -20 -160 -20 -140 {}
B 5 -22.5 -162.5 -17.5 -157.5 {name=vdd dir=inout}
T {vdd} -30 -135 0 0 0.15 0.15 {}
L 7 20 -160 20 -140 {}
B 5 17.5 -162.5 22.5 -157.5 {name=vddq dir=inout}
T {vddq} 10 -135 0 0 0.15 0.15 {}
L 7 0 140 0 160 {}
B 5 -2.5 157.5 2.5 162.5 {name=vss dir=inout}
T {vss} 5 125 0 0 0.15 0.15 {}
