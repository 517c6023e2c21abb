ffe: sst_drv de-emphasis and Thevenin impedance at the ZQ codes
* The 24-slice driver (17 main + 1, 2, 4 post), all static: operating points only.
* Codes: zq_pu, zq_pd as .params; benches/gigdq.py ffe sets the codes the logic trained on the
* model at the corner (F10); 16 / 16 when the deck runs alone.
* De-emphasis, pad loaded by the far-end 60 ohm to VDDQ (vp open):
* pin is the inverted post bit as the mux delivers it (pin = NOT previous bit):
*   V_t1: din = 1, pin = 1 (a 1 after a 0: every slice up)     V_t0: din = 0, pin = 0
*   V_h1: din = 1, pin = 0 (a held 1: post slices down)         V_h0: din = 0, pin = 1
*   deemph_db = 20 log10( (V_t1 - V_t0) / (V_h1 - V_h0) )  = 20 log10(24/(24 - 2P)) ideally
*   deemph_max_db at ffe = 7 (P = 7, 7.60 dB ideal), deemph_min_db at ffe = 0 (0 dB ideal,
*   printed as its magnitude)
* Impedance at ffe = 7, pad forced by vp (60 ohm disconnected):
*   Thevenin slope R = dV/dI between VDDQ/2 - 50 mV and VDDQ/2 + 50 mV,
*   r_pu_ohm holding 1 (din = 1, pin = 0), r_pd_ohm holding 0 (din = 0, pin = 1).
* Also printed: the chords at ffe = 0 (JEDEC RON at VDDQ/2) and the codes used.
.param zq_pu = 16
.param zq_pd = 16
.include $ROOT/spice/sst_drv.spice
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
vdin din  0 {vdd}
vpin pin  0 0
vf2  ffe2 0 0
vf1  ffe1 0 0
vf0  ffe0 0 0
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
xdrv din pin ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_drv
* far-end termination (ideal 60 ohm here: the bench judges the driver), switched by a
* series source used as an ammeter
rodt pad odtn 60
vodt odtn vddq 0
* pad forcing source for the impedance: in series with a switch-free 1 Gohm path while open
vp   padf 0 {vddq/2}
rsw  padf pad 1e9
.control
op
let vsup = v(vdd)
let vm = v(vddq)/2
let vlo = vm - 0.05
let vhi = vm + 0.05
set vs = "$&vsup"
set vm = "$&vm"
set vlo = "$&vlo"
set vhi = "$&vhi"
* ---- de-emphasis, ffe = 7
alter vf2 dc = $vs
alter vf1 dc = $vs
alter vf0 dc = $vs
alter vdin dc = $vs
alter vpin dc = $vs
op
let x = v(pad)
set vt1 = "$&x"
alter vdin dc = 0
alter vpin dc = 0
op
let x = v(pad)
set vt0 = "$&x"
alter vdin dc = $vs
alter vpin dc = 0
op
let x = v(pad)
set vh1 = "$&x"
alter vdin dc = 0
alter vpin dc = $vs
op
let x = v(pad)
set vh0 = "$&x"
let de = 20*log10(($vt1 - $vt0)/($vh1 - $vh0))
echo "deemph_max_db = $&de"
let sw = 1000*($vt1 - $vt0)
echo "swing_full_mv = $&sw"
* ---- de-emphasis, ffe = 0
alter vf2 dc = 0
alter vf1 dc = 0
alter vf0 dc = 0
alter vdin dc = $vs
alter vpin dc = $vs
op
let x = v(pad)
set ut1 = "$&x"
alter vdin dc = 0
alter vpin dc = 0
op
let x = v(pad)
set ut0 = "$&x"
alter vdin dc = $vs
alter vpin dc = 0
op
let x = v(pad)
set uh1 = "$&x"
alter vdin dc = 0
alter vpin dc = $vs
op
let x = v(pad)
set uh0 = "$&x"
let de0 = abs(20*log10(($ut1 - $ut0)/($uh1 - $uh0)))
echo "deemph_min_db = $&de0"
* ---- impedance: far end off, pad forced
alter rodt = 1e12
alter rsw = 1e-3
* chords at ffe = 0
alter vp dc = $vm
alter vdin dc = $vs
alter vpin dc = 0
op
let rc = abs((v(vddq) - v(pad))/i(vp))
echo "r_pu_ffe0_chord_ohm = $&rc"
alter vdin dc = 0
alter vpin dc = $vs
op
let rc = abs(v(pad)/i(vp))
echo "r_pd_ffe0_chord_ohm = $&rc"
* slopes at ffe = 7
alter vf2 dc = $vs
alter vf1 dc = $vs
alter vf0 dc = $vs
alter vdin dc = $vs
alter vpin dc = 0
alter vp dc = $vlo
op
let x = i(vp)
set ilo = "$&x"
alter vp dc = $vhi
op
let r = abs(0.1/(i(vp) - $ilo))
echo "r_pu_ohm = $&r"
alter vdin dc = 0
alter vpin dc = $vs
alter vp dc = $vlo
op
let x = i(vp)
set ilo = "$&x"
alter vp dc = $vhi
op
let r = abs(0.1/(i(vp) - $ilo))
echo "r_pd_ohm = $&r"
* the codes used
let cu = @vu4[dc]/$vs*16 + @vu3[dc]/$vs*8 + @vu2[dc]/$vs*4 + @vu1[dc]/$vs*2 + @vu0[dc]/$vs
let cd = @vd4[dc]/$vs*16 + @vd3[dc]/$vs*8 + @vd2[dc]/$vs*4 + @vd1[dc]/$vs*2 + @vd0[dc]/$vs
echo "code_pu = $&cu"
echo "code_pd = $&cd"
.endc
.end
