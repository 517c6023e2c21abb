zq_cmp: threshold and decision polarity of the ZQ comparator at swap 0 and swap 1
* en, swap and strobe come from the logic's flops (ddrv); strobe at clk125 (8 ns, first rise
* at 4 ns), faster than the training's one strobe a step. inp comes from a 120 ohm source
* (the replica at balance: 240 ohm against 240 ohm) and ramps from VDDQ/2 - 25 mV to
* VDDQ/2 + 25 mV in 2 us (0.2 mV a strobe), first with swap = 0, then again with swap = 1.
* cmp drives a flop input (ddrv).
* Figures (thresholds on inp against the ideal VDDQ/2, so the divider's error is in them):
*   zq_cmp_offset_s0_mv, _s1_mv  inp at the strobe that first turned cmp, less VDDQ/2, minus
*                               half a ramp step (mV), swap 0 and swap 1
*   zq_cmp_polarity, _s1        +1: cmp rose as inp rose through the threshold; -1: it fell.
*                               A working comparator reads +1 at swap 0 and -1 at swap 1.
*   zq_cmp_offset_mv            = zq_cmp_offset_s0_mv (the model's offset at swap 0)
*   zq_cmp_ref_mv               mean of the two thresholds: where the logic's average lands
*   zq_cmp_after_swap_pct       its impedance error, 400 |ref_mv| / (1000 VDDQ) %  (a 240 ohm
*                               divider against its replica: dR/R = 4 dV/VDDQ)
*   zq_cmp_divider_mv           the divider alone: mean v(ref) - VDDQ/2 over the first ramp
* A ramp with no turn of cmp prints no threshold, and the run fails.
.include $ROOT/spice/ddrv.spice
.param tramp = 2u
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
* logic flops
ven  ena 0 {vdd}
xen  ena en vdd vss ddrv
vsw  swa 0 pwl(0 0 {tramp} 0 {tramp + 0.2n} {vdd})
xsw  swa swap vdd vss ddrv
vst  sta 0 pulse(0 {vdd} 4n 50p 50p 3.95n 8n)
xst  sta strobe vdd vss ddrv
* inp: two ramps, the second starting at tramp
vin  inps 0 pwl(0 {vddq/2 - 0.025} {tramp} {vddq/2 + 0.025} {tramp + 2n} {vddq/2 - 0.025} {2*tramp} {vddq/2 + 0.025})
rin  inps inp 120
xc   inp en strobe swap cmp vddq vdd vss zq_cmp
xld  cmp cmpb vdd vss ddrv
.tran 0.5n 4u
.control
run
meas tran vsup avg v(vdd) from=10n to=100n
meas tran vqq avg v(vddq) from=10n to=100n
let half = vsup/2
* strobe rises (50 % of the input pulse) at 4n + 8n k; the ramp moves 50 mV in tramp
let tr = 2e-6
let slope = 0.05/tr
* swap 0: from 20 ns (after the first decisions) to the end of the first ramp
meas tran c0a find v(cmp) at=20n
meas tran c0b find v(cmp) at=1.99u
meas tran t0 when v(cmp)=$&half cross=1 td=20n
* swap 1: from 20 ns after the second ramp starts
meas tran c1a find v(cmp) at=2.02u
meas tran c1b find v(cmp) at=3.99u
meas tran t1 when v(cmp)=$&half cross=1 td=2.02u
meas tran vr avg v(xc.ref) from=100n to=1.99u
* the strobe that made each turn, and inp at that strobe (less half a step)
let k0 = floor((t0 - 4e-9)/8e-9)
let v0 = -0.025 + slope*(4e-9 + 8e-9*k0) - slope*4e-9
let k1 = floor((t1 - 4e-9)/8e-9)
let v1 = -0.025 + slope*(4e-9 + 8e-9*k1 - tr - 2e-9) - slope*4e-9
let off0 = 1000*v0
let off1 = 1000*v1
let p0 = 2*(c0b gt c0a) - 1
let p1 = 2*(c1b gt c1a) - 1
let refmv = (off0 + off1)/2
let pct = 0.4*abs(refmv)/vqq
let dmv = 1000*(vr - vqq/2)
echo "zq_cmp_offset_s0_mv = $&off0"
echo "zq_cmp_offset_s1_mv = $&off1"
echo "zq_cmp_polarity = $&p0"
echo "zq_cmp_polarity_s1 = $&p1"
echo "zq_cmp_offset_mv = $&off0"
echo "zq_cmp_ref_mv = $&refmv"
echo "zq_cmp_after_swap_pct = $&pct"
echo "zq_cmp_divider_mv = $&dmv"
.endc
.end
