zq_slice: one weight-1 sst_slice, JEDEC RON chord at VDDQ/2 for every pu and pd code
* Pad forced to VDDQ/2 by vpad. Holding 1 (din = 1): pu_chord_N = (VDDQ - V)/I at pu code N;
* holding 0 (din = 0): pd_chord_N = V/I at pd code N (ohm, N = 0..31; a higher code is a lower
* R). The model's ZQ replica (4 slices against RZQ 240 ohm) is built from these chords.
* The other side's code stays at 16 (its fingers are off with the data held). 64 operating points.
.param cu = 16
.param cd = 16
vdd  vdd  0 {vdd}
vq   vddq 0 {vddq}
vss  vss  0 0
vpad pad  0 {vddq/2}
vdin din  0 {vdd}
vpin pin  0 0
vsel sel  0 0
ven  en   0 {vdd}
vu4 pu4 0 {vdd*(floor(cu/16))}
vu3 pu3 0 {vdd*(floor(cu/8) - 2*floor(cu/16))}
vu2 pu2 0 {vdd*(floor(cu/4) - 2*floor(cu/8))}
vu1 pu1 0 {vdd*(floor(cu/2) - 2*floor(cu/4))}
vu0 pu0 0 {vdd*(floor(cu/1) - 2*floor(cu/2))}
vd4 pd4 0 {vdd*(floor(cd/16))}
vd3 pd3 0 {vdd*(floor(cd/8) - 2*floor(cd/16))}
vd2 pd2 0 {vdd*(floor(cd/4) - 2*floor(cd/8))}
vd1 pd1 0 {vdd*(floor(cd/2) - 2*floor(cd/4))}
vd0 pd0 0 {vdd*(floor(cd/1) - 2*floor(cd/2))}
xs din pin sel pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice
.control
* loop state in set variables: let-vectors do not outlive the next analysis
* pull-up side, holding 1
set n = 0
repeat 32
  alterparam cu = $n
  reset
  op
  let r = (v(vddq) - v(pad))/i(vpad)
  echo "pu_chord_$n = $&r"
  let m = $n + 1
  set n = "$&m"
end
alterparam cu = 16
* pull-down side, holding 0
alter vdin dc = 0
set n = 0
repeat 32
  alterparam cd = $n
  reset
  alter vdin dc = 0
  op
  let r = v(pad)/(-i(vpad))
  echo "pd_chord_$n = $&r"
  let m = $n + 1
  set n = "$&m"
end
.endc
.end
