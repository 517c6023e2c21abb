slice: one weight-1 sst_slice at the tt ZQ codes: chord, slope, code range and step (F4)
* Codes: pu = pd = 16, mid-scale (the chord at every code: benches/zq_slice.sp). Operating
* points only.
* Definitions (pad forced by vpad):
*   chord (JEDEC RON), pad at VDDQ/2: R_pu = (VDDQ - V)/I holding 1, R_pd = V/I holding 0
*   slope: dV/dI between VDDQ/2 - 50 mV and VDDQ/2 + 50 mV at the same code
*   *_slope_chord_pct = 100 |slope - chord| / chord            (F4 asks <= 3 %)
*   code range, conductance G = 1/chord at VDDQ/2, against the code-16 value:
*     *_range_lo_pct = 100 (1 - G(0)/G(16))    reach below nominal (>= 25 asked)
*     *_range_hi_pct = 100 (G(31)/G(16) - 1)   reach above nominal (>= 25 asked)
*   *_step_max_pct = max over c of 100 (G(c+1) - G(c)) / G(c)   (<= 2.5 asked)
*   *_step_min_pct = min of the same (> 0: monotonic)
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
vpad pad  0 {vddq/2}
vdin din  0 {vdd}
vpin pin  0 0
vsel sel  0 0
ven  en   0 {vdd}
vu4 pu4 0 {vdd}
vu3 pu3 0 0
vu2 pu2 0 0
vu1 pu1 0 0
vu0 pu0 0 0
vd4 pd4 0 {vdd}
vd3 pd3 0 0
vd2 pd2 0 0
vd1 pd1 0 0
vd0 pd0 0 0
xs din pin sel pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice
.control
* supplies as shell variables: let-vectors do not outlive the next op's plot
op
let vsup = v(vdd)
let vm = v(vddq)/2
let vlo = vm - 0.05
let vhi = vm + 0.05
set vs = "$&vsup"
set vm = "$&vm"
set vlo = "$&vlo"
set vhi = "$&vhi"
* ---- pull-up, holding 1
alter vdin dc = $vs
alter vpad dc = $vm
op
let r = (v(vddq) - v(pad))/i(vpad)
echo "r_pu_chord_ohm = $&r"
set rch = "$&r"
alter vpad dc = $vlo
op
let ilo = i(vpad)
set ilo = "$&ilo"
alter vpad dc = $vhi
op
let ihi = i(vpad)
let rs = abs(0.1/(ihi - $ilo))
echo "r_pu_slope_ohm = $&rs"
let pct = 100*abs(rs - $rch)/$rch
echo "pu_slope_chord_pct = $&pct"
* code sweep at VDDQ/2
alter vpad dc = $vm
set gprev = 0
set smax = -1e9
set smin = 1e9
set c = 0
repeat 32
  let rem = $c
  let b4 = 0
  let b3 = 0
  let b2 = 0
  let b1 = 0
  if rem > 15
    let b4 = $vs
    let rem = rem - 16
  end
  if rem > 7
    let b3 = $vs
    let rem = rem - 8
  end
  if rem > 3
    let b2 = $vs
    let rem = rem - 4
  end
  if rem > 1
    let b1 = $vs
    let rem = rem - 2
  end
  let b0 = $vs*rem
  alter vu4 dc = $&b4
  alter vu3 dc = $&b3
  alter vu2 dc = $&b2
  alter vu1 dc = $&b1
  alter vu0 dc = $&b0
  op
  let g = 1/((v(vddq) - v(pad))/i(vpad))
  if $c = 0
    set g0 = "$&g"
  end
  if $c = 16
    set g16 = "$&g"
  end
  if $c = 31
    set g31 = "$&g"
  end
  if $c > 0
    let st = 100*(g - $gprev)/$gprev
    if st > $smax
      set smax = "$&st"
    end
    if st < $smin
      set smin = "$&st"
    end
  end
  set gprev = "$&g"
  let cn = $c + 1
  set c = "$&cn"
end
let lo = 100*(1 - $g0/$g16)
let hi = 100*($g31/$g16 - 1)
echo "pu_range_lo_pct = $&lo"
echo "pu_range_hi_pct = $&hi"
echo "pu_step_max_pct = $smax"
echo "pu_step_min_pct = $smin"
* back to the bench code 16
alter vu4 dc = $vs
alter vu3 dc = 0
alter vu2 dc = 0
alter vu1 dc = 0
alter vu0 dc = 0
* ---- pull-down, holding 0
alter vdin dc = 0
alter vpad dc = $vm
op
let r = v(pad)/(-i(vpad))
echo "r_pd_chord_ohm = $&r"
set rch = "$&r"
alter vpad dc = $vlo
op
let ilo = i(vpad)
set ilo = "$&ilo"
alter vpad dc = $vhi
op
let ihi = i(vpad)
let rs = abs(0.1/(ihi - $ilo))
echo "r_pd_slope_ohm = $&rs"
let pct = 100*abs(rs - $rch)/$rch
echo "pd_slope_chord_pct = $&pct"
* code sweep at VDDQ/2
alter vpad dc = $vm
set gprev = 0
set smax = -1e9
set smin = 1e9
set c = 0
repeat 32
  let rem = $c
  let b4 = 0
  let b3 = 0
  let b2 = 0
  let b1 = 0
  if rem > 15
    let b4 = $vs
    let rem = rem - 16
  end
  if rem > 7
    let b3 = $vs
    let rem = rem - 8
  end
  if rem > 3
    let b2 = $vs
    let rem = rem - 4
  end
  if rem > 1
    let b1 = $vs
    let rem = rem - 2
  end
  let b0 = $vs*rem
  alter vd4 dc = $&b4
  alter vd3 dc = $&b3
  alter vd2 dc = $&b2
  alter vd1 dc = $&b1
  alter vd0 dc = $&b0
  op
  let g = 1/(v(pad)/(-i(vpad)))
  if $c = 0
    set g0 = "$&g"
  end
  if $c = 16
    set g16 = "$&g"
  end
  if $c = 31
    set g31 = "$&g"
  end
  if $c > 0
    let st = 100*(g - $gprev)/$gprev
    if st > $smax
      set smax = "$&st"
    end
    if st < $smin
      set smin = "$&st"
    end
  end
  set gprev = "$&g"
  let cn = $c + 1
  set c = "$&cn"
end
let lo = 100*(1 - $g0/$g16)
let hi = 100*($g31/$g16 - 1)
echo "pd_range_lo_pct = $&lo"
echo "pd_range_hi_pct = $&hi"
echo "pd_step_max_pct = $smax"
echo "pd_step_min_pct = $smin"
* back to the bench code 16
alter vd4 dc = $vs
alter vd3 dc = 0
alter vd2 dc = 0
alter vd1 dc = 0
alter vd0 dc = 0
.endc
.end
