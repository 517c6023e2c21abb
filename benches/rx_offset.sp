* rx_offset: input-referred offset of sa_slicer (one mismatch sample a run)
* inp ramps from Vref - 40 mV to Vref + 40 mV in 0.8 mV steps, one step a clk period (1 GHz,
* steps between clk rises); the first decision q = 1 gives the offset, +-0.4 mV. Run with
* --samples N for the sigma; without mismatch it reads the systematic offset (about 0).
* The first decision after 1.2 ns is read: q may start either way.
vd   vdd  0 {vdd}
vq   vddq 0 {vddq}
vr   vref 0 {0.7*vddq}
vck  ck 0 pulse(0 {vdd} 0.5n 40p 40p 460p 1n)
* step k (k = 0..100) holds from k ns to (k+1) ns: Vref - 40 mV + 0.8 mV k
bin  inp 0 v = {0.7*vddq - 0.04} + 0.8m*floor(time/1n)
xs   inp vref ck q qb vdd 0 sa_slicer
cck  ck 0 20f
.tran 1p 101n
.control
run
meas tran vsup avg v(vdd) from=1n to=2n
let half = vsup/2
meas tran tq1 when v(q)=$&half rise=1 td=1.2n
* q rises within 0.3 ns of the clk rise at (k + 0.5) ns, so the step is floor(tq1)
let kq = floor(tq1/1e-9)
let off = -40 + 0.8*kq
echo "slicer_offset_mv = $&off"
.endc
.end
