* predrv: predriver delay, edge and DCD trim, loaded by sst_drv (ZQ 16/16, ffe 0)
* din from a two-inverter data driver whose weak output stage gives mux4 out's slow edge (mux4 out
* into one predrv: about 177 ps rise and 154 ps fall, 20-80 %, at tt; the driver's rise is printed
* as predrv_din_edge_ps); the post predriver on sst_drv's pin takes the same data, as outp moves
* with out. din toggles at 1 GHz (1010 at 2 Gb/s) through the whole run and the dcd code counts
* 0..31, one code every 2 ns: code k is set at 2k + 1.23 ns, while the trimmed stage rests at
* every corner (between the fall's and the next rise's transitions), and read on the second rise
* and fall after the change, at 2k + 2.1 and 2k + 2.6 ns (code 0 on the third period after the
* operating point). Delays are din 50 % to dout 50 %; skew =
* rise delay - fall delay. Prints predrv_delay_ps (mean of rise and fall at code 16),
* predrv_edge_ps (worse 20-80 % edge at code 16), predrv_skew16_ps, dcd_span_ps (skew at code 31 -
* skew at code 0), dcd_step_max_ps and dcd_step_min_ps (per code), dcd_width_step_max_ps (a 1's
* width less a 0's: 2 x the largest step), predrv_cin_ff (charge into din over its rising edge at
* code 16 / vdd) and, with en = 0 and din toggling, predrv_off_mv (highest dout).
* Limits (architecture, predrv row): edge <= 60 ps at ss_hot, span >= 16 ps, a 1's width against a
* 0's <= 2 ps a code (step <= 1 ps, monotonic); din <= 15 fF; en = 0 holds dout low.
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
* dcd code, bit i: high for codes with bit i set
vd4 dcd4 0 pulse(0 {vdd} 33.23n 40p 40p {32n-40p} 64n)
vd3 dcd3 0 pulse(0 {vdd} 17.23n 40p 40p {16n-40p} 32n)
vd2 dcd2 0 pulse(0 {vdd} 9.23n 40p 40p {8n-40p} 16n)
vd1 dcd1 0 pulse(0 {vdd} 5.23n 40p 40p {4n-40p} 8n)
vd0 dcd0 0 pulse(0 {vdd} 3.23n 40p 40p {2n-40p} 4n)
xdut din dcd4 dcd3 dcd2 dcd1 dcd0 en dout vdd vss predrv
xpost ddp dcd4 dcd3 dcd2 dcd1 dcd0 en dpost vdd vss predrv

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
.tran 5p 65.3n
.control
run
meas tran vsup avg v(vdd) from=0 to=100p
let half = vsup/2
let lo = 0.2*vsup
let hi = 0.8*vsup
let sk = vector(32)
let k = 0
while k < 32
  let tr = 2e-9*k + 2.05e-9
  let tf = tr + 0.5e-9
  meas tran dlr trig v(din) val=$&half rise=1 td=$&tr targ v(dout) val=$&half rise=1 td=$&tr
  meas tran dlf trig v(din) val=$&half fall=1 td=$&tf targ v(dout) val=$&half fall=1 td=$&tf
  let sk[k] = (dlr - dlf)*1e12
  let k = k + 1
end
let st = vector(31)
let j = 0
while j < 31
  let st[j] = sk[j+1] - sk[j]
  let j = j + 1
end
let span = sk[31] - sk[0]
let smax = vecmax(st)
let smin = vecmin(st)
let wstep = 2*max(smax, -smin)
let sk16 = sk[16]
echo "predrv_skew16_ps = $&sk16"
echo "dcd_span_ps = $&span"
echo "dcd_step_max_ps = $&smax"
echo "dcd_step_min_ps = $&smin"
echo "dcd_width_step_max_ps = $&wstep"
echo "dcd_skew_ps: $&sk"
* code 16: delay and edges on its read period (rise at 34.1 ns, fall at 34.6 ns)
meas tran dr16 trig v(din) val=$&half rise=1 td=34.05n targ v(dout) val=$&half rise=1 td=34.05n
meas tran df16 trig v(din) val=$&half fall=1 td=34.55n targ v(dout) val=$&half fall=1 td=34.55n
meas tran er16 trig v(dout) val=$&lo rise=1 td=34.05n targ v(dout) val=$&hi rise=1 td=34.05n
meas tran ef16 trig v(dout) val=$&hi fall=1 td=34.55n targ v(dout) val=$&lo fall=1 td=34.55n
meas tran ei16 trig v(din) val=$&lo rise=1 td=34.05n targ v(din) val=$&hi rise=1 td=34.05n
let dr = dr16*1e12
let df = df16*1e12
let dly = (dr + df)/2
let er = er16*1e12
let ef = ef16*1e12
let edge = max(er, ef)
let ein = ei16*1e12
echo "predrv_delay_ps = $&dly"
echo "predrv_rise_delay_ps = $&dr"
echo "predrv_fall_delay_ps = $&df"
echo "predrv_edge_ps = $&edge"
echo "predrv_rise_edge_ps = $&er"
echo "predrv_fall_edge_ps = $&ef"
echo "predrv_din_edge_ps = $&ein"
* the whole rising edge of din lies between the source's rise at 34.1 ns and its fall at 34.6 ns
meas tran qin integ i(vmi) from=34.05n to=34.6n
let cin = qin/vsup*1e15
echo "predrv_cin_ff = $&cin"
* en = 0: dout held low while din toggles
alter ven dc = 0
tran 5p 1.2n
meas tran voff max v(dout) from=50p to=1.2n
let off = voff*1e3
echo "predrv_off_mv = $&off"
.endc
.end
