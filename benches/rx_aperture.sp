* rx_aperture: the sa_slicer's effective sampling instant (aperture) against its clock.
* 17 slicers share one clock (40 ps edges like dqs_t, 50 % crossing at 0.52 ns and 1.52 ns).
* Each one's inp sits at Vref - 20 mV through the first edge (q = 0), then steps to Vref + 20 mV
* (5 ps edge) at 1.52 ns + delta_k, delta_k = -40 ps + 5 ps k (k = 0..16). A slicer whose step
* comes before its sampling instant reads q = 1 after the second edge. The aperture is where the
* decisions change: slicer_aperture_ps = the midpoint between the last delta that read 1 and the
* first that read 0 (positive: the slicer samples after the clock's 50 % crossing), +-2.5 ps.
vd   vdd  0 {vdd}
vq   vddq 0 {vddq}
vr   vref 0 {0.7*vddq}
vck  ck 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
cck  ck 0 20f
vin0 in0 0 pwl(0 {0.7*vddq-0.02} 1480p {0.7*vddq-0.02} 1485p {0.7*vddq+0.02})
xs0 in0 vref ck q0 qb0 vdd 0 sa_slicer
vin1 in1 0 pwl(0 {0.7*vddq-0.02} 1485p {0.7*vddq-0.02} 1490p {0.7*vddq+0.02})
xs1 in1 vref ck q1 qb1 vdd 0 sa_slicer
vin2 in2 0 pwl(0 {0.7*vddq-0.02} 1490p {0.7*vddq-0.02} 1495p {0.7*vddq+0.02})
xs2 in2 vref ck q2 qb2 vdd 0 sa_slicer
vin3 in3 0 pwl(0 {0.7*vddq-0.02} 1495p {0.7*vddq-0.02} 1500p {0.7*vddq+0.02})
xs3 in3 vref ck q3 qb3 vdd 0 sa_slicer
vin4 in4 0 pwl(0 {0.7*vddq-0.02} 1500p {0.7*vddq-0.02} 1505p {0.7*vddq+0.02})
xs4 in4 vref ck q4 qb4 vdd 0 sa_slicer
vin5 in5 0 pwl(0 {0.7*vddq-0.02} 1505p {0.7*vddq-0.02} 1510p {0.7*vddq+0.02})
xs5 in5 vref ck q5 qb5 vdd 0 sa_slicer
vin6 in6 0 pwl(0 {0.7*vddq-0.02} 1510p {0.7*vddq-0.02} 1515p {0.7*vddq+0.02})
xs6 in6 vref ck q6 qb6 vdd 0 sa_slicer
vin7 in7 0 pwl(0 {0.7*vddq-0.02} 1515p {0.7*vddq-0.02} 1520p {0.7*vddq+0.02})
xs7 in7 vref ck q7 qb7 vdd 0 sa_slicer
vin8 in8 0 pwl(0 {0.7*vddq-0.02} 1520p {0.7*vddq-0.02} 1525p {0.7*vddq+0.02})
xs8 in8 vref ck q8 qb8 vdd 0 sa_slicer
vin9 in9 0 pwl(0 {0.7*vddq-0.02} 1525p {0.7*vddq-0.02} 1530p {0.7*vddq+0.02})
xs9 in9 vref ck q9 qb9 vdd 0 sa_slicer
vin10 in10 0 pwl(0 {0.7*vddq-0.02} 1530p {0.7*vddq-0.02} 1535p {0.7*vddq+0.02})
xs10 in10 vref ck q10 qb10 vdd 0 sa_slicer
vin11 in11 0 pwl(0 {0.7*vddq-0.02} 1535p {0.7*vddq-0.02} 1540p {0.7*vddq+0.02})
xs11 in11 vref ck q11 qb11 vdd 0 sa_slicer
vin12 in12 0 pwl(0 {0.7*vddq-0.02} 1540p {0.7*vddq-0.02} 1545p {0.7*vddq+0.02})
xs12 in12 vref ck q12 qb12 vdd 0 sa_slicer
vin13 in13 0 pwl(0 {0.7*vddq-0.02} 1545p {0.7*vddq-0.02} 1550p {0.7*vddq+0.02})
xs13 in13 vref ck q13 qb13 vdd 0 sa_slicer
vin14 in14 0 pwl(0 {0.7*vddq-0.02} 1550p {0.7*vddq-0.02} 1555p {0.7*vddq+0.02})
xs14 in14 vref ck q14 qb14 vdd 0 sa_slicer
vin15 in15 0 pwl(0 {0.7*vddq-0.02} 1555p {0.7*vddq-0.02} 1560p {0.7*vddq+0.02})
xs15 in15 vref ck q15 qb15 vdd 0 sa_slicer
vin16 in16 0 pwl(0 {0.7*vddq-0.02} 1560p {0.7*vddq-0.02} 1565p {0.7*vddq+0.02})
xs16 in16 vref ck q16 qb16 vdd 0 sa_slicer
.tran 5p 2n
.control
run
meas tran vsup avg v(vdd) from=0.2n to=0.4n
let half = vsup/2
let nones = 0
meas tran qv0 find v(q0) at=1.98n
if qv0 > half
  let nones = nones + 1
end
meas tran qv1 find v(q1) at=1.98n
if qv1 > half
  let nones = nones + 1
end
meas tran qv2 find v(q2) at=1.98n
if qv2 > half
  let nones = nones + 1
end
meas tran qv3 find v(q3) at=1.98n
if qv3 > half
  let nones = nones + 1
end
meas tran qv4 find v(q4) at=1.98n
if qv4 > half
  let nones = nones + 1
end
meas tran qv5 find v(q5) at=1.98n
if qv5 > half
  let nones = nones + 1
end
meas tran qv6 find v(q6) at=1.98n
if qv6 > half
  let nones = nones + 1
end
meas tran qv7 find v(q7) at=1.98n
if qv7 > half
  let nones = nones + 1
end
meas tran qv8 find v(q8) at=1.98n
if qv8 > half
  let nones = nones + 1
end
meas tran qv9 find v(q9) at=1.98n
if qv9 > half
  let nones = nones + 1
end
meas tran qv10 find v(q10) at=1.98n
if qv10 > half
  let nones = nones + 1
end
meas tran qv11 find v(q11) at=1.98n
if qv11 > half
  let nones = nones + 1
end
meas tran qv12 find v(q12) at=1.98n
if qv12 > half
  let nones = nones + 1
end
meas tran qv13 find v(q13) at=1.98n
if qv13 > half
  let nones = nones + 1
end
meas tran qv14 find v(q14) at=1.98n
if qv14 > half
  let nones = nones + 1
end
meas tran qv15 find v(q15) at=1.98n
if qv15 > half
  let nones = nones + 1
end
meas tran qv16 find v(q16) at=1.98n
if qv16 > half
  let nones = nones + 1
end
* the steps are in time order, so the first nones slicers read 1: the last 1 is at
* delta = -40 + 5 (nones - 1) ps, the first 0 five ps later
let apt = -40 + 5*(nones - 1) + 2.5
echo "slicer_aperture_ones = $&nones"
echo "slicer_aperture_ps = $&apt"
.endc
.end
