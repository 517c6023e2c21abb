zq_sweep: pu and pd codes that put one weight-1 sst_slice at 960 ohm (JEDEC RON chord)
* Pad forced to VDDQ/2. Holding 1 (din = 1): R_pu = (VDDQ - V)/I; holding 0 (din = 0):
* R_pd = V/I. Every code 0..31 of each side is set and read; the code whose chord lies
* nearest 960 ohm is printed as zq_pu_code / zq_pd_code (the lane's bench codes at tt until
* the ZQ loop exists). The chord at each code is printed as r_pu_cNN_ohm / r_pd_cNN_ohm.
* Short: 64 operating points.
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
vpad pad  0 {vddq/2}
vdin din  0 {vdd}
vpin pin  0 0
vsel sel  0 0
ven  en   0 {vdd}
vu4 pu4 0 0
vu3 pu3 0 0
vu2 pu2 0 0
vu1 pu1 0 0
vu0 pu0 0 0
vd4 pd4 0 0
vd3 pd3 0 0
vd2 pd2 0 0
vd1 pd1 0 0
vd0 pd0 0 0
xs din pin sel pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice
.control
* the supply as a shell variable: let-vectors do not outlive the next op's plot
op
let vsup = v(vdd)
set vs = "$&vsup"
* pull-up side, holding 1: R_pu = (VDDQ - V)/I
set best = 0
set err = 1e9
set c = 0
alter vdin dc = $vs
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
  let r = (v(vddq) - v(pad))/i(vpad)
  echo "r_pu_c{$c}_ohm = $&r"
  let e = abs(r - 960)
  if e < $err
    set err = "$&e"
    set best = $c
  end
  let cn = $c + 1
  set c = "$&cn"
end
set best_pu = $best
* pull-down side, holding 0: R_pd = V/I
set best = 0
set err = 1e9
set c = 0
alter vdin dc = 0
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
  let r = v(pad)/(-i(vpad))
  echo "r_pd_c{$c}_ohm = $&r"
  let e = abs(r - 960)
  if e < $err
    set err = "$&e"
    set best = $c
  end
  let cn = $c + 1
  set c = "$&cn"
end
set best_pd = $best
echo "zq_pu_code = $best_pu"
echo "zq_pd_code = $best_pd"
.endc
.end
