zq_chord: driver impedance at the ZQ codes (JEDEC RON chord at VDDQ/2) and the ZQ loop on transistors
* Codes: .param zq_pu, zq_pd (the orchestrator sets the trained ones; 16 by default), ffe 0.
* Driver (spice/sst_drv.spice, 24 slices, all on din), pad forced by vp (F4):
*   r_pu_ohm = (VDDQ - V)/I holding 1, r_pd_ohm = V/I holding 0, pad at VDDQ/2 (chord)
*   r_pu_slope_ohm, r_pd_slope_ohm: dV/dI over VDDQ/2 +- 50 mV, for reference
*   pu_slope_chord_pct, pd_slope_chord_pct = 100 |slope - chord| / chord
* ZQ loop (spice/zq.spice: cells/zq_rep + cells/zq_cmp, bench RZQ 240 ohm with 1 pF of pin):
*   zq_loop_pu_mv  v(zq) - VDDQ/2 at side 0 with zq_pu (the PU replica's balance error)
*   zq_loop_pd_mv  v(zq) - VDDQ/2 at side 1 with zq_pu, zq_pd
*   zq_loop_pu_ok  1 when the comparator, strobed on transistors, reads above (cmp XOR swap)
*                  at zq_pu + 1 and below at zq_pu - 1, at swap 0 and at swap 1: the trained
*                  code sits at the toggle the loop itself would find; else 0
*   zq_loop_pd_ok  the same at side 1: below at zq_pd + 1, above at zq_pd - 1
*   each decision is printed as zq_dec_sideS_upU_swapW = cmp (U = 0: code - 1, 1: code + 1)
.param zq_pu = 16
.param zq_pd = 16
.param dpu = 0
.param dpd = 0
.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/zq.spice
.include $ROOT/spice/ddrv.spice
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
* ---- driver at the codes, ffe 0
vdin din  0 {vdd}
vpin pin  0 {vdd}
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
vp   pad 0 {vddq/2}
* ---- ZQ loop: its own code lines, zq_pu + dpu and zq_pd + dpd (clamped to 0..31)
.param lpu = {min(max(zq_pu + dpu, 0), 31)}
.param lpd = {min(max(zq_pd + dpd, 0), 31)}
vl4 lu4 0 {vdd*(floor(lpu/16))}
vl3 lu3 0 {vdd*(floor(lpu/8) - 2*floor(lpu/16))}
vl2 lu2 0 {vdd*(floor(lpu/4) - 2*floor(lpu/8))}
vl1 lu1 0 {vdd*(floor(lpu/2) - 2*floor(lpu/4))}
vl0 lu0 0 {vdd*(floor(lpu/1) - 2*floor(lpu/2))}
vm4 ld4 0 {vdd*(floor(lpd/16))}
vm3 ld3 0 {vdd*(floor(lpd/8) - 2*floor(lpd/16))}
vm2 ld2 0 {vdd*(floor(lpd/4) - 2*floor(lpd/8))}
vm1 ld1 0 {vdd*(floor(lpd/2) - 2*floor(lpd/4))}
vm0 ld0 0 {vdd*(floor(lpd/1) - 2*floor(lpd/2))}
* the logic's flops: en, side, swap, strobe (one rise at 30 ns, as the training strobes once a step)
vzen zena 0 {vdd}
xzen zena zen vdd vss ddrv
vsid sida 0 0
xsid sida side vdd vss ddrv
vswp swpa 0 0
xswp swpa swap vdd vss ddrv
vstb stba 0 pulse(0 {vdd} 30n 50p 50p 5n 100n)
xstb stba strobe vdd vss ddrv
xzq lu4 lu3 lu2 lu1 lu0 ld4 ld3 ld2 ld1 ld0 side zen strobe swap cmp rzq vdd vddq vss zq
rzq  rzq 0 240
czq  rzq 0 1p
xld  cmp cmpb vdd vss ddrv
.control
* supplies and loop state as shell variables: let-vectors do not outlive the next analysis
op
let vsup = v(vdd)
let vm = v(vddq)/2
let vlo = vm - 0.05
let vhi = vm + 0.05
set vs = "$&vsup"
set vm = "$&vm"
set vlo = "$&vlo"
set vhi = "$&vhi"
* ---- driver, holding 1 (din = pin = 1)
let r = (v(vddq) - v(pad))/i(vp)
set rch = "$&r"
echo "r_pu_ohm = $&r"
alter vp dc = $vlo
op
let x = i(vp)
set ilo = "$&x"
alter vp dc = $vhi
op
let rs = abs(0.1/(i(vp) - $ilo))
echo "r_pu_slope_ohm = $&rs"
let pct = 100*abs(rs - $rch)/$rch
echo "pu_slope_chord_pct = $&pct"
* ---- driver, holding 0
alter vdin dc = 0
alter vpin dc = 0
alter vp dc = $vm
op
let r = v(pad)/(-i(vp))
set rch = "$&r"
echo "r_pd_ohm = $&r"
alter vp dc = $vlo
op
let x = i(vp)
set ilo = "$&x"
alter vp dc = $vhi
op
let rs = abs(0.1/(i(vp) - $ilo))
echo "r_pd_slope_ohm = $&rs"
let pct = 100*abs(rs - $rch)/$rch
echo "pd_slope_chord_pct = $&pct"
* ---- ZQ loop balance at the codes (strobe low, decisions held)
alter vp dc = $vm
alter vsid dc = 0
op
let e = 1000*(v(xzq.zq) - v(vddq)/2)
echo "zq_loop_pu_mv = $&e"
alter vsid dc = $vs
op
let e = 1000*(v(xzq.zq) - v(vddq)/2)
echo "zq_loop_pd_mv = $&e"
* ---- ZQ loop decisions one code either side: one strobe after the operating point, cmp read 8 ns later
* up = 0: code - 1, up = 1: code + 1; want = 1 where the replica should read above
set okpu = 1
set okpd = 1
foreach sd 0 1
  foreach up 0 1
    foreach sw 0 1
      let dd = 2*$up - 1
      if $sd eq 0
        alterparam dpu = $&dd
        alterparam dpd = 0
      else
        alterparam dpu = 0
        alterparam dpd = $&dd
      end
      reset
      let ssv = $vs*$sd
      let swv = $vs*$sw
      alter vsid dc = $&ssv
      alter vswp dc = $&swv
      tran 0.1n 40n
      meas tran crd$sd$up$sw find v(cmp) at=38n
      let c = crd$sd$up$sw gt $vs/2
      echo "zq_dec_side{$sd}_up{$up}_swap{$sw} = $&c"
      let above = c
      if $sw eq 1
        let above = 1 - c
      end
      let want = $up
      if $sd eq 1
        let want = 1 - $up
      end
      if above ne want
        if $sd eq 0
          set okpu = 0
        else
          set okpd = 0
        end
      end
      destroy all
    end
  end
end
echo "zq_loop_pu_ok = $okpu"
echo "zq_loop_pd_ok = $okpd"
alterparam dpu = 0
alterparam dpd = 0
.endc
.end
