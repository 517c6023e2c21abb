v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -10 60 -10 {}
L 4 -60 250 60 250 {}
L 4 -60 -10 -60 250 {}
L 4 60 -10 60 250 {}
T {@symname} -50 -30 0 0 0.2 0.2 {}
T {@name} -50 260 0 0 0.2 0.2 {}
L 7 -80 10 -60 10 {}
B 5 -82.5 7.5 -77.5 12.5 {name=c dir=in}
T {c} -55 4 0 0 0.15 0.15 {}
L 7 -80 30 -60 30 {}
B 5 -82.5 27.5 -77.5 32.5 {name=en dir=in}
T {en} -55 24 0 0 0.15 0.15 {}
L 7 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=t5 dir=in}
T {t5} -55 44 0 0 0.15 0.15 {}
L 7 -80 70 -60 70 {}
B 5 -82.5 67.5 -77.5 72.5 {name=t4 dir=in}
T {t4} -55 64 0 0 0.15 0.15 {}
L 7 -80 90 -60 90 {}
B 5 -82.5 87.5 -77.5 92.5 {name=t3 dir=in}
T {t3} -55 84 0 0 0.15 0.15 {}
L 7 -80 110 -60 110 {}
B 5 -82.5 107.5 -77.5 112.5 {name=t2 dir=in}
T {t2} -55 104 0 0 0.15 0.15 {}
L 7 -80 130 -60 130 {}
B 5 -82.5 127.5 -77.5 132.5 {name=t1 dir=in}
T {t1} -55 124 0 0 0.15 0.15 {}
L 7 -80 150 -60 150 {}
B 5 -82.5 147.5 -77.5 152.5 {name=t0 dir=in}
T {t0} -55 144 0 0 0.15 0.15 {}
L 7 -80 170 -60 170 {}
B 5 -82.5 167.5 -77.5 172.5 {name=ct dir=out}
T {ct} -55 164 0 0 0.15 0.15 {}
L 7 -80 190 -60 190 {}
B 5 -82.5 187.5 -77.5 192.5 {name=cb dir=out}
T {cb} -55 184 0 0 0.15 0.15 {}
L 7 -80 210 -60 210 {}
B 5 -82.5 207.5 -77.5 212.5 {name=vdd dir=inout}
T {vdd} -55 204 0 0 0.15 0.15 {}
L 7 -80 230 -60 230 {}
B 5 -82.5 227.5 -77.5 232.5 {name=vss dir=inout}
T {vss} -55 224 0 0 0.15 0.15 {}
