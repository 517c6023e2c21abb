* rx_aperture: the sa_slicer's effective sampling instant (aperture) against its clock. 25
* slicers, each clocked by its own 12u / 6u inverter (dqs_rx's output stage) from one chain of
* kit-device inverters (fan-out 4), so that every clock is the same (1 GHz from 50 ps; the third
* rise's 50 % crossing, read on ck0, near 2.25 ns at tt). Each one's inp sits at Vref - 20 mV
* through the first two edges (q = 0), then steps to Vref + 20 mV (5 ps edge, through 27 ohm into
* a 250 fF pad node, the lane's pad impedance) at 2.15 ns + 5 ps k (k = 0..24). A slicer whose
* step crosses Vref before its sampling instant reads q = 1 after the third edge. The aperture is
* where the decisions change: slicer_aperture_ps = the midpoint between the Vref crossings of the
* last step that read 1 and the first that read 0, less the clock's 50 % crossing (positive: the
* slicer samples after it), +-2.5 ps. A twin pad node without a slicer gives the crossing's delay
* behind its step; slicer_aperture_in_window = 0 flags a result outside the steps.
.subckt binv a y vp vn wn=1u wp=2u ng=1
xn y a vn vn sg13_lv_nmos w={wn} l=0.13u ng={ng} m=1
xp y a vp vp sg13_lv_pmos w={wp} l=0.13u ng={ng} m=1
.ends binv
.subckt bflop d vdd vss
xn d vdd m vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xp d vss m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xa mb m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xb mb m vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
cw d vss 2f
.ends bflop
vd   vdd  0 {vdd}
vq   vddq 0 {vddq}
vr   vref 0 {0.7*vddq}
vpk  pk 0 pulse(0 {vdd} 0.05n 40p 40p 460p 1n)
xk1  pk  k1 vdd 0 binv wn=4u wp=8u ng=2
xk2  k1  k0 vdd 0 binv wn=16u wp=32u ng=4
xk3  k0  k2 vdd 0 binv wn=64u wp=128u ng=16
* the reference step: the same source and pad node with no slicer on it
vir  sir 0 pwl(0 {0.7*vddq-0.02} 2150p {0.7*vddq-0.02} 2155p {0.7*vddq+0.02})
rir  sir inr 27
cir  inr 0 250f
xc0 k2 ck0 vdd 0 binv wn=6u wp=12u ng=2
cc0 ck0 0 20f
vi0 s0 0 pwl(0 {0.7*vddq-0.02} 2150p {0.7*vddq-0.02} 2155p {0.7*vddq+0.02})
ri0 s0 in0 27
ci0 in0 0 250f
xs0 in0 vref ck0 q0 qb0 vdd 0 sa_slicer
xl0 q0 vdd 0 bflop
xlb0 qb0 vdd 0 bflop
xc1 k2 ck1 vdd 0 binv wn=6u wp=12u ng=2
cc1 ck1 0 20f
vi1 s1 0 pwl(0 {0.7*vddq-0.02} 2155p {0.7*vddq-0.02} 2160p {0.7*vddq+0.02})
ri1 s1 in1 27
ci1 in1 0 250f
xs1 in1 vref ck1 q1 qb1 vdd 0 sa_slicer
xl1 q1 vdd 0 bflop
xlb1 qb1 vdd 0 bflop
xc2 k2 ck2 vdd 0 binv wn=6u wp=12u ng=2
cc2 ck2 0 20f
vi2 s2 0 pwl(0 {0.7*vddq-0.02} 2160p {0.7*vddq-0.02} 2165p {0.7*vddq+0.02})
ri2 s2 in2 27
ci2 in2 0 250f
xs2 in2 vref ck2 q2 qb2 vdd 0 sa_slicer
xl2 q2 vdd 0 bflop
xlb2 qb2 vdd 0 bflop
xc3 k2 ck3 vdd 0 binv wn=6u wp=12u ng=2
cc3 ck3 0 20f
vi3 s3 0 pwl(0 {0.7*vddq-0.02} 2165p {0.7*vddq-0.02} 2170p {0.7*vddq+0.02})
ri3 s3 in3 27
ci3 in3 0 250f
xs3 in3 vref ck3 q3 qb3 vdd 0 sa_slicer
xl3 q3 vdd 0 bflop
xlb3 qb3 vdd 0 bflop
xc4 k2 ck4 vdd 0 binv wn=6u wp=12u ng=2
cc4 ck4 0 20f
vi4 s4 0 pwl(0 {0.7*vddq-0.02} 2170p {0.7*vddq-0.02} 2175p {0.7*vddq+0.02})
ri4 s4 in4 27
ci4 in4 0 250f
xs4 in4 vref ck4 q4 qb4 vdd 0 sa_slicer
xl4 q4 vdd 0 bflop
xlb4 qb4 vdd 0 bflop
xc5 k2 ck5 vdd 0 binv wn=6u wp=12u ng=2
cc5 ck5 0 20f
vi5 s5 0 pwl(0 {0.7*vddq-0.02} 2175p {0.7*vddq-0.02} 2180p {0.7*vddq+0.02})
ri5 s5 in5 27
ci5 in5 0 250f
xs5 in5 vref ck5 q5 qb5 vdd 0 sa_slicer
xl5 q5 vdd 0 bflop
xlb5 qb5 vdd 0 bflop
xc6 k2 ck6 vdd 0 binv wn=6u wp=12u ng=2
cc6 ck6 0 20f
vi6 s6 0 pwl(0 {0.7*vddq-0.02} 2180p {0.7*vddq-0.02} 2185p {0.7*vddq+0.02})
ri6 s6 in6 27
ci6 in6 0 250f
xs6 in6 vref ck6 q6 qb6 vdd 0 sa_slicer
xl6 q6 vdd 0 bflop
xlb6 qb6 vdd 0 bflop
xc7 k2 ck7 vdd 0 binv wn=6u wp=12u ng=2
cc7 ck7 0 20f
vi7 s7 0 pwl(0 {0.7*vddq-0.02} 2185p {0.7*vddq-0.02} 2190p {0.7*vddq+0.02})
ri7 s7 in7 27
ci7 in7 0 250f
xs7 in7 vref ck7 q7 qb7 vdd 0 sa_slicer
xl7 q7 vdd 0 bflop
xlb7 qb7 vdd 0 bflop
xc8 k2 ck8 vdd 0 binv wn=6u wp=12u ng=2
cc8 ck8 0 20f
vi8 s8 0 pwl(0 {0.7*vddq-0.02} 2190p {0.7*vddq-0.02} 2195p {0.7*vddq+0.02})
ri8 s8 in8 27
ci8 in8 0 250f
xs8 in8 vref ck8 q8 qb8 vdd 0 sa_slicer
xl8 q8 vdd 0 bflop
xlb8 qb8 vdd 0 bflop
xc9 k2 ck9 vdd 0 binv wn=6u wp=12u ng=2
cc9 ck9 0 20f
vi9 s9 0 pwl(0 {0.7*vddq-0.02} 2195p {0.7*vddq-0.02} 2200p {0.7*vddq+0.02})
ri9 s9 in9 27
ci9 in9 0 250f
xs9 in9 vref ck9 q9 qb9 vdd 0 sa_slicer
xl9 q9 vdd 0 bflop
xlb9 qb9 vdd 0 bflop
xc10 k2 ck10 vdd 0 binv wn=6u wp=12u ng=2
cc10 ck10 0 20f
vi10 s10 0 pwl(0 {0.7*vddq-0.02} 2200p {0.7*vddq-0.02} 2205p {0.7*vddq+0.02})
ri10 s10 in10 27
ci10 in10 0 250f
xs10 in10 vref ck10 q10 qb10 vdd 0 sa_slicer
xl10 q10 vdd 0 bflop
xlb10 qb10 vdd 0 bflop
xc11 k2 ck11 vdd 0 binv wn=6u wp=12u ng=2
cc11 ck11 0 20f
vi11 s11 0 pwl(0 {0.7*vddq-0.02} 2205p {0.7*vddq-0.02} 2210p {0.7*vddq+0.02})
ri11 s11 in11 27
ci11 in11 0 250f
xs11 in11 vref ck11 q11 qb11 vdd 0 sa_slicer
xl11 q11 vdd 0 bflop
xlb11 qb11 vdd 0 bflop
xc12 k2 ck12 vdd 0 binv wn=6u wp=12u ng=2
cc12 ck12 0 20f
vi12 s12 0 pwl(0 {0.7*vddq-0.02} 2210p {0.7*vddq-0.02} 2215p {0.7*vddq+0.02})
ri12 s12 in12 27
ci12 in12 0 250f
xs12 in12 vref ck12 q12 qb12 vdd 0 sa_slicer
xl12 q12 vdd 0 bflop
xlb12 qb12 vdd 0 bflop
xc13 k2 ck13 vdd 0 binv wn=6u wp=12u ng=2
cc13 ck13 0 20f
vi13 s13 0 pwl(0 {0.7*vddq-0.02} 2215p {0.7*vddq-0.02} 2220p {0.7*vddq+0.02})
ri13 s13 in13 27
ci13 in13 0 250f
xs13 in13 vref ck13 q13 qb13 vdd 0 sa_slicer
xl13 q13 vdd 0 bflop
xlb13 qb13 vdd 0 bflop
xc14 k2 ck14 vdd 0 binv wn=6u wp=12u ng=2
cc14 ck14 0 20f
vi14 s14 0 pwl(0 {0.7*vddq-0.02} 2220p {0.7*vddq-0.02} 2225p {0.7*vddq+0.02})
ri14 s14 in14 27
ci14 in14 0 250f
xs14 in14 vref ck14 q14 qb14 vdd 0 sa_slicer
xl14 q14 vdd 0 bflop
xlb14 qb14 vdd 0 bflop
xc15 k2 ck15 vdd 0 binv wn=6u wp=12u ng=2
cc15 ck15 0 20f
vi15 s15 0 pwl(0 {0.7*vddq-0.02} 2225p {0.7*vddq-0.02} 2230p {0.7*vddq+0.02})
ri15 s15 in15 27
ci15 in15 0 250f
xs15 in15 vref ck15 q15 qb15 vdd 0 sa_slicer
xl15 q15 vdd 0 bflop
xlb15 qb15 vdd 0 bflop
xc16 k2 ck16 vdd 0 binv wn=6u wp=12u ng=2
cc16 ck16 0 20f
vi16 s16 0 pwl(0 {0.7*vddq-0.02} 2230p {0.7*vddq-0.02} 2235p {0.7*vddq+0.02})
ri16 s16 in16 27
ci16 in16 0 250f
xs16 in16 vref ck16 q16 qb16 vdd 0 sa_slicer
xl16 q16 vdd 0 bflop
xlb16 qb16 vdd 0 bflop
xc17 k2 ck17 vdd 0 binv wn=6u wp=12u ng=2
cc17 ck17 0 20f
vi17 s17 0 pwl(0 {0.7*vddq-0.02} 2235p {0.7*vddq-0.02} 2240p {0.7*vddq+0.02})
ri17 s17 in17 27
ci17 in17 0 250f
xs17 in17 vref ck17 q17 qb17 vdd 0 sa_slicer
xl17 q17 vdd 0 bflop
xlb17 qb17 vdd 0 bflop
xc18 k2 ck18 vdd 0 binv wn=6u wp=12u ng=2
cc18 ck18 0 20f
vi18 s18 0 pwl(0 {0.7*vddq-0.02} 2240p {0.7*vddq-0.02} 2245p {0.7*vddq+0.02})
ri18 s18 in18 27
ci18 in18 0 250f
xs18 in18 vref ck18 q18 qb18 vdd 0 sa_slicer
xl18 q18 vdd 0 bflop
xlb18 qb18 vdd 0 bflop
xc19 k2 ck19 vdd 0 binv wn=6u wp=12u ng=2
cc19 ck19 0 20f
vi19 s19 0 pwl(0 {0.7*vddq-0.02} 2245p {0.7*vddq-0.02} 2250p {0.7*vddq+0.02})
ri19 s19 in19 27
ci19 in19 0 250f
xs19 in19 vref ck19 q19 qb19 vdd 0 sa_slicer
xl19 q19 vdd 0 bflop
xlb19 qb19 vdd 0 bflop
xc20 k2 ck20 vdd 0 binv wn=6u wp=12u ng=2
cc20 ck20 0 20f
vi20 s20 0 pwl(0 {0.7*vddq-0.02} 2250p {0.7*vddq-0.02} 2255p {0.7*vddq+0.02})
ri20 s20 in20 27
ci20 in20 0 250f
xs20 in20 vref ck20 q20 qb20 vdd 0 sa_slicer
xl20 q20 vdd 0 bflop
xlb20 qb20 vdd 0 bflop
xc21 k2 ck21 vdd 0 binv wn=6u wp=12u ng=2
cc21 ck21 0 20f
vi21 s21 0 pwl(0 {0.7*vddq-0.02} 2255p {0.7*vddq-0.02} 2260p {0.7*vddq+0.02})
ri21 s21 in21 27
ci21 in21 0 250f
xs21 in21 vref ck21 q21 qb21 vdd 0 sa_slicer
xl21 q21 vdd 0 bflop
xlb21 qb21 vdd 0 bflop
xc22 k2 ck22 vdd 0 binv wn=6u wp=12u ng=2
cc22 ck22 0 20f
vi22 s22 0 pwl(0 {0.7*vddq-0.02} 2260p {0.7*vddq-0.02} 2265p {0.7*vddq+0.02})
ri22 s22 in22 27
ci22 in22 0 250f
xs22 in22 vref ck22 q22 qb22 vdd 0 sa_slicer
xl22 q22 vdd 0 bflop
xlb22 qb22 vdd 0 bflop
xc23 k2 ck23 vdd 0 binv wn=6u wp=12u ng=2
cc23 ck23 0 20f
vi23 s23 0 pwl(0 {0.7*vddq-0.02} 2265p {0.7*vddq-0.02} 2270p {0.7*vddq+0.02})
ri23 s23 in23 27
ci23 in23 0 250f
xs23 in23 vref ck23 q23 qb23 vdd 0 sa_slicer
xl23 q23 vdd 0 bflop
xlb23 qb23 vdd 0 bflop
xc24 k2 ck24 vdd 0 binv wn=6u wp=12u ng=2
cc24 ck24 0 20f
vi24 s24 0 pwl(0 {0.7*vddq-0.02} 2270p {0.7*vddq-0.02} 2275p {0.7*vddq+0.02})
ri24 s24 in24 27
ci24 in24 0 250f
xs24 in24 vref ck24 q24 qb24 vdd 0 sa_slicer
xl24 q24 vdd 0 bflop
xlb24 qb24 vdd 0 bflop
.tran 5p 2.85n
.control
run
meas tran vsup avg v(vdd) from=0.2n to=0.4n
let half = vsup/2
let vrf = 0.7*vsup
meas tran tclk when v(ck0)=$&half rise=1 td=1.85n
meas tran tref when v(inr)=$&vrf rise=1 td=1.85n
* the step's Vref crossing trails its source's midpoint (2152.5 ps) by drc
let drc = tref - 2.1525e-9
let nones = 0
meas tran qv0 find v(q0) at=2.83n
if qv0 > half
  let nones = nones + 1
end
meas tran qv1 find v(q1) at=2.83n
if qv1 > half
  let nones = nones + 1
end
meas tran qv2 find v(q2) at=2.83n
if qv2 > half
  let nones = nones + 1
end
meas tran qv3 find v(q3) at=2.83n
if qv3 > half
  let nones = nones + 1
end
meas tran qv4 find v(q4) at=2.83n
if qv4 > half
  let nones = nones + 1
end
meas tran qv5 find v(q5) at=2.83n
if qv5 > half
  let nones = nones + 1
end
meas tran qv6 find v(q6) at=2.83n
if qv6 > half
  let nones = nones + 1
end
meas tran qv7 find v(q7) at=2.83n
if qv7 > half
  let nones = nones + 1
end
meas tran qv8 find v(q8) at=2.83n
if qv8 > half
  let nones = nones + 1
end
meas tran qv9 find v(q9) at=2.83n
if qv9 > half
  let nones = nones + 1
end
meas tran qv10 find v(q10) at=2.83n
if qv10 > half
  let nones = nones + 1
end
meas tran qv11 find v(q11) at=2.83n
if qv11 > half
  let nones = nones + 1
end
meas tran qv12 find v(q12) at=2.83n
if qv12 > half
  let nones = nones + 1
end
meas tran qv13 find v(q13) at=2.83n
if qv13 > half
  let nones = nones + 1
end
meas tran qv14 find v(q14) at=2.83n
if qv14 > half
  let nones = nones + 1
end
meas tran qv15 find v(q15) at=2.83n
if qv15 > half
  let nones = nones + 1
end
meas tran qv16 find v(q16) at=2.83n
if qv16 > half
  let nones = nones + 1
end
meas tran qv17 find v(q17) at=2.83n
if qv17 > half
  let nones = nones + 1
end
meas tran qv18 find v(q18) at=2.83n
if qv18 > half
  let nones = nones + 1
end
meas tran qv19 find v(q19) at=2.83n
if qv19 > half
  let nones = nones + 1
end
meas tran qv20 find v(q20) at=2.83n
if qv20 > half
  let nones = nones + 1
end
meas tran qv21 find v(q21) at=2.83n
if qv21 > half
  let nones = nones + 1
end
meas tran qv22 find v(q22) at=2.83n
if qv22 > half
  let nones = nones + 1
end
meas tran qv23 find v(q23) at=2.83n
if qv23 > half
  let nones = nones + 1
end
meas tran qv24 find v(q24) at=2.83n
if qv24 > half
  let nones = nones + 1
end
* the steps are in time order, so the first nones slicers read 1; the last 1 crossed Vref at
* 2152.5 ps + 5 ps (nones - 1) + drc, the first 0 five ps later
let apt = (2.1525e-9 + 5e-12*(nones - 1) + 2.5e-12 + drc - tclk)*1e12
let tclkp = tclk*1e12
let drcp = drc*1e12
echo "slicer_aperture_ones = $&nones"
* 0 or 25 ones: the sampling instant lies outside the steps, and the figure is only a bound
let inwin = 1
if nones eq 0
  let inwin = 0
end
if nones eq 25
  let inwin = 0
end
echo "slicer_aperture_in_window = $&inwin"
echo "slicer_aperture_clk_ps = $&tclkp"
echo "slicer_aperture_pad_delay_ps = $&drcp"
echo "slicer_aperture_ps = $&apt"
.endc
.end
