zq_cmp_mc: zq_cmp threshold at swap 0 and swap 1 in one mismatch sample
* zq_cmp.sp's fixture and bisection with short trials: each trial is a 3.5 ns transient from the
* operating point at a fixed inp, one strobe rise at 1 ns, cmp read at 3.2 ns (it settles about
* 0.5 ns after the strobe). 20 ps steps read the thresholds of 5 ps steps within one bisection
* step at a third of the cost. Per swap: trials at VDDQ/2 -+ 40 mV give the polarity (the same
* decision at both: no figure), then 10 bisection trials (80 mV / 2^10 = 0.08 mV). Both swaps run
* in one deck, on one mismatch draw.
* Figures (mV against VDDQ/2, the divider's error included; % of impedance):
*   zq_cmp_offset_mv       threshold at swap 0 less VDDQ/2
*   zq_cmp_offset_s1_mv    threshold at swap 1 less VDDQ/2
*   zq_cmp_ref_mv          their mean: where the logic's swap average lands
*   zq_cmp_after_swap_pct  400 |ref_mv| / (1000 VDDQ): its impedance error
.include $ROOT/spice/ddrv.spice
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
* logic flops
ven  ena 0 {vdd}
xen  ena en vdd vss ddrv
vsw  swa 0 0
xsw  swa swap vdd vss ddrv
vst  sta 0 pulse(0 {vdd} 1n 50p 50p 5n 100n)
xst  sta strobe vdd vss ddrv
* the replica node at balance: 240 ohm against 240 ohm
vin  inps 0 {vddq/2}
rin  inps inp 120
xc   inp en strobe swap cmp vddq vdd vss zq_cmp
* cmp into the logic's flop
xld  cmp cmpb vdd vss ddrv
.control
op
let vsup = v(vdd)
let vmid = v(vddq)/2
set vs = "$&vsup"
set vm = "$&vmid"
set ok = 1
foreach sw 0 1
  let swv = $vs*$sw
  alter vsw dc = $&swv
  let x = $vm - 0.04
  alter vin dc = $&x
  tran 20p 3.5n
  meas tran ca$sw find v(cmp) at=3.2n
  let d = ca$sw gt $vs/2
  set dlo = "$&d"
  destroy all
  let x = $vm + 0.04
  alter vin dc = $&x
  tran 20p 3.5n
  meas tran cb$sw find v(cmp) at=3.2n
  let d = cb$sw gt $vs/2
  set dhi = "$&d"
  destroy all
  if $dlo eq $dhi
    echo "zq_cmp_mc: no threshold within 40 mV of VDDQ/2 at swap $sw (cmp = $dlo at both ends)"
    set ok = 0
  else
    set lo = -40
    set hi = 40
    repeat 10
      let mid = ($lo + $hi)/2
      let x = $vm + mid/1000
      alter vin dc = $&x
      tran 20p 3.5n
      meas tran cm find v(cmp) at=3.2n
      let d = cm gt $vs/2
      if d eq $dhi
        set hi = "$&mid"
      else
        set lo = "$&mid"
      end
      destroy all
    end
    let thr = ($lo + $hi)/2
    set thr$sw = "$&thr"
  end
end
if $ok eq 1
  echo "zq_cmp_offset_mv = $thr0"
  echo "zq_cmp_offset_s1_mv = $thr1"
  let refmv = ($thr0 + $thr1)/2
  let pct = 0.4*abs(refmv)/(2*$vm)
  echo "zq_cmp_ref_mv = $&refmv"
  echo "zq_cmp_after_swap_pct = $&pct"
end
.endc
.end
