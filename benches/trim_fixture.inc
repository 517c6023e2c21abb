* Fixture of the trim decks: mux4 with its clocks through clkbuf and data through ddrv (q1 = p1 =
* 1, the rest 0), out and outp into predrv at DCD code 16 loaded by 700 fF; phase c1's trim code
* is the .param code.
.param code=0
vdd vdd 0 {vdd}
vss vss 0 0
vhi hi 0 {vdd}
ven en 0 {vdd}
* bench phases: 500 MHz, 500 ps apart, 50 ps edges, each through clkbuf onto c_k
vphi0 phi0 0 pulse(0 {vdd} 0p    50p 50p 950p 2n)
vphi1 phi1 0 pulse(0 {vdd} 500p  50p 50p 950p 2n)
vphi2 phi2 0 pulse(0 {vdd} 1000p 50p 50p 950p 2n)
vphi3 phi3 0 pulse(0 {vdd} 1500p 50p 50p 950p 2n)
xcb0 phi0 c0 vdd vss clkbuf
xcb1 phi1 c1 vdd vss clkbuf
xcb2 phi2 c2 vdd vss clkbuf
xcb3 phi3 c3 vdd vss clkbuf
* data: only q1 = 1 (and p1 = 1), so out rises when W_1 opens (c1') and falls when it closes (c2')
xdq3 vss q3 vdd vss ddrv
xdq2 vss q2 vdd vss ddrv
xdq1 hi  q1 vdd vss ddrv
xdq0 vss q0 vdd vss ddrv
xdp3 vss p3 vdd vss ddrv
xdp2 vss p2 vdd vss ddrv
xdp1 hi  p1 vdd vss ddrv
xdp0 vss p0 vdd vss ddrv
* trim code of phase 1, bit by bit
vb5 t1_5 0 {vdd*floor(code/32)}
vb4 t1_4 0 {vdd*(floor(code/16)-2*floor(code/32))}
vb3 t1_3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vb2 t1_2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vb1 t1_1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vb0 t1_0 0 {vdd*(code-2*floor(code/2))}
xdut q3 q2 q1 q0 p3 p2 p1 p0 c0 c1 c2 c3
+ vss vss vss vss vss vss  t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ vss vss vss vss vss vss  vss vss vss vss vss vss  en out outp vdd vss mux4
* next stages: the main and post predrivers (DCD code 16), each into sst_drv's input and wire
xpm out  hi vss vss vss vss en dmain vdd vss predrv
xpp outp hi vss vss vss vss en dpost vdd vss predrv
cdm dmain 0 700f
cdp dpost 0 700f
