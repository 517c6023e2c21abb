* predrv: predriver delay, edge and DCD trim into 600 fF of slice inputs + 100 fF of wire.
* din is a mux4-like edge (40 ps 0-100 %); dcd code stepped 0..15. Delays are din 50 % to
* dout 50 %; skew = rise delay - fall delay. Prints predrv_delay_ps (mean of rise and fall at
* code 8), predrv_edge_ps (worse 20-80 % edge at code 8), predrv_skew8_ps, dcd_span_ps
* (skew at code 15 - skew at code 0), dcd_step_max_ps and dcd_step_min_ps (per code),
* predrv_cin_ff (charge into din over its rising edge / vdd) and, with en = 0 and din toggling,
* predrv_off_mv (highest dout).
* Limits (architecture, predrv row): edge <= 60 ps at ss_hot, span +-8 ps, about 1 ps a step;
* din <= 15 fF; en = 0 holds dout low.
.param code=8
vdd vdd 0 {vdd}
vss vss 0 0
vin din 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
.param enable=1
ven en 0 {vdd*enable}
vd3 dcd3 0 {vdd*floor(code/8)}
vd2 dcd2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 dcd1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 dcd0 0 {vdd*(code-2*floor(code/2))}
xdut din dcd3 dcd2 dcd1 dcd0 en dout vdd vss predrv
* 24 slice units at <= 25 fF each + 100 fF of wire
cl dout 0 700f
.tran 1p 1.2n
.control
let sk = vector(16)
let k = 0
while k < 16
  alterparam code = $&k
  reset
  run
  meas tran vsup avg v(vdd) from=0 to=100p
  let half = vsup/2
  let lo = 0.2*vsup
  let hi = 0.8*vsup
  meas tran tir when v(din)=$&half rise=1
  meas tran tor when v(dout)=$&half rise=1
  meas tran tif when v(din)=$&half fall=1
  meas tran tof when v(dout)=$&half fall=1
  let sk[k] = ((tor-tir) - (tof-tif))*1e12
  let k = k + 1
end
let st = vector(15)
let j = 0
while j < 15
  let st[j] = sk[j+1] - sk[j]
  let j = j + 1
end
let span = sk[15] - sk[0]
let smax = vecmax(st)
let smin = vecmin(st)
let sk8 = sk[8]
echo "predrv_skew8_ps = $&sk8"
echo "dcd_span_ps = $&span"
echo "dcd_step_max_ps = $&smax"
echo "dcd_step_min_ps = $&smin"
echo "dcd_skew_ps: $&sk"
* code 8 once more for delay and edges
alterparam code = 8
reset
run
meas tran vsup8 avg v(vdd) from=0 to=100p
let half8 = vsup8/2
let lo8 = 0.2*vsup8
let hi8 = 0.8*vsup8
meas tran tir8 when v(din)=$&half8 rise=1
meas tran tor8 when v(dout)=$&half8 rise=1
meas tran tif8 when v(din)=$&half8 fall=1
meas tran tof8 when v(dout)=$&half8 fall=1
meas tran r20 when v(dout)=$&lo8 rise=1
meas tran r80 when v(dout)=$&hi8 rise=1
meas tran f80 when v(dout)=$&hi8 fall=1
meas tran f20 when v(dout)=$&lo8 fall=1
let dr = (tor8-tir8)*1e12
let df = (tof8-tif8)*1e12
let dly = (dr + df)/2
let er = (r80-r20)*1e12
let ef = (f20-f80)*1e12
let edge = max(er, ef)
echo "predrv_delay_ps = $&dly"
echo "predrv_rise_delay_ps = $&dr"
echo "predrv_fall_delay_ps = $&df"
echo "predrv_edge_ps = $&edge"
echo "predrv_rise_edge_ps = $&er"
echo "predrv_fall_edge_ps = $&ef"
meas tran qin integ i(vin) from=90p to=250p
let cin = -qin/vsup8*1e15
echo "predrv_cin_ff = $&cin"
* en = 0: dout held low while din toggles
alterparam enable = 0
reset
run
meas tran voff max v(dout) from=50p to=1.2n
let off = voff*1e3
echo "predrv_off_mv = $&off"
.endc
.end
