zq_cmp: threshold and decision polarity of the ZQ comparator at swap 0 and swap 1
* As the training uses it: one strobe after the inputs have settled (the logic strobes once a
* step, every 16 clk125 cycles). en, swap and strobe come from the logic's flops (ddrv); cmp
* drives a flop input (ddrv). inp comes from a 120 ohm source (the replica at balance: 240 ohm
* against 240 ohm). Each trial is a 12 ns transient from the operating point at a fixed inp
* (settled by the operating point itself), with one strobe rise at 3 ns and cmp read at 11 ns. Per swap: a trial at VDDQ/2 - 25 mV and
* one at VDDQ/2 + 25 mV give the decision polarity (the same decision at both: no threshold in
* range, and the run prints no figure), then 10 bisection trials on inp (50 mV / 2^10 =
* 0.05 mV). Figures (thresholds on inp against the ideal VDDQ/2, so the divider's error is in
* them):
*   zq_cmp_offset_s0_mv, _s1_mv  the threshold less VDDQ/2 (mV), swap 0 and swap 1
*   zq_cmp_polarity, _s1        +1: cmp = 1 above the threshold; -1: cmp = 1 below it.
*                               A working comparator reads +1 at swap 0 and -1 at swap 1.
*   zq_cmp_offset_mv            = zq_cmp_offset_s0_mv (the model's offset at swap 0)
*   zq_cmp_ref_mv               mean of the two thresholds: where the logic's average lands
*   zq_cmp_after_swap_pct       its impedance error, 400 |ref_mv| / (1000 VDDQ) %  (a 240 ohm
*                               divider against its replica: dR/R = 4 dV/VDDQ)
*   zq_cmp_divider_mv           the divider alone: v(ref) - VDDQ/2 at the operating point
.include $ROOT/spice/ddrv.spice
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
* logic flops
ven  ena 0 {vdd}
xen  ena en vdd vss ddrv
vsw  swa 0 0
xsw  swa swap vdd vss ddrv
vst  sta 0 pulse(0 {vdd} 3n 50p 50p 5n 100n)
xst  sta strobe vdd vss ddrv
vin  inps 0 {vddq/2}
rin  inps inp 120
xc   inp en strobe swap cmp vddq vdd vss zq_cmp
xld  cmp cmpb vdd vss ddrv
.control
* state in shell variables: let-vectors do not outlive the next analysis
op
let vsup = v(vdd)
let vmid = v(vddq)/2
let dmv = 1000*(v(xc.ref) - vmid)
set vs = "$&vsup"
set vm = "$&vmid"
set dmv = "$&dmv"
foreach sw 0 1
  let swv = $vs*$sw
  alter vsw dc = $&swv
  * the two ends of the range
  let x = $vm - 0.025
  alter vin dc = $&x
  tran 20p 12n
  meas tran ca$sw find v(cmp) at=11n
  let d = ca$sw gt $vs/2
  set dlo = "$&d"
  destroy all
  let x = $vm + 0.025
  alter vin dc = $&x
  tran 20p 12n
  meas tran cb$sw find v(cmp) at=11n
  let d = cb$sw gt $vs/2
  set dhi = "$&d"
  destroy all
  if $dlo eq $dhi
    echo "zq_cmp: no threshold within 25 mV of VDDQ/2 at swap $sw (cmp = $dlo at both ends)"
  else
    * bisection in mV against VDDQ/2
    set lo = -25
    set hi = 25
    set k = 0
    repeat 10
      let mid = ($lo + $hi)/2
      let x = $vm + mid/1000
      alter vin dc = $&x
      tran 20p 12n
      meas tran cm$sw$k find v(cmp) at=11n
      let d = cm$sw$k gt $vs/2
      if d eq $dhi
        set hi = "$&mid"
      else
        set lo = "$&mid"
      end
      destroy all
      let kn = $k + 1
      set k = "$&kn"
    end
    let thr = ($lo + $hi)/2
    let pol = 2*$dhi - 1
    set thr$sw = "$&thr"
    set pol$sw = "$&pol"
    echo "zq_cmp_offset_s{$sw}_mv = $&thr"
  end
end
echo "zq_cmp_polarity = $pol0"
echo "zq_cmp_polarity_s1 = $pol1"
echo "zq_cmp_offset_mv = $thr0"
let refmv = ($thr0 + $thr1)/2
let pct = 0.4*abs(refmv)/(2*$vm)
echo "zq_cmp_ref_mv = $&refmv"
echo "zq_cmp_after_swap_pct = $&pct"
echo "zq_cmp_divider_mv = $dmv"
.endc
.end
