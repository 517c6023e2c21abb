drv_tran: sst_drv delays, main against post path, DCD, pad edge and transient de-emphasis
* Three drivers side by side, each pad loaded as at the channel's near end: 250 fF of pad and
* ESD and the far end's 60 ohm to VDDQ (an ideal resistor: the bench judges the driver). Codes
* zq_pu = zq_pd = 16 (mid-scale, near 960 ohm a slice at tt). Every sst_drv input comes as in
* the lane: a kit-device data driver with mux4 out's edge (mdrv) into a predrv at dcd code 16.
* Every source runs two periods of 1010 (500 ps bits) from 0.3 ns, then the timed pattern from
* 2.8 ns, so that each timed edge comes on the third period of the stimulus:
*   A: sst_drv at ffe = 0: din low for 1 ns, then high for 1 ns (main path)
*   B: one sst_slice of weight 24 with sel = 1 (every unit on the post path): pin likewise.
*      sst_drv cannot put all 24 units on pin, so B is the same 24 units with the other input.
*   C: sst_drv at ffe = 7 (P = 7) on 0 0 | 1 1 0 0, UI = 500 ps, pin = NOT (previous bit), as
*      the mux delivers it.
* Figures (delays from the driver's own input, so the predriver's skew is not in them):
*   drv_delay_main_ps  din at VDD/2 to pad A at its mid level (mean of its settled 0 and 1),
*                      the slower of the rising and falling edge
*   drv_delay_post_ps  the same from pin to pad B
*   drv_post_skew_ps   max over both edges of |post - main|  (target <= 3)
*   drv_dcd_ps         rise delay - fall delay at pad A, drv_dcd_abs_ps its size (row
*                      slice_dcd, at most 2 ps: the slices' own DCD, F9)
*   drv_edge_ps        pad A 20-80 %, the slower edge
*   drv_deemph_tran_db 20 log10((V_t1 - V_t0)/(V_h1 - V_h0)) on pad C, each level read 400 ps
*                      into its bit (t: the first bit after a change, h: the second), the bits
*                      timed from din's first crossing plus A's rise delay
*   drv_cin_din_ff, drv_cin_pin_ff  input charge over the rising edge / VDD, per unit of weight
*                      (25 fF allowed)
.param zq_pu = 16
.param zq_pd = 16
.include $ROOT/spice/sst_drv.spice
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
ven  en   0 {vdd}
vu4 pu4 0 {vdd*(floor(zq_pu/16))}
vu3 pu3 0 {vdd*(floor(zq_pu/8) - 2*floor(zq_pu/16))}
vu2 pu2 0 {vdd*(floor(zq_pu/4) - 2*floor(zq_pu/8))}
vu1 pu1 0 {vdd*(floor(zq_pu/2) - 2*floor(zq_pu/4))}
vu0 pu0 0 {vdd*(floor(zq_pu/1) - 2*floor(zq_pu/2))}
vd4 pd4 0 {vdd*(floor(zq_pd/16))}
vd3 pd3 0 {vdd*(floor(zq_pd/8) - 2*floor(zq_pd/16))}
vd2 pd2 0 {vdd*(floor(zq_pd/4) - 2*floor(zq_pd/8))}
vd1 pd1 0 {vdd*(floor(zq_pd/2) - 2*floor(zq_pd/4))}
vd0 pd0 0 {vdd*(floor(zq_pd/1) - 2*floor(zq_pd/2))}
* mux4 out's edge: mux4's data-at-out stack into one predrv input gives about 172 ps rise and
* 112 ps fall (20-80 %) at tt (split bench); two inverters, the second weak, give 170 and 110
.subckt mdrv a y vdd vss
XMN1 m a vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XMP1 m a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
XMN2 y m vss vss sg13_lv_nmos w=0.28u l=0.13u ng=1 m=1
XMP2 y m vdd vdd sg13_lv_pmos w=0.43u l=0.13u ng=1 m=1
.ends mdrv
* one sst_drv input: a source (two inversions: same polarity), mdrv, predrv at dcd 16
.subckt lanein s y en vdd vss
xd s m vdd vss mdrv
xp m vdd vss vss vss vss en y vdd vss predrv
.ends lanein
* ---- A: main path, ffe = 0 (vma, vmb: 0 V, the current into din and pin)
vsa  sa  0 pwl(0 0 0.30n 0 0.34n {vdd} 0.80n {vdd} 0.84n 0 1.30n 0 1.34n {vdd} 1.80n {vdd} 1.84n 0
+ 2.80n 0 2.84n {vdd} 3.80n {vdd} 3.84n 0)
xia  sa  da0 en vdd vss lanein
vma  da0 da 0
vsqa sqa 0 0
xiqa sqa qa en vdd vss lanein
xa   da qa vss vss vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pada vdd vddq vss sst_drv
ca   pada 0 250f
ra   pada vddq 60
* ---- B: post path, 24 units with sel = 1
vsdb sdb 0 0
xidb sdb db en vdd vss lanein
vspb spb 0 pwl(0 0 0.30n 0 0.34n {vdd} 0.80n {vdd} 0.84n 0 1.30n 0 1.34n {vdd} 1.80n {vdd} 1.84n 0
+ 2.80n 0 2.84n {vdd} 3.80n {vdd} 3.84n 0)
xipb spb pb0 en vdd vss lanein
vmb  pb0 pb 0
xb   db pb vdd pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en padb vdd vddq vss sst_slice m=24
cb   padb 0 250f
rb   padb vddq 60
* ---- C: ffe = 7 on 0 0 | 1 1 0 0, 500 ps bits
vsdc sdc 0 pwl(0 0 0.30n 0 0.34n {vdd} 0.80n {vdd} 0.84n 0 1.30n 0 1.34n {vdd} 1.80n {vdd} 1.84n 0
+ 2.80n 0 2.84n {vdd} 3.80n {vdd} 3.84n 0)
xidc sdc dc en vdd vss lanein
vspc spc 0 pwl(0 {vdd} 0.80n {vdd} 0.84n 0 1.30n 0 1.34n {vdd} 1.80n {vdd} 1.84n 0
+ 2.30n 0 2.34n {vdd} 3.30n {vdd} 3.34n 0 4.30n 0 4.34n {vdd})
xipc spc pc en vdd vss lanein
xc   dc pc vdd vdd vdd pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en padc vdd vddq vss sst_drv
cc   padc 0 250f
rc   padc vddq 60
.option klu
.control
tran 5p 5.9n
meas tran vsup find v(vdd) at=0.1n
let vh = vsup/2
* pad levels, settled: 1 ns low before the timed rise, 1 ns high before the timed fall
meas tran alo find v(pada) at=2.79n
meas tran ahi find v(pada) at=3.79n
meas tran blo find v(padb) at=2.79n
meas tran bhi find v(padb) at=3.79n
let amid = (alo + ahi)/2
let bmid = (blo + bhi)/2
let a20 = alo + 0.2*(ahi - alo)
let a80 = alo + 0.8*(ahi - alo)
* delays, on the third period
meas tran tmr trig v(da) val=$&vh rise=1 td=2.75n targ v(pada) val=$&amid rise=1 td=2.75n
meas tran tmf trig v(da) val=$&vh fall=1 td=3.75n targ v(pada) val=$&amid fall=1 td=3.75n
meas tran tpr trig v(pb) val=$&vh rise=1 td=2.75n targ v(padb) val=$&bmid rise=1 td=2.75n
meas tran tpf trig v(pb) val=$&vh fall=1 td=3.75n targ v(padb) val=$&bmid fall=1 td=3.75n
meas tran ter trig v(pada) val=$&a20 rise=1 td=2.75n targ v(pada) val=$&a80 rise=1 td=2.75n
meas tran tef trig v(pada) val=$&a80 fall=1 td=3.75n targ v(pada) val=$&a20 fall=1 td=3.75n
let d_mr = tmr*1e12
let d_mf = tmf*1e12
let d_pr = tpr*1e12
let d_pf = tpf*1e12
echo "drv_delay_main_rise_ps = $&d_mr"
echo "drv_delay_main_fall_ps = $&d_mf"
echo "drv_delay_post_rise_ps = $&d_pr"
echo "drv_delay_post_fall_ps = $&d_pf"
let dm = max(d_mr, d_mf)
let dp = max(d_pr, d_pf)
let sk = max(abs(d_pr - d_mr), abs(d_pf - d_mf))
let dcd = d_mr - d_mf
let dcda = abs(dcd)
let edg = max(ter, tef)*1e12
echo "drv_delay_main_ps = $&dm"
echo "drv_delay_post_ps = $&dp"
echo "drv_post_skew_ps = $&sk"
echo "drv_dcd_ps = $&dcd"
echo "drv_dcd_abs_ps = $&dcda"
echo "drv_edge_ps = $&edg"
let sw = 1000*(ahi - alo)
echo "drv_swing_mv = $&sw"
* transient de-emphasis at ffe = 7
meas tran tdc when v(dc)=$&vh rise=1 td=2.75n
let rt1 = tdc + tmr + 0.40e-9
let rh1 = tdc + tmr + 0.90e-9
let rt0 = tdc + tmr + 1.40e-9
let rh0 = tdc + tmr + 1.90e-9
meas tran vt1 find v(padc) at=$&rt1
meas tran vh1 find v(padc) at=$&rh1
meas tran vt0 find v(padc) at=$&rt0
meas tran vh0 find v(padc) at=$&rh0
let de = 20*log10((vt1 - vt0)/(vh1 - vh0))
echo "drv_deemph_tran_db = $&de"
* input loads: charge drawn over the rising edge, per unit of weight
meas tran qda integ i(vma) from=2.78n to=3.70n
meas tran qpb integ i(vmb) from=2.78n to=3.70n
let cdin = abs(qda)/vsup/24*1e15
let cpin = abs(qpb)/vsup/24*1e15
echo "drv_cin_din_ff = $&cdin"
echo "drv_cin_pin_ff = $&cpin"
.endc
.end
