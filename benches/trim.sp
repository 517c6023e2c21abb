* trim: mux4 phase trim (F7). The trim code of phase c1 is stepped through all 64 codes;
* for each code the delay from the first c1 crossing to the out rise (window W_1 opening with
* q1 = 1 after q0 = 0) is measured. Prints trim_range_ps (code 63 - code 0),
* trim_step_max_ps, trim_step_min_ps and trim_monotonic (1 when every step is > 0).
* Limits (architecture, mux4 row): range >= 36 ps at ff_cold, step <= 1.3 ps at ss_hot,
* monotonic at every corner.
* Drivers and loads as in the lane: the bench's phases (50 ps edges) through clkbuf; each data
* bit through a minimum inverter and a flop's output stage (dffr: 0.6 / 1.2 um); out and outp
* each into a predrv (DCD code 8) loaded by 700 fF, sst_drv's input (24 x 24.7 fF) and wire.
* The split bench carries sst_drv itself behind its predrivers; with 700 fF in its place its
* figures move by less than 0.01 ps at tt, and sst_drv would cost this bench about 30 minutes.
.include $ROOT/spice/ddrv.spice
.include $ROOT/benches/trim_fixture.inc
* codes set by alter, not alterparam and reset (no re-parse); KLU; three nodes saved; each run
* stopped once out is high: the same 64 delays within 0.001 ps at tt, 2.4 against 3.8 CPU min
.option klu
.save v(vdd) v(c1) v(out)
.control
let vs = @vhi[dc]
stop when v(out) gt 0.9 when time gt 0.5e-9
let d = vector(64)
let k = 0
while k < 64
  let b5 = vs*floor(k/32)
  let b4 = vs*(floor(k/16) - 2*floor(k/32))
  let b3 = vs*(floor(k/8) - 2*floor(k/16))
  let b2 = vs*(floor(k/4) - 2*floor(k/8))
  let b1 = vs*(floor(k/2) - 2*floor(k/4))
  let b0 = vs*(k - 2*floor(k/2))
  alter vb5 dc = $&b5
  alter vb4 dc = $&b4
  alter vb3 dc = $&b3
  alter vb2 dc = $&b2
  alter vb1 dc = $&b1
  alter vb0 dc = $&b0
  tran 2p 1.15n
  meas tran vsup avg v(vdd) from=0 to=1n
  let half = vsup/2
  meas tran tc1 when v(c1)=$&half rise=1
  meas tran tout when v(out)=$&half rise=1
  let d[k] = (tout - tc1)*1e12
  let k = k + 1
end
let st = vector(63)
let j = 0
while j < 63
  let st[j] = d[j+1] - d[j]
  let j = j + 1
end
let trim_range = d[63] - d[0]
let smax = vecmax(st)
let smin = vecmin(st)
let mono = 0
if smin > 0
  let mono = 1
end
let d0 = d[0]
echo "trim_delay0_ps = $&d0"
echo "trim_range_ps = $&trim_range"
echo "trim_step_max_ps = $&smax"
echo "trim_step_min_ps = $&smin"
echo "trim_monotonic = $&mono"
echo "trim_delays_ps: $&d"
.endc
.end
