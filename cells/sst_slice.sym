v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=primitive
format="@name @pinlist @symname m=@m"
template="name=x1 m=1"
}
V {}
S {}
E {}
L 4 -80 -150 80 -150 {}
L 4 -80 150 80 150 {}
L 4 -80 -150 -80 150 {}
L 4 80 -150 80 150 {}
T {@symname} -30 -190 0 0 0.2 0.2 {}
T {@name m=@m} 10 155 0 0 0.2 0.2 {}
T {960 ohm at VDDQ/2
(cells/sst_slice.sch)} -40 -10 0 0 0.15 0.15 {}
L 7 -100 -130 -80 -130 {}
B 5 -102.5 -132.5 -97.5 -127.5 {name=din dir=in}
T {din} -75 -137 0 0 0.15 0.15 {}
L 7 -100 -110 -80 -110 {}
B 5 -102.5 -112.5 -97.5 -107.5 {name=pin dir=in}
T {pin} -75 -117 0 0 0.15 0.15 {}
L 7 -100 -90 -80 -90 {}
B 5 -102.5 -92.5 -97.5 -87.5 {name=sel dir=in}
T {sel} -75 -97 0 0 0.15 0.15 {}
L 7 -100 -70 -80 -70 {}
B 5 -102.5 -72.5 -97.5 -67.5 {name=pu4 dir=in}
T {pu4} -75 -77 0 0 0.15 0.15 {}
L 7 -100 -50 -80 -50 {}
B 5 -102.5 -52.5 -97.5 -47.5 {name=pu3 dir=in}
T {pu3} -75 -57 0 0 0.15 0.15 {}
L 7 -100 -30 -80 -30 {}
B 5 -102.5 -32.5 -97.5 -27.5 {name=pu2 dir=in}
T {pu2} -75 -37 0 0 0.15 0.15 {}
L 7 -100 -10 -80 -10 {}
B 5 -102.5 -12.5 -97.5 -7.5 {name=pu1 dir=in}
T {pu1} -75 -17 0 0 0.15 0.15 {}
L 7 -100 10 -80 10 {}
B 5 -102.5 7.5 -97.5 12.5 {name=pu0 dir=in}
T {pu0} -75 3 0 0 0.15 0.15 {}
L 7 -100 30 -80 30 {}
B 5 -102.5 27.5 -97.5 32.5 {name=pd4 dir=in}
T {pd4} -75 23 0 0 0.15 0.15 {}
L 7 -100 50 -80 50 {}
B 5 -102.5 47.5 -97.5 52.5 {name=pd3 dir=in}
T {pd3} -75 43 0 0 0.15 0.15 {}
L 7 -100 70 -80 70 {}
B 5 -102.5 67.5 -97.5 72.5 {name=pd2 dir=in}
T {pd2} -75 63 0 0 0.15 0.15 {}
L 7 -100 90 -80 90 {}
B 5 -102.5 87.5 -97.5 92.5 {name=pd1 dir=in}
T {pd1} -75 83 0 0 0.15 0.15 {}
L 7 -100 110 -80 110 {}
B 5 -102.5 107.5 -97.5 112.5 {name=pd0 dir=in}
T {pd0} -75 103 0 0 0.15 0.15 {}
L 7 -100 130 -80 130 {}
B 5 -102.5 127.5 -97.5 132.5 {name=en dir=in}
T {en} -75 123 0 0 0.15 0.15 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=pad dir=inout}
T {pad} 75 -7 0 1 0.15 0.15 {}
L 7 -20 -170 -20 -150 {}
B 5 -22.5 -172.5 -17.5 -167.5 {name=vdd dir=inout}
T {vdd} -35 -145 0 0 0.15 0.15 {}
L 7 20 -170 20 -150 {}
B 5 17.5 -172.5 22.5 -167.5 {name=vddq dir=inout}
T {vddq} 10 -145 0 0 0.15 0.15 {}
L 7 0 150 0 170 {}
B 5 -2.5 167.5 2.5 172.5 {name=vss dir=inout}
T {vss} 5 130 0 0 0.15 0.15 {}
