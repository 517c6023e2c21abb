v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -70 60 -70 {}
L 4 -60 70 60 70 {}
L 4 -60 -70 -60 70 {}
L 4 60 -70 60 70 {}
T {@symname} -50 -95 0 0 0.2 0.2 {}
T {@name} 10 75 0 0 0.2 0.2 {}
L 7 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=d dir=in}
T {d} -55 -47 0 0 0.2 0.2 {}
L 7 -80 -20 -60 -20 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=ct dir=in}
T {ct} -55 -27 0 0 0.2 0.2 {}
L 7 -80 0 -60 0 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=cb dir=in}
T {cb} -55 -7 0 0 0.2 0.2 {}
L 7 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=ctn dir=in}
T {ctn} -55 13 0 0 0.2 0.2 {}
L 7 -80 40 -60 40 {}
B 5 -82.5 37.5 -77.5 42.5 {name=cbn dir=in}
T {cbn} -55 33 0 0 0.2 0.2 {}
L 7 60 0 80 0 {}
B 5 77.5 -2.5 82.5 2.5 {name=out dir=out}
T {out} 55 -7 0 1 0.2 0.2 {}
L 7 60 40 80 40 {}
B 5 77.5 37.5 82.5 42.5 {name=dmy dir=out}
T {dmy} 55 33 0 1 0.2 0.2 {}
L 7 0 -90 0 -70 {}
B 5 -2.5 -92.5 2.5 -87.5 {name=vdd dir=inout}
T {vdd} 5 -67 0 0 0.2 0.2 {}
L 7 0 70 0 90 {}
B 5 -2.5 87.5 2.5 92.5 {name=vss dir=inout}
T {vss} 5 53 0 0 0.2 0.2 {}
