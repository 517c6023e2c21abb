Gigdq dly_mm: the four phase_dly cells against each other at codes 7 and 31, one mismatch sample
* dly.sp's fixture: the four bench phases through identical clkbufs and loads (phase_dly and
* 30 fF of wire), each output into mux4 (trims 0, enabled, static data) plus 110 fF (the two
* replicas' phase inputs and wire). Delays run from c_K's 50 % rise to c'_K's, the edge that opens
* W_K. Each code is one transient from the operating point; period 1 (2 to 4 ns) is read, after
* period 0's start-up. The codes: 7, the register's reset value, and 31, the most capacitance
* switched in.
* Figures (ps): dly_mm_7_ps, dly_mm_31_ps: the largest less the smallest of the four delays at
* that code; dly_mm_ps: the larger of the two.

.param code = 7
.param tr = 50p
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
Vdd vdd 0 {vdd}
Vss vss 0 0
Vph0 ph0 0 PULSE(0 {vdd} 0     {tr} {tr} {1n-tr} 2n)
Vph2 ph2 0 PULSE(0 {vdd} 0.5n  {tr} {tr} {1n-tr} 2n)
Vph4 ph4 0 PULSE(0 {vdd} 1.0n  {tr} {tr} {1n-tr} 2n)
Vph6 ph6 0 PULSE(0 {vdd} 1.5n  {tr} {tr} {1n-tr} 2n)
Xb0 ph0 c0 vdd vss clkbuf
Xb1 ph2 c1 vdd vss clkbuf
Xb2 ph4 c2 vdd vss clkbuf
Xb3 ph6 c3 vdd vss clkbuf
Cw0 c0 0 30f
Cw1 c1 0 30f
Cw2 c2 0 30f
Cw3 c3 0 30f

Vk4 dly4 0 {vdd*bit(code,4)}
Vk3 dly3 0 {vdd*bit(code,3)}
Vk2 dly2 0 {vdd*bit(code,2)}
Vk1 dly1 0 {vdd*bit(code,1)}
Vk0 dly0 0 {vdd*bit(code,0)}
Xdly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 c0o c1o c2o c3o vdd vss phase_dly
* each output: mux4, and two replicas (2 x 40 fF) plus 30 fF of wire
Co0 c0o 0 110f
Co1 c1o 0 110f
Co2 c2o 0 110f
Co3 c3o 0 110f
Ven en 0 {vdd}
Xmux vss vss vss vss vss vss vss vss c0o c1o c2o c3o
+ vss vss vss vss vss vss vss vss vss vss vss vss
+ vss vss vss vss vss vss vss vss vss vss vss vss en out outp vdd vss mux4
Cmo out 0 13f
Cmp outp 0 13f

.option klu
.save v(vdd) v(c0) v(c1) v(c2) v(c3) v(c0o) v(c1o) v(c2o) v(c3o)
.tran 5p 4.4n
.control
* codes by alter, not alterparam and reset; KLU: the same 15 samples at tt, 2.20 against 2.43 CPU min
let vs = @vdd[dc]
set mx = 0
foreach cj 7 31
  let b4 = vs*(floor($cj/16) - 2*floor($cj/32))
  let b3 = vs*(floor($cj/8) - 2*floor($cj/16))
  let b2 = vs*(floor($cj/4) - 2*floor($cj/8))
  let b1 = vs*(floor($cj/2) - 2*floor($cj/4))
  let b0 = vs*($cj - 2*floor($cj/2))
  alter vk4 dc = $&b4
  alter vk3 dc = $&b3
  alter vk2 dc = $&b2
  alter vk1 dc = $&b1
  alter vk0 dc = $&b0
  tran 5p 4.4n
  rusage time
  meas tran vs avg v(vdd) from=0 to=1n
  let h = vs/2
  let dmax = -1
  let dmin = 1
  let k = 0
  while k < 4
    let ts = 2e-9 + 0.5e-9*k
    meas tran a{$&k} when v(c{$&k})=$&h rise=1 td=$&ts
    let s = a{$&k}
    meas tran b{$&k} when v(c{$&k}o)=$&h rise=1 td=$&s
    let dk = b{$&k} - s
    if dk gt dmax
      let dmax = dk
    end
    if dk lt dmin
      let dmin = dk
    end
    let k = k + 1
  end
  let m = (dmax - dmin)*1e12
  echo "dly_mm_{$cj}_ps = $&m"
  let mn = max(m, $mx)
  set mx = "$&mn"
end
echo "dly_mm_ps = $mx"
.endc
.end
