* predrv: predriver delay, edge and DCD trim, loaded by sst_drv (ZQ 16/16, ffe 0)
* din from a two-inverter data driver whose weak output stage gives mux4 out's slow edge (mux4
* out into one predrv: about 177 ps rise and 154 ps fall, 20-80 %, at tt, in the chain of
* benches/edges.sp; the driver's rise is printed as predrv_din_edge_ps); the post predriver on
* sst_drv's pin takes the same data, as outp moves with out. dcd code stepped 0..15. Delays are
* din 50 % to dout 50 %; skew = rise delay - fall delay. Prints predrv_delay_ps (mean of rise and fall at code 8), predrv_edge_ps (worse 20-80 % edge at
* code 8), predrv_skew8_ps, dcd_span_ps (skew at code 15 - skew at code 0), dcd_step_max_ps and
* dcd_step_min_ps (per code), predrv_cin_ff (charge into din over its rising edge / vdd) and,
* with en = 0 and din toggling, predrv_off_mv (highest dout).
* Limits (architecture, predrv row): edge <= 60 ps at ss_hot, span +-8 ps, about 1 ps a step;
* din <= 15 fF; en = 0 holds dout low.
.param code=8
.param enable=1
.param zq_pu=16
.param zq_pd=16
.param ffe=0
.include $ROOT/spice/sst_drv.spice

* data driver: two inverters, the second weak, as mux4's tri-state output into 13 fF
.subckt datadrv a y vdd vss
XMN1 m a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 m a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 y m vss vss sg13_lv_nmos w=0.2u l=0.13u ng=1 m=1
XMP2 y m vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 m=1
.ends datadrv

vdd vdd 0 {vdd}
vddq vddq 0 {vddq}
vss vss 0 0
vin ain 0 pulse(0 {vdd} 100p 40p 40p 460p 1n)
xdd ain dd vdd vss datadrv
* 0 V: the current into din
vmi dd din 0
xdp ain ddp vdd vss datadrv
ven en 0 {vdd*enable}
vd3 dcd3 0 {vdd*floor(code/8)}
vd2 dcd2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd1 dcd1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd0 dcd0 0 {vdd*(code-2*floor(code/2))}
xdut din dcd3 dcd2 dcd1 dcd0 en dout vdd vss predrv
xpost ddp dcd3 dcd2 dcd1 dcd0 en dpost vdd vss predrv

* sst_drv at the tt bench codes, pad as at the channel's near end (250 fF, 60 ohm to VDDQ)
vf2 ffe2 0 {vdd*floor(ffe/4)}
vf1 ffe1 0 {vdd*(floor(ffe/2)-2*floor(ffe/4))}
vf0 ffe0 0 {vdd*(ffe-2*floor(ffe/2))}
vu4 pu4 0 {vdd*floor(zq_pu/16)}
vu3 pu3 0 {vdd*(floor(zq_pu/8)-2*floor(zq_pu/16))}
vu2 pu2 0 {vdd*(floor(zq_pu/4)-2*floor(zq_pu/8))}
vu1 pu1 0 {vdd*(floor(zq_pu/2)-2*floor(zq_pu/4))}
vu0 pu0 0 {vdd*(zq_pu-2*floor(zq_pu/2))}
vn4 pd4 0 {vdd*floor(zq_pd/16)}
vn3 pd3 0 {vdd*(floor(zq_pd/8)-2*floor(zq_pd/16))}
vn2 pd2 0 {vdd*(floor(zq_pd/4)-2*floor(zq_pd/8))}
vn1 pd1 0 {vdd*(floor(zq_pd/2)-2*floor(zq_pd/4))}
vn0 pd0 0 {vdd*(zq_pd-2*floor(zq_pd/2))}
xdrv dout dpost ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_drv
cpad pad 0 250f
rt pad vddq 60

.option klu
.save v(vdd) v(din) v(dout) i(vmi)
.tran 5p 1.2n
.control
* codes and enable by alter, not alterparam and reset: the same figures at tt, 0.44 against 0.57 CPU min
let vs = @vdd[dc]
let sk = vector(16)
let k = 0
while k < 16
  let b3 = vs*floor(k/8)
  let b2 = vs*(floor(k/4) - 2*floor(k/8))
  let b1 = vs*(floor(k/2) - 2*floor(k/4))
  let b0 = vs*(k - 2*floor(k/2))
  alter vd3 dc = $&b3
  alter vd2 dc = $&b2
  alter vd1 dc = $&b1
  alter vd0 dc = $&b0
  tran 5p 1.2n
  meas tran vsup avg v(vdd) from=0 to=100p
  let half = vsup/2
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
alter vd3 dc = $&vs
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
tran 5p 1.2n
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
meas tran i20 when v(din)=$&lo8 rise=1
meas tran i80 when v(din)=$&hi8 rise=1
let dr = (tor8-tir8)*1e12
let df = (tof8-tif8)*1e12
let dly = (dr + df)/2
let er = (r80-r20)*1e12
let ef = (f20-f80)*1e12
let edge = max(er, ef)
let ein = (i80-i20)*1e12
echo "predrv_delay_ps = $&dly"
echo "predrv_rise_delay_ps = $&dr"
echo "predrv_fall_delay_ps = $&df"
echo "predrv_edge_ps = $&edge"
echo "predrv_rise_edge_ps = $&er"
echo "predrv_fall_edge_ps = $&ef"
echo "predrv_din_edge_ps = $&ein"
* the whole rising edge of din lies between the source's rise at 100 ps and its fall at 600 ps
meas tran qin integ i(vmi) from=50p to=600p
let cin = qin/vsup8*1e15
echo "predrv_cin_ff = $&cin"
* en = 0: dout held low while din toggles
alter ven dc = 0
tran 5p 1.2n
meas tran voff max v(dout) from=50p to=1.2n
let off = voff*1e3
echo "predrv_off_mv = $&off"
.endc
.end
