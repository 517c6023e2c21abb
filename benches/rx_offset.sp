* rx_offset: input-referred offset of sa_slicer (one mismatch sample a run)
* inp ramps from Vref - 40 mV to Vref + 40 mV in 0.8 mV steps, one step a clk period (1 GHz,
* steps between clk rises); the first decision q = 1 gives the offset, +-0.4 mV. Run with
* --samples N for the sigma; without mismatch it reads the systematic offset (about 0).
* The first decision after 1.2 ns is read: q may start either way.
* The clock comes through three inverters of kit devices ending in 12u / 6u, like dqs_rx's
* output stage (20 fF of wire); the staircase reaches inp through 27 ohm into a 250 fF pad node
* (the lane's pad impedance), so the slicer's kickback lands on inp as at the pad; q and qb
* each carry a flop's D input.
.subckt binv a y vp vn wn=1u wp=2u ng=1
xn y a vn vn sg13_lv_nmos w={wn} l=0.13u ng={ng} m=1
xp y a vp vp sg13_lv_pmos w={wp} l=0.13u ng={ng} m=1
.ends binv
.subckt bflop d vdd vss
xn d vdd m vss sg13_lv_nmos w=0.4u l=0.13u ng=1 m=1
xp d vss m vdd sg13_lv_pmos w=0.6u l=0.13u ng=1 m=1
xa mb m vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xb mb m vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1 m=1
cw d vss 2f
.ends bflop
vd   vdd  0 {vdd}
vq   vddq 0 {vddq}
vr   vref 0 {0.7*vddq}
vpk  pk 0 pulse({vdd} 0 0.4n 50p 50p 450p 1n)
xk1  pk  k1 vdd 0 binv wn=1u wp=2u
xk2  k1  k2 vdd 0 binv wn=3u wp=6u
xk3  k2  ck vdd 0 binv wn=6u wp=12u ng=2
cck  ck 0 20f
* step k (k = 0..100) holds from k ns to (k+1) ns: Vref - 40 mV + 0.8 mV k
bin  ramp 0 v = {0.7*vddq - 0.04} + 0.8m*floor(time/1n)
rin  ramp inp 27
cin  inp 0 250f
xs   inp vref ck q qb vdd 0 sa_slicer
xlq  q  vdd 0 bflop
xlqb qb vdd 0 bflop
* max step 10 ps: the same decisions as 1 ps on four mismatch samples at tt, 8.6x cheaper
.tran 1p 101n 0 10p
.control
* the run ends at q's first rise after 1.2 ns, which the offset is read from: the same 30 samples
* at tt as the whole staircase, 1.98 against 3.66 CPU min
stop when v(q) gt 0.9 when time gt 1.2e-9
run
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
meas tran tq1 when v(q)=$&half rise=1 td=1.2n
* the clock rises about 0.5 ns into each step and q follows within 0.4 ns, so the step is
* floor(tq1)
let kq = floor(tq1/1e-9)
let off = -40 + 0.8*kq
echo "slicer_offset_mv = $&off"
.endc
.end
