# Design failures

One note a failure met while building Gigdq: what failed, its cause, its fix. Newest at the end
of each block's section.

## Channel (channel/)
- **Too slow.** The first ladder (15 ps sections, loss branches in every section, 3972 elements)
  took 120 s for a 100 ns transient. Cause: ngspice's cost grows with the equation count, and the
  loss branches were most of it. Fix: one loss group every 4 sections (1848 elements).
- **Skin fit weighted wrongly.** Weighting the skin-loss fit by the whole series impedance left R
  about 12 % off at 3 GHz and S21 0.6 to 0.7 dB off. Cause: the external inductance dominated the
  weight. Fix: weight against Rdc plus skin only (imaginary part at 0.1).
- **Fixed corner frequencies.** Evenly spaced R-L and R-C corners left S21 0.57 dB off at
  0.5 GHz. Fix: optimised corner positions, 5 skin and 3 dielectric branches, fitted over
  10 MHz to 6 GHz and 100 MHz to 10 GHz.
- **Sections too long.** 25 ps sections cost 0.31 dB at 3 GHz, 18 to 20 ps sections missed the
  2 % pulse check. Fix: sections of at most 13 ps.
- **Reference pulse wrapped.** A 20.48 ns FFT window let the reference pulse's tail wrap round
  ahead of the pulse (0.19 % of peak). Fix: a 40.96 ns window.
- **scikit-rf call.** scikit-rf 2.3 has no top-level `rf.cascade`. Fix: `rf.network.cascade`.

## SST driver (sst_slice, sst_drv)
- **A weight-24 driver read 517 ohm instead of 40 ohm.** Cause: ngspice does not multiply a
  subcircuit by the `m` of its X line; it puts that value in place of the `m` of every kit device
  inside (the kit's devices are subcircuits themselves), and it also spoils the inner `m` of
  other instances of the same cell. Fix: every device inside sst_slice keeps m=1; a multiple is
  written as w = k x unit with ng = k, and parallel resistors as separate instances. 24 units
  then read 40.1 ohm (benches/ffe.sp at tt).
- **Control-language loops.** Vectors made with `let` vanish at the next `op` (each analysis
  makes a new plot), and `floor()` does not exist there. Fix: loop state in `set` variables,
  code bits worked out with `if`.
- **rppd body on a floating net.** The resistor's body was left on `sub!` inside the subcircuit.
  Fix: body = vss.
- **Main and post paths skewed by 81 ps.** The first slice took din through one more inversion
  than pin (x = sel ? NOT pin : din) and drove all finger gates from the slow mux node; din to
  pad took 215 ps at tt, pin 134 ps. Cause: the parity of the two paths differed. Fix: the post
  data arrive already inverted (mux4 serialises NOT p_k), so the slice selects x = sel ? pin :
  din through two identical transmission gates straight into the finger gating; skew 0.26 ps at
  tt, 0.60 at ss_hot (benches/drv_tran.sp).
- **Tri-state mux plus buffer was slow.** din to pad took 258 ps at tt. Cause: a stacked
  tri-state stage, a buffer and the gating, with a fanout-of-4 of about 65 ps in this kit. Fix:
  the transmission-gate select straight into the gating (164 ps at tt; still over the 100 ps
  aimed at, see signoff/pending).
- **Transmission-gate paths skewed by 27 ps.** One path's gates were driven from an ideal sel,
  the other's from a minimum inverter that the data swing pushed through the gate overlap. Fix:
  sel buffered twice with equal inverters and decoupling on both phases.
- **Pad rise held back.** The pull-down switch turned off about 60 ps after the pull-up turned
  on (a 0.5 um NOR2 device driving a 6.3 um gate), so the two fought. Fix: size each turn-off
  device against its switch, within the input-load budget.
- **Loads on din and pin depended on the FFE code.** With bare transmission gates din saw about
  390 fF and pin about 190 fF at ffe 7, so the two predrivers would skew. Fix: a dummy gate and a
  MOS capacitor on the unselected input, so both see the same load at every code.
- **The slices held most of the lane's simulation cost (F11).** 132 MOS and 86 rppd a slice
  instance, eight instances in the lane: 1,056 MOS, 688 rppd and 7,568 of the 14,420 equations;
  with behavioural slices a 14 ns tt run spent 14.1 instead of 25.3 ms an iteration loading
  devices. Cause: each finger had its own NAND2/NOR2 gate with an en-AND-code decoder a bit (60
  static MOS a slice), and each binary unit was 1 to 16 rppd cells in series (5 equations a
  cell). Fix: the codes are static switches at the rails inside each finger (sst_finger), one
  NAND2/NOR2 pair drives every data switch, and each leg is one rppd (series cells as one longer
  resistor, the base's parallel cells as one wider one): 64 MOS and 12 rppd a slice, with chord,
  slope, code range and step in their rows and drv_tran's delays within 2 ps of before.
- **Series code switches doubled the pad edge.** First cut, data switch at the rail and code
  switch next to the rppd: 202 / 171 ps rise / fall, 136 ps edge, DCD 31 ps at tt. Cause: every
  data edge charged the code switch's node and junctions. Fix: code switch at the rail (its node
  held there), data switch next to the rppd: 171 / 163 ps, 73 ps edge.
- **Wide switch fingers read 3.4 % high.** The NMOS legs read 988 ohm at code 16 instead of 956.
  Cause: the kit's narrow fingers conduct more per um of gate (R x W 459 ohm um for a 0.15 um
  NMOS finger, 766 for 0.3 um; PMOS 1150 and 1780). Fix: every switch in 0.15 um fingers.
- **Gate sizes set the DCD.** Single-finger NAND2/NOR2 gates swung din-to-pad rise minus fall
  from +9 to -10 ps between two sizings. Fix: four fingers each (more drive for the same input
  load), n 1.6 / p 1.16 um and n 1.8 / p 3.4 um: DCD 0.2 / 0.9 / 1.9 ps at tt / ss_hot / ff_cold.
- **A sub-cell without m dropped the slice's weight.** With the finger as a subcircuit called
  without m, m = 4 on the slice left its resistance unchanged. Cause: ngspice hands the X line's
  m only to instances that carry an m. Fix: every sst_finger instance carries m = 1.

## Quarter-rate mux and predriver (mux4, dqs_mux, trimph, predrv)
- **Split latched.** Cross-coupled aligners on the split's middle nodes acted as a latch: 30 ps a
  stage and 8 to 27 ps of skew. Fix: only weak aligners on the outputs.
- **Split skew depended on the data.** The phase device's load in the window stack changed with
  the data bit (about 4 ps). Fix, first pass: data at the top of the stack.
- **Trim range against step.** With an NMOS gate capacitor the delay a code varied about 2.2
  times between ss_hot and ff_cold, too much for both limits. Fix: a PMOS gate capacitor to vdd,
  which gives less capacitance at ss (ratio about 1.9).
- **DCD trim steps of 10 to 20 ps.** The legs were too strong; long-L legs put 110 fF on the
  trimmed node. Fix, first pass: a minimum device on the node and the long switch at the rail.
- **Trim bench too slow and growing.** A 3.2 ns run a code took 20 s and its memory grew. Fix: the
  first edge only (1.15 ns a code).
- **Control-language traps.** `if k = 8` inside a loop never took effect; `let mono = smin > 0`
  printed smin. Fix: the benches restructured (`eq`, `gt` written out; vectors echoed before a
  later run replaces the plot).
- **Behavioural views with no operating point.** Floating ramp nodes. Fix: a smooth clamp and a
  1 Gohm leak.
- **mux4 out fell 65 to 90 ps later than it rose.** The fall came from a window closing, through
  the NAND3's 1 um pull-up and a four-high NAND4 stack, and the path had about 9 stages (408 ps
  at tt). Fix: tri-state windows driving out directly, so both edges are window openings driven
  by the matched ct/cb pair, and three stages taken out of the trimmed buffer: 247 ps at tt, rise
  and fall within 2.1 ps (12.5 and 16.4 ps at ss_hot and ff_cold, still open).
- **A tri-state version with an output inverter still took 379 ps.** A slow node ahead of the
  output inverter. Fix: out driven directly, data inverted at the static inputs.
- **Split skew swung from -14 to +24 ps** as the pass gate of the ct path went from 1.0/2.0 to
  0.6/1.2 um. Fix: 1.1/2.2 um, centred at tt.
- **True/complement skew 7 to 9 ps whatever the drivers** (open, signoff/pending). Cause: the phase
  device nearest out has its drain on out, so its gate load depends on out's level and on the
  Miller charge when out switches. Stronger aligners (4x) and output stages (2.7x) only reached
  7 ps. A stack with the opening phase device at the rail and the data device at out gives
  data-independent loads (2.2 to 3.1 ps in a scratch run) but costs 45 ps of delay and upsets
  the rise/fall balance; not adopted yet.
- **predrv slow, slow edges, 10.5 ps skew at the mid DCD code.** Stage ratios far from fan-out 3,
  a 3:1 P/N output, a weak NAND pull-up and trim legs on a signal node. Fix: four stages at
  fan-out 3 to a 64/128 um output, the DCD trim in stage 2's rail paths (static gates, no signal
  load), the din pair's N:P set for zero skew at code 8: 200 ps and 38 ps edges at tt, skew
  0.37 ps at code 8.
- **DCD span fell from 23 to 17 ps with the finger count of one device.** The base pull-up as one
  28.8 um finger and as four behave differently. Fix: retuned with the four-finger device; a
  layout sensitivity to keep.
- **Uneven DCD steps (1.1 to 2.1 ps).** The rail-path trim goes as 1/G and the two sides were
  unbalanced. Fix: base devices of about 20 switch units on both sides, so the curvatures cancel.
- **Trim range 31.8 ps at ff_cold after the driver change.** The capacitor unit had been sized at
  ss_hot only. Fix: 0.70 um units (39.6 ps at ff_cold, 1.17 ps step at ss_hot).
- **Trim bank drawn as 63 finger instances tripled the trim bench.** Four codes took 59 s
  against 19 s at tt. Cause: 504 more kit devices in mux4. Fix: a one-finger sub-cell
  (trimph_leg) instanced with m = 2^i; ngspice puts that m on the kit devices inside, so the
  simulated circuit is the old one (trim curve the same to 1 fs).
- **The finger sub-cell did not match the old netlist.** netgen expands an instance's m into
  2^i copies, each with its own switch node, so a test bank read 68 devices and 39 nets against
  4 and 7. Fix: the switch node k brought out as a pin, shared by the fingers of one bit as the
  m = 2^i device shared it; netgen then matches uniquely.
- **post_skew_ps 0.8 ps came from the bench's ideal post-data sources.** outp's data gates sat
  on ideal sources while out's (mux4's minimum static inverters) bounce by about 35 mV as the
  windows switch. With kit-device drivers on q and p it reads 0.23 / 0.30 / 0.14 ps at tt /
  ss_hot / ff_cold (0.73 ps at tt with ideal p sources in the same deck).
- **Bench load heavier than the predriver.** The trim and split benches loaded out and outp with
  15 fF each; predrv's input (13.5 fF of charge over a full edge, less below mid-swing) left the
  mux 2.7 to 3 ps faster. Fix: the benches drive predrv itself.
- **The trim delay depends on the start state by 8 ps.** Starting inside W_0 from the operating
  point read 250.3 ps at code 0 against 242.1 ps one window earlier: the stack nodes of closed
  windows and the switch nodes of off trim legs float and keep what their history gives them
  (up to 1.48 V and down to -0.26 V). Steps moved by less than 0.005 ps; the bench keeps the old
  start, one window ahead of the measured edge.
- **predrv's DCD span 15.9 ps at ff_cold (limit 16) and 12.3 ps of skew at code 8 at tt** once
  din came from a kit-device driver with mux4 out's edge (131 / 186 / 247 ps 20-80 % at ff_cold
  / tt / ss_hot; mux4 out itself reads 177 ps rise, 154 ps fall at tt) and sst_drv was the load.
  Cause: the first bench's 40 ps ideal edge into 700 fF hid the NAND stage's rise/fall
  asymmetry under a slow input. Through the whole chain (benches/edges.sp) rise minus fall is
  +2.1 ps at code 0 at ss_hot, zero near code 1 at tt and near code 14 at ff_cold: the trim
  cannot centre ss_hot. Fix: open (the din pair's N:P set against a mux4-like edge).
- **The DCD span: 15.9 ps at ff_cold against 16, and 27.3 ps at ss_hot too short for mux4's
  12.5 ps** (logic bench, dcd_moves at sign -1: the code 14.9 it needs lies past code 14, and dcd
  at 15 fails by rule, F9). Cause: the switch banks held 22 and 20 units against their bases.
  Switch units 1.0 / 0.33 um (0.9 / 0.3): 16.71 ps at ff_cold, 28.80 at ss_hot (build/pd/a1*).
  Fix: 1.1 / 0.36 um in predrv and predrv_rep alike: span 22.48 / 30.24 / 17.50 ps at tt /
  ss_hot / ff_cold, skew at code 8 within 0.04 ps of before, delay within 1 ps
  (`signoff sim signoff/gigdq.toml predrv`, build/pd/a2_CORNER, 2026-12-21); the logic bench
  with these spans: 0 of 38 cases fail (build/lg/a2). The replicas' tracking did not move: the qec
  bench's rep_pre_track_ps (predrv_rep's output against the main predrv's, mux4 included) read
  4.643 / 5.729 / 3.566 ps at tt / ss_hot / ff_cold on bdbf6f9 (release run, stopped unfinished,
  its qec redges decks complete) and 4.644 / 5.740 / 3.567 in the clean-clone CI run of 695a44d.
- **Edge table from a stream with repeated bits.** Switching q between 0101 and 1010 inside one
  run put dmain's rising edge 8 ps late three windows after a repeated bit (mux4 out already 8 ps
  late; data glitches on closed windows move it by less than 0.1 ps), so the table depended on
  the bit history. Fix: static 0101 and 1010, one transient each, the dcd code stepping between
  reads with two windows left unread after each step.
- **Edges deck cost.** One run a code (operating point, a warm-up period, two periods read)
  took 70 s a code, 19 min at tt. Fix: one transient a pattern with all 16 codes, KLU: 2 x 52 ns,
  about 7 CPU min a corner, still over the 3 min aimed at (sst_drv is two thirds of the cost).
- **Rail-first stack, first try (issue 8).** Opening phase device at the rail, closing in the
  middle, data at out, old sizes: split skew 3.0 ps at tt, but out/outp skew 4.1 ps, rise/fall
  difference +25.5 ps and 295 ps c3 to out (split bench, plain runs in build/mux, 2026-12-21).
  Cause: the data gates now sit on out and take its Miller kick, held by minimum inverters (q)
  or the flop's output stage (p); the NMOS stack was weak. Fix: q and p buffered by 3 / 1.5 um
  stages (out/outp skew 0.02 ps), NMOS widened.
- **Closing device at the rail, opening in the middle.** 5.9 ps skew and 55 ps rise/fall
  difference at tt: the opening device's drain follows out through the data device. Not adopted.
- **Output inverter behind the stacks** (each out edge through one N and one P stage): 53 ps
  rise/fall difference at tt, 85 ps at ss_hot; the three-high PMOS stack onto the inner node,
  whose stack nodes start at that node's level, dominates. Not adopted.
- **Rise/fall difference drifts with corner in proportion to the stack's delay.** 8/8/8 um P
  and 4/4/4 um N stacks: 0.5 / 15.3 / 9.5 ps at tt / ss_hot / ff_cold (the NMOS stack slows more
  at ss_hot, the PMOS speeds up more at ff_cold; a linear load in place of predrv changed
  nothing). Fix: wider stacks (P 16 / 10 / 14, N 8.85 / 5.5 / 7.8 um, rail to out), about 8 ps of
  drift, centred by the N widths: -3.6 / -1.2 / +4.2 ps (signoff sim split, 2026-12-21).
- **Split skew moved 8 ps with a 4 % change of the true output stage** (3.6 to 6.7 ps at ss_hot
  with 0.2-strength aligners). Cause: on each phase edge ct's and cb's last stages are of
  opposite types (MP9 against MN8, MN9 against MP8), so their balance follows the corner; the
  fall edges also carry a data-dependent kick of about 3 ps from the previous window's closing
  devices, which turn on as out switches for another window. Fix: aligners at 0.6 of the
  drivers (7.2 / 3.6 um) and narrower closing devices: 1.38 / 1.46 / 1.49 ps.
- **Trim bits as one device pair each: 1.48 ps steps at ss_hot** (range 80.4 ps) with the old
  0.7 um capacitor unit. The new split and stacks left x's driver as it was, but per unit of
  width the folded bits weigh differently: fitted over all 64 codes, bit 0 (0.3 / 0.7 um) 4 %
  light and bit 2 (one 2.8 um finger) 3 % heavy against the rest, and the first MSB-only try at
  tt read a 0.002 ps step at 31 to 32. Fix: each capacitor's width from its measured weight and
  the unit cut by 12 %: range 40.2 ps at ff_cold, largest step 1.27 ps at ss_hot, monotonic.
- **Stale trimph in the trim runs.** After a change to trimph.sch alone, `make netlist` rebuilt
  trimph.spice but not mux4.spice and dqs_mux.spice, which carry their own copy of trimph, and a
  run that takes each subcircuit's first copy read the old bank (same figures to 0.1 fs). Cause:
  a netlist depends on its own schematic and the symbols, not on its children's schematics.
  Workaround: remove mux4.spice and dqs_mux.spice before `make netlist` (Makefile not changed
  here).
- **mux4's clock-to-out delay grew, 244.5 to 267.7 ps at tt.** The wider stacks (rise/fall
  drift) and 0.6-strength aligners (split skew) load and slow the split's outputs: c to ct 127
  to 147 ps; the stack itself stays near 120 ps. Larger split drivers (1.35x) gave the same
  268 ps and 3.9 ps of skew. Open: the latency budget's 80 ps line is not reachable with a
  trimmed buffer and a three-high stack.
- **drv_tran through predrv: the slices' own DCD 1.11 / -2.76 / +2.22 ps** at tt / ss_hot /
  ff_cold against 2 (0.2 / 0.9 / 1.9 ps with ideal 40 ps sources). The de-emphasis reads were
  timed from the ideal source's edge; with the predrivers' 200 to 400 ps in front they fell in
  the wrong bits and past the run's end at ss_hot. Fix: bits timed from din's crossing plus the
  driver's delay, 3.4 ns run. The DCD itself is the slice's (open).
- **The rail-first stack's delay depends on the neighbouring bits** (found after the hand-over,
  05:30). On 1010 the rise takes 282.5 ps and the fall 250.7 ps at tt (-31.8 ps), against 267.7
  and 264.1 ps on the split bench's 1011 (the old stack: +9.1 ps on 1010). Cause: during W_k the
  next window's closing device is on and its opening device (at the rail) off, so when its data
  differs its two stack nodes hang on out through its data device and are charged with every
  edge; the split bench's pattern never showed it. The DQS serialiser (1010 by construction)
  reads 467 ps high in 1000 ps at tt. Fix, bench: split.sp runs 1010 too and mux_dcd_abs_ps is
  the worse pattern. On the extracted layout (gigdq.toml's layout key, CI's view) the split
  reads: skew 4.10 / 6.02 / 3.36 ps, rise/fall difference 1.8 / 5.6 / 7.4 ps (1011) and -24.2 /
  -37.9 / -10.2 ps (1010), c to out 256 / 364 / 184 ps at tt / ss_hot / ff_cold (signoff sim
  split, 2026-12-21): both rows open. Fix, design (scratch netlist build/mux/w2/mux4.spice, not
  drawn, the hand-over was already made): decode each window once, wpb_k = NAND(ct_k, cb_k+1)
  and wn_k = NOR(cb_k, ct_k+1), shared by out and outp, into two-high stacks with the data
  device at the rail and the window device at out, so no closed window touches out and ct/cb
  load only gate inputs; the split and data buffers back at the first sizes. Plain runs with
  the old wire estimates: skew 1.55 / 0.76 / 1.27 ps, rise/fall difference at most 2.0 / 2.1 /
  0.9 ps over both patterns, c to out 224.7 / 314.8 / 166.1 ps; its trim caps are still to be
  refitted (0.9x: range 77.5 ps at ss_hot, 43.1 at ff_cold, bit 4 heavy).
- **Window-decoded mux4 drawn (issue 8).** The rail-first stack's pattern-dependent delay is
  fixed by drawing the scratch design: per window one NAND2 (wpb_k, ct_k and cb_k+1) and one
  NOR2 (wn_k, cb_k and ct_k+1) shared by out and outp, two-high stacks (data at the rail, window
  device at out), data buffers 0.3 / 0.6 um, p_k direct, trimph's split at its first sizes and
  the refitted trim caps. Schematic runs with wire estimates put back for the run only (20 fF on
  out and outp, 18 fF on ct and cb, from the last extraction's 16.5 to 19.7 fF): skew 1.47 /
  0.80 / 1.36 ps, rise/fall difference (worse pattern) 2.9 / 1.9 / 0.8 ps, c to out 232.0 /
  325.3 / 171.1 ps at tt / ss_hot / ff_cold; trim range 42.5 ps and largest step 0.74 ps at
  ff_cold (signoff sim split/trim --schematic, build/mux2/, 2026-12-21). The extracted layout's
  figures are CI's. Left: c to out stays far above the latency budget's 80 ps.
- **dqs_mux follows:** each leg holds the window decoder and two stacks (one onto dqs_ser, one
  onto a shared dummy standing for mux4's outp), so ct/cb and wpb/wn carry mux4's loads; the
  old post-window dummy legs are gone. DQS high 498.6 / 500.6 / 500.3 ps of 1000 at tt / ss_hot / ff_cold (own deck
  build/mux2/dqs/run_C.sp, on the schematic with the estimates: bench phases through clkbuf, predrv and sst_drv with the pad load).
- **Split skew on the redrawn layout: 2.93 / 5.77 / 1.72 ps** at tt / ss_hot / ff_cold against 2
  (signoff sim split, layout of 0900a4e, build/mux2/lay_split_C, 2026-12-21); rise/fall
  difference 3.76 / 4.02 / 2.41 ps (1010 the worse), c to out 245.9 / 351.9 / 178.2 ps. On the
  schematic without the estimates (the final commit) the skew reads 1.50 ps at tt. Every phase
  but 0 has cb late on both edges, most at phase 2 and 3's ct fall / cb rise (5.7 ps at
  ss_hot); the extraction has cb2 and cb3 1.3 to 1.5 fF above ct2 and ct3 (19.3 to 25.0 fF on
  each) and 6 to 8 fF between each pair. Open: equal ct and cb wiring in the layout, or a split
  sized for the drawn loads.
- **Trim on the redrawn layout misses** (signoff sim signoff/mux4.toml trim, build/mux2/lay_trim_C,
  2026-12-21): range 32.5 ps at ff_cold (36), 59.5 at ss_hot; largest step 1.34 / 2.39 ps and
  a negative step (-1.45 / -2.74 ps) at ff_cold / ss_hot, so not monotonic. On the schematic
  the same caps gave 42.5 ps and 0.74 ps at ff_cold, 1.27 ps at ss_hot, monotonic: the drawn
  bank's wiring on x shifts the bit weights. Open: the caps refitted on the extraction, or the
  bank's x wiring equalised per bit.

- **The trim bench cost 3.8 CPU minutes a corner on the extracted mux4** (tt, the deck as it
  was, build/m/t.trim.orig.tt; mux4's configuration 11.1 CPU min, build/m/mux4_cfg.out,
  2026-12-22). Each of the 64 codes went through `alterparam` and `reset`, which re-parse the
  deck, every node was saved, and each run went on to 1.15 ns after out had risen. Fix: the
  code's six bit sources set by `alter`, KLU, only vdd, c1 and out saved, and `stop when v(out)
  gt 0.9 when time gt 0.5e-9` (out starts at 0.41 V and first rises at the measured edge):
  2.44 CPU min at tt (build/m/t.trim.stop.tt), mux4's configuration 7.8 CPU min
  (build/signoff/mux4). The 64 delays within 0.001 ps of the old deck's at tt; range, largest
  and smallest step 48.4183 / 0.9062 -> 0.9064 / 0.4983 -> 0.4984 ps at tt, 67.7227 / 1.2772 ->
  1.2772 / 0.7572 -> 0.7573 ps at ss_hot (0.023 ps of margin), 37.1488 -> 37.1486 / 0.7019 ->
  0.7018 / 0.3881 -> 0.3885 ps at ff_cold, monotonic at all three. Steps on the way: `alter`
  and saved nodes alone 3.20 CPU min at tt (build/m/t.trim.new.tt); with KLU 2.93 at tt, 2.96 at
  ss_hot (build/m/t.trim.klu.tt, build/m/t.trim.klu.ss_hot).
- **The predrv bench re-parsed its deck 18 times** (`alterparam` and `reset` for each DCD code,
  code 8 and enable 0). Fix: the DCD bit sources and en set by `alter`: every figure the same at
  tt (dcd_span 22.4775 ps, largest step 1.7858 ps, skew at code 8 12.1917 ps, delay
  247.475 ps), 0.44 against 0.57 CPU min (build/m/x.predrv.tt against build/m/s.predrv.tt).
- **The split bench with KLU, saved nodes and `alter` for its 1010 run: no saving.** The same
  figures at tt (tc_skew 2.778 ps, mux_dcd_abs 2.357 ps), 0.77 against 0.73 CPU min
  (build/m/x.split.tt, build/m/s.split.tt). Not adopted.
- **The trim bench timed the first c1 edge after the operating point (F22).** Its 64 codes, each
  from the operating point, read 48.4 / 67.7 / 37.1 ps of range at tt / ss_hot / ff_cold. The
  bench in periodic operation (benches/trim.sp: clocks running, data alternating period by
  period, one transient, both out edges) on that layout, each code held four periods
  (build/h/trim_old_h4_C): range 26.43 / 37.02 / 20.47 ps (the falling edge; rising 32.41 / 45.16 / 25.55), largest step
  1.28 / 1.99 / 0.93 ps, rising and falling edges up to 5.98 / 8.14 / 5.08 ps apart. Cause: each switch was an nMOS to a pMOS gate cap; through the
  nMOS the switched node k_i recovers only to about VDD - Vtn while x is high (to VDD at the
  operating point), and the cap then loads only x's lower half, below the split's thresholds,
  where the pass-gate path (ct) and the inverter path (cb) take x's slow tail unequally. Held two
  periods, the first period after a bit turns on reads up to 8 ps more (bit 5; build/h/trim_old_C).
  The new bank has no such memory: four periods a code against two move no delay by more than
  0.002 ps at tt (build/h/trim_final_h4_tt against build/signoff/mux4/spec/trim/tt), so the bench
  holds each code two periods.
- **Rise/fall match of the trim, schematic fixture at tt (build/dev/r_V, periodic, the old output
  stage).** nMOS switch and pMOS cap as drawn: 45.2 / 37.1 ps, 8.1 ps apart at code 63 (r_old).
  A transmission gate on x: 3.7 ps apart at code 31 (r_c2). A pMOS switch on x (the bit's
  complement from a local inverter) over an nMOS gate cap, on from VDD down to about |Vtp|, so
  k_i starts every edge at VDD: 0.90 ps apart at code 63, 52.4 ps range (r_b2). The same behind a
  buffer between x and the split: 0.62 ps (r_a2), the buffer's output slope still following the
  code. MN6 1.5 to 3 um (the cb path's threshold): 0.91 to 0.82 ps (r_d1 to r_d3). A bank on the
  buffered node y (an nMOS switch from y, a pMOS gate cap) errs the other way, -0.79 ps at code 63
  (r_f3); bits 0 to 4 on x and bit 5 on y: within 0.32 ps, but 0.48 ps apart at the 31 to 32
  step, a step the two edges then see unequally (r_f1, r_g1). Fix: bits 3 to 5 split into an x
  half and a y half, bits 0 to 2 on x: within 0.10 / 0.20 / 0.08 ps at tt / ss_hot / ff_cold with
  the output inverter (r_h1_C).
- **out and outp 20-80 % of 172 / 112 ps at ss_hot (F18).** Cause: out carried the drains of four
  16 / 7 um window stacks, the active stack's drive and out's self-load growing together. Fix:
  the stacks (8 / 4 um) onto an inner node m, one inverter (6 / 3 um, shared-drain fingers) from
  m onto out; q drives its stack gates directly and p gets the local inverters (out = q, outp =
  NOT p as before); m's keeper is a 0.3 um pMOS on en (out low when disabled), so enb and its
  inverter are gone. Schematic fixture at ss_hot: 35 / 37 ps (build/dev/r_o1); extracted, in the
  split bench with both replicas: 28.86 / 41.43 / 21.01 ps at tt / ss_hot / ff_cold, the
  worst of out and outp over the three mux4s (the replicas within 0.4 ps of the main one;
  build/s_split3/spec/split/tt, ss_hot, build/s_split4/spec/split/ff_cold).
- **Trim caps refitted on the extraction (build/h/trim_newN_C, N = 1 to 8, 2026-12-22).** On the
  extraction the x and y halves are worth other amounts per um than on the schematic, and the
  sign of each half's rise/fall error changes with the corner; the error grows faster than the
  delay (0.21 ps at code 24, 0.51 at 48, 0.71 at 56 at ss_hot with bits 4 and 5 one third on x,
  trim_new3). Bits 4 and 5 with about 0.6 of their delay on x (trim_new5 on): within 0.36 ps.
  The delay per code also grows about 15 % from code 0 to 63, so the x-only bits 0 to 2 weigh
  more beside bits 4 and 5 than bit 3 does (step 55 to 56 of -0.05 ps at ff_cold, trim_new6);
  bit 3 2.8 % heavier: monotonic (trim_new8). Tried: a y half on bits 0 to 2 as well, at the
  kit's least widths: each of those bits 3 to 4 ps too heavy (bit 0 5.1 ps at ss_hot,
  trim_new7), not adopted.
- **ct/cb split skew 3.78 / 6.82 / 2.48 ps at tt / ss_hot / ff_cold once the split hung behind
  the buffer y** (F5; the split bench with both replicas, build/s_split/spec/split/C): ct (two
  inverters) later than cb (pass gate and inverter) on both edges, phase 0 the latest. The
  pass gate at 0.6 x moved it by -28 ps and MN6/MP6 at 1.5 x by -19 ps at ss_hot (first run only,
  build/sk/v1, v2), MP8/MN8 at 1.3 x by -3 ps (v3). Fix: MN6/MP6 1.69 / 3.39 um (from 1.5 / 3):
  1.60 / 1.53 / 1.24 ps, mux_dcd_abs 2.35 / 3.88 / 3.06 ps (build/s_split3, build/s_split4). That
  first stage loads y: edge match at ss_hot 0.30 to 0.48 ps (build/h/trim_new9_ss_hot).
- **The split bench with both replicas costs 2.55 CPU min at tt** (rusage, build/sk/cpu_tt, the
  deck of build/s_split3), against 0.77 CPU min without them: two more extracted mux4s, their
  predriver copies, slice inputs and pulse formers. Open: a deck of its own for the replicas'
  edges, if CI's budget needs the minutes.
- **meas keeps 7 digits.** An edge near 250 ns is then known to 0.1 ps (steps of exactly 1.3 or
  -3.5 ps in trim_new1). Fix: each delay a trig/targ difference.

Trim bench in periodic operation (c1's codes 0 to 63; range = the smaller of the two out edges;
step and match over both edges):

| | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| first edge, old layout: range / step max / step min | 48.42 / 0.91 / 0.50 | 67.72 / 1.28 / 0.76 | 37.15 / 0.70 / 0.39 | build/trimfit/full (CI of ea407d2: 48.4 / 67.7 / 37.1) |
| periodic bench, old layout (hold 4 periods): range (rise / fall) | 26.43 (32.41 / 26.43) | 37.02 (45.16 / 37.02) | 20.47 (25.55 / 20.47) | build/h/trim_old_h4_C |
| periodic bench, old layout: step max / min, edge match | 1.28 / 0.25, 5.98 | 1.99 / 0.32, 8.14 | 0.93 / 0.20, 5.08 | build/h/trim_old_h4_C |
| new design: range (rise / fall) | 47.78 (48.01 / 47.78) | 67.22 (67.63 / 67.22) | 36.87 (37.06 / 36.87) | build/signoff/mux4/spec/trim/C |
| new design: step max / min | 0.93 / 0.24 | 1.25 / 0.24 | 0.75 / 0.02 | build/signoff/mux4/spec/trim/C |
| new design: monotonic, edge match | 1, 0.25 | 1, 0.48 | 1, 0.20 | build/signoff/mux4/spec/trim/C |
| new design: CPU s a corner (rusage; 31,000 points, 106,000 to 114,000 iterations) | 223 | 209 | 233 | build/h/trim_new8_C, build/h/trim_new9_ss_hot |

## Clocking and the 8:4 stage (clkdiv, ser8to4, phase_dly, clkbuf)
- **XSPICE defaults of 1 ns.** adc_bridge and d_dff default their own rise and fall delays to
  1 ns even when the gates' delays are set. Fix: every bridge and flop gets its delays in ps.
- **Control-language comparisons.** `let y = a > b` is an output redirect and `eq` is an
  operator, so the first bench counted 0 errors whatever happened. Fix: `gt`/`lt`, and no vector
  named like an operator.
- **Floating resistor body.** An rhigh body left on `sub!` is a floating net inside a
  subcircuit (singular matrix). Fix: body = vss.
- **Bench too long.** A 1 ps maximum step over 64 ns ran past 15 minutes. Fix: one code a 2 ns
  period and `.tran 5p` (ngspice caps its internal step at the print step).
- **Hold failure in the bench.** Data changed 300 ps after c0, before the transistor ld (about
  200 ps after c0) had captured. Fix: data move 600 ps after c0 in the block bench; the lane
  moves them 2 ns before the capturing ld rise.
- **rhigh reads about 2.75 kohm at 0.5 x 0.75 um, not 2 kohm** (head resistance), and the MIM
  delay unit was 2.6 times the hand estimate. Fix: sizes taken from the run.
- **Parallel signoff runs collide.** Two `signoff sim` runs of one bench at different corners:
  the second fails ("another run is using ...") and a new corner's run empties the others'
  folders. Fix: one after another, or `--out`.
- **phase_dly range against step.** With a 4-bit code a step of <= 12 ps at ss_hot caps the
  range at 180 ps there, and the delay per code was 1.7 times larger at ss_hot than at ff_cold
  (11.0 against 6.4 ps), so ff_cold reached 84 ps. Its base delay (275 ps at tt) also exceeded
  the strobe path it is set against. Fix: a 5-bit code dly[4:0] (architecture port changed,
  README says why) and a small base delay.
- **phase_dly's code-0 delay was 200 to 233 ps at tt** with an input driver and three output
  inverters around the RC. Cause: a fan-out-of-4 of about 40 ps and a restore stage slowed by a
  slow RC input. Fix: the resistor driven from the phase net itself, two gate stages after the
  RC node (104 ps at tt).
- **Rise-delay steps 35 % below fall-delay steps.** 0.3 um unit switches made switch resistance
  times unit capacitance about 60 ps, and the NMOS conducts differently with the bottom plate
  above or below vss. Fix: 0.6 um of switch a unit capacitor.
- **Duty about 1.5 % off at ss_hot** with P/N 2 restore and output stages. Fix: P/N 2.6.
- **ff_cold range against ss_hot step pulled the unit size both ways** (178 ps range at 3.0 um,
  12.2 ps step at 3.1 um). Fix: 3.05 um units (183 ps, 11.75 ps).
- **clkdiv's c0-to-ld was 286 ps at ss_hot.** Two clock inverters, a pass gate and a driver in
  the path. Fix: flop A's slave gate and master take c0 itself, a wider master NAND, slave gate
  and ld driver (139 ps at ss_hot).
- **clkdiv's c0-to-ld 150.7 ps at ss_hot (limit 150)** once the clk bench loaded the phase nets
  with phase_dly itself at code 18 instead of 20 fF: its rhigh input charges the code's MIM units
  through 0.7 kohm, so c0's edge slows (106.9 / 80.0 ps at tt / ff_cold, 100.6 / 76.4 before).
  A wider ld driver (MPaq / MNaq 10u / 5u against 8u / 4u) read 157.8 ps: the slave gate then
  drives a larger gate. Fix: the slave gate at2 3.2u / 4u (2.4u / 3u): 102.99 / 145.26 / 77.17
  ps at tt / ss_hot / ff_cold, ser_errors 0, capture slack 471.8 / 238.8 / 624.1 ps
  (`signoff sim signoff/gigdq.toml clk`, build/clkt/a2_tt, build/clkt/a2, build/clkt/a2_ff_cold,
  2026-12-21).

- **The clk bench with KLU and only the 17 nodes its figures read: no saving.** Every figure the
  same at the three corners (clkdiv_ld_delay 102.985 ps at tt, ser_errors 0, capture slack
  471.8 ps), 0.61 / 0.62 / 0.95 CPU min at tt / ss_hot / ff_cold against 0.75 / 0.70 / 0.74
  (build/m/x.clk.tt, build/m/a.clk.ss_hot, build/m/a2.clk.ff_cold against build/m/s.clk.*,
  build/m/o.clk.ff_cold); the saved nodes alone 0.76 / 0.68 at tt / ff_cold (build/m/s2.clk.*).
  Not adopted.
- **The dly bench, 1.9 to 2.2 CPU min a corner** (131 ns at a 5 ps ceiling, 26,000 points or
  more; build/m/s.dly.tt, ss_hot, ff_cold). KLU with only the read nodes saved: the same figures,
  1.93 CPU min at tt (build/m/x.dly.tt), no saving. A 10 ps ceiling: 1.17 CPU min, but range
  230.303 -> 229.89 ps, largest step 9.9935 -> 9.9495 ps, smallest 6.05 -> 5.90 ps
  (build/m/x.dly10.tt); the largest step at ss_hot has 0.265 ps of margin (11.735 ps against
  12), so a 0.04 ps shift towards it is not small. Not adopted: 5 ps kept.

## DRAM-side receiver (odt60, dqs_rx, sa_slicer)
- **Floating substrate net.** No operating point ("singular matrix at xodt.sub!"): the rppd
  body `sub!` is a separate unconnected net inside each subcircuit. Fix: body on a real net
  (vddq in odt60, vss elsewhere).
- **An 82 ns bench ran past 15 minutes.** `.tran 0.5p 82n` caps ngspice's step at 0.5 ps. Fix:
  rx.sp runs 4 ns (about 28 s); the aperture sweep has its own short bench.
- **Delay measurement paired the wrong edges.** At ss_hot the first bench read a negative delay
  and a 107 % duty error: a fixed `td=2n` window caught the previous edge once the delay passed
  225 ps. Fix: each output edge is measured after its own pad crossing.
- **First offset run read -20 mV.** q could start high after the operating point. Fix: read the
  first rise after 1.2 ns.
- **Resistor-loaded first stage into PMOS-gated converters.** oa never went below 0.66 V: an NMOS
  pair's low output cannot go below about Vref - Vt, and the kit's PMOS is weak. Fix: PMOS-diode
  loads feeding current mirrors.
- **Cross-coupled pairs on the middle nodes and the outputs** held the old state and added about
  240 ps. Fix: one inverter an output, only the outputs cross-coupled.
- **NAND SR latch loading the StrongARM directly.** Its load depended on the held state, so the
  slicer decided wrongly at -20 mV. Fix: the latch-gated NMOS at the bottom of each stack.
- **Generator name clash.** Two devices named MBD stopped ngspice ("device already exists").
  Fix: distinct names.
- **dqs_rx and slicer still slow** (open, signoff/pending): dqs_rx 182 ps at tt and 231 ps at
  ss_hot against 120 ps; slicer 205 / 296 ps for 20 mV against 150 ps at ss_hot.
- **The NAND SR latch cost 90 to 140 ps after the StrongARM.** With a flop-sized load on q, the
  StrongARM's outn crossed VDD/2 84 ps after clk at tt and q 176 / 228 ps (rise / fall): q fell
  only after qb had risen and then through the two-high NAND stack. Fix: q driven up by a PMOS on
  outn and down by an NMOS on sp = NOT outp (and qb the same way round), with 0.2u keepers whose
  stacks the setting input cuts, so no keeper fights a driver (scratch runs, plain ngspice, kit
  models, build/h4/scr).
- **A high-threshold sp inverter flipped q the wrong way first.** At 20 mV outn and outp both
  dip to about 0.6 V before they part at ss_hot; a 3u / 0.3u inverter tripped on the losing side
  as well, and q took 440 to 510 ps to settle. Fix: 3u / 0.8u, which switches below the dip.
- **StrongARM regeneration slow at ss_hot (open).** After the pair has pulled p1 and p2 to ground
  (40 ps), outn and outp sit near 0.55 to 0.6 V, where the latch NMOS and PMOS each have about
  0.1 V of overdrive at 1.14 V: the difference grows 1.6 times in 20 ps (tau about 42 ps). A
  larger latch PMOS (6u at 0.13u) was slower, larger tails (16u to 32u) saved 10 to 20 ps each.
  Kept: tail 32u, pair 32u / 0.2u, latch 8u / 6u at 0.2u, precharge 2u. rx bench 2026-12-20
  (build/h4/new_rx_{tt,ss,ff}): 20 mV resolved in 126.6 / 192.0 / 89.9 ps at tt / ss_hot /
  ff_cold (first cut 205 / 296 / 150); ss_hot still misses 150 ps. Aperture 17.5 ps at tt.
- **Offset sigma 11.2 mV from the latch.** The 2u / 0.13u latch devices carry 7.6 mV (NMOS) and
  4.3 mV (PMOS) of Vt sigma each, and the kit's 2 nm L mismatch is 1.5 % of 0.13u; the pair divides
  them by little because the tail hands over to the latch within 40 ps. Fix: latch at 0.2u and
  8u / 6u, pair 32u / 0.2u (W L 6.4 um2, 1.5 mV a device). A 160-slicer probit estimate at tt
  (scratch, mismatch models, seed 7) read 9.8 mV for the first cut and 4.0 mV for the 32u pair
  with a 24u tail; the sign-off figure is the rx_offset row below. Cost: the pair's gate area
  doubles (6.4 um2 a slicer on the DQ pad) and the clock load is 40u of gate.
- **dqs_rx redesign attempts, all slower than 120 ps at ss_hot (open).** Scratch runs at ss_hot
  with the new slicers on dqs_t and dqs_c (the first cut reads 225 / 252 ps into them):
  a second inverter a side with the cross-coupled pair between the first inverters, 240 to 290 ps
  (one more stage behind slow oa and ob edges); converter copies and mirrors doubled, 191 / 222 ps,
  skew 12 ps, 3.3 mA; the NMOS mirrors replaced by fixed sinks from iref, trip points 100 mV off
  (the tail sits in triode on a 0.15 V node at ss_hot, so sinks and tail disagree), 153 / 437 ps;
  sinks set from the average of the two side currents, 199 / 202 ps but 38 ps of skew; bleed
  sinks to keep the PMOS diodes on, 40 to 120 ps of skew. Cause: the side whose current falls
  lets its PMOS diode node rise slowly (its gm falls with the current), so oa or ob slews late,
  and the inverter after it needs about 80 ps from that crossing. Kept: the pair at 32u (half the
  overdrive, so the pad travels less past vref before the pair is steered) and 12u / 6u output
  inverters for the slicers' 40u clocks. rx bench 2026-12-20 (build/h4/new_rx_{tt,ss,ff}):
  delay 173.2 / 207.3 / 159.1 ps, skew 5.3 / 10.5 / 4.9 ps, duty error 1.4 / 1.1 / 2.0 % at
  tt / ss_hot / ff_cold, 2.5 to 3.0 mA. Duty now meets at every corner; the skew is worse at
  ss_hot (8.9 ps before). Next: keep both diode nodes conducting with a side current that does
  not move the trip point, or a limiting first stage whose outputs never slew rail to rail.
- **The rx benches fed the pad and the clocks from ideal sources.** Fix: inverter chains of kit
  devices (the DQS pad through 27 ohm into 250 fF against the ODT, 18 to 35 ps edges; the slicer
  input held by 27 ohm, the lane's 60 ohm ODT beside its 50 ohm line; clocks through a 12u / 6u
  inverter like dqs_rx's), a flop's D input on every q and qb, and dqs_rx's duty error taken
  against the pad's own duty (the driver's is 51 to 53 %). The first cut on the new rx bench
  (plain ngspice, same deck, 2026-12-20): dqs_rx 178.6 / 228.4 / 154.7 ps, skew 7.2 / 10.0 /
  2.6 ps, duty 3.5 / 3.8 / 3.1 %; slicer 218.7 / 322.2 / 156.7 ps at tt / ss_hot / ff_cold.
- **The 32u slicer pair lost a 20 mV decision to its own kickback.** On the new bench the pair's
  drains, falling 1.2 V at the clk edge, pulled the 26 ohm pad node down 24 mV at tt through Cgd
  (Vref is ideal, as in the lane), and q stayed at 0 on +20 mV. The first cut's threshold sat
  at +11.7 mV there too (scratch, no mismatch). Fix: a resistor-loaded preamp (16u / 0.3u pair,
  2.5 kohm rppd loads, 1.5 kohm tail, about 170 uA, gain about 2.5) between the pad and the
  StrongARM: the kick lands on two equal loads and cancels (2 to 4 mV left at the pad), and the
  latch's offset is divided by the preamp's gain, so the latch went back to 6u / 4u and the tail
  to 16u (less clock load for dqs_rx). Scratch probit estimate with the pad network: 4.0 mV
  sigma, mean 1.9 mV (the 32u pair without preamp: 7.2 mV, mean 16.9 mV).
- **A scratch sweep ran ss_hot and ff_cold at 1.2 V.** It reused a tt sign-off deck, whose
  trailing `.param vdd=1.2` overrode the corner's. Fix: those lines stripped; figures rerun.
- **Slicer on the new rx bench (2026-12-20, build/h4/fin_rx_{tt,ss,ff}):** 20 mV resolved in
  148.6 / 214.7 / 108.4 ps at tt / ss_hot / ff_cold (first cut on the same bench 218.7 / 322.2 /
  156.7); ss_hot still misses 150 ps: the latch's regeneration near mid-rail at 1.14 V (above).
  Aperture -14.4 ps at tt (rx_aperture, build/h4/fin_ap_tt): the preamp's delay puts the
  effective sampling instant ahead of the clock's crossing.
- **dqs_rx on the new rx bench (same runs):** output inverters 8u / 4u for the 24u slicer
  clocks, cross-coupled pair 6u / 3u. Delay 182.6 / 224.0 / 166.6 ps, skew 3.2 / 3.9 / 3.0 ps,
  duty error 1.9 / 1.1 / 2.8 % at tt / ss_hot / ff_cold, 2.5 to 3.0 mA. Skew now meets at every
  corner and duty at tt and ss_hot; ff_cold's dqs_t rises 28 ps sooner than it falls, and a
  stronger output NMOS that would even it skews t against c (13 to 19 ps at tt). The delay
  is not better than the first cut's: the cause above stands.
- **Two five-transistor amplifiers for dqs_rx: faster, but 20 ps of skew.** A pad-against-vref
  pair with a PMOS mirror load for each output (pad on the output side for dqs_t, on the diode
  side for dqs_c), each into one 8u / 4u inverter: 132.9 / 113.0 ps at tt and 183.5 / 149.2 ps
  at ss_hot on the new rx bench (scratch, 2026-12-20), but dqs_t against dqs_c 20 ps and duty
  2.0 / 3.4 %: on one edge of each output the mirror's diode turns off slowly and keeps
  pulling against the pair, and a stronger cross-coupled pair (10u / 5u, 14u / 7u) latched
  harder and grew both the delay and the skew. Not adopted.
- **Slicer offset after the preamp (sign-off run):** sigma 4.07 mV, mean 0.7 mV over 30
  mismatch samples at tt (signoff sim signoff/gigdq.toml rx_offset --corner tt --samples 30,
  2026-12-20, build/h4/fin_off_tt), on the new bench with the pad's 27 ohm and the driven clock;
  the first cut read 11.2 mV.
- **rx_offset took 2.3 CPU minutes a sample (69 a CI run).** `.tran 1p 101n` held the step at
  1 ps over 101 ns of mostly idle staircase. Fix: a 10 ps maximum step; the four first mismatch
  samples at tt decide on the same staircase step as with 1 ps (0.8, 1.6, -5.6, -2.4 mV both
  ways; signoff sim build/lead/offset.toml, 2026-12-21), 16 s a sample against 140 s.

- **rx_offset ran its staircase to the end** (101 ns) though the offset is read from q's first
  rise after 1.2 ns, about half-way up. Fix: `stop when v(q) gt 0.9 when time gt 1.2e-9` ends
  the run there: the 30 samples' offsets at tt all the same as before, sigma 4.0561 mV, 1.98
  against 3.66 CPU min for the 30 (build/m/x.rx_offset against build/m/s.rx_offset,
  2026-12-22).

## Lane bench
- **A lane run grew to 1.2 GB and slowed to a crawl.** ngspice kept every node of two 1848-element
  channels at every time point. Fix: `.save` only the waveforms the post-processing reads.
- **A lane meas failed under `.save`.** The deck measured v(vdd_tx), which `.save` no longer
  kept, and signoff voids a run on any ngspice error. Fix: the measure removed (found by a
  shortened signoff run of the lane before CI).
- **The first transistor lane was error-prone (41 errors at tt).** The first mux4's 65 ps
  rise/fall difference widened DQS to 590 ps high at the pad and put the falling-strobe slicer
  228 ps off centre. Fix: the tri-state mux windows (DCD 2 ps at tt), then the launch code set
  from the measured offsets; the lane is error-free at every corner (CI run).
- **Scratch ngspice runs could not find the kit's models** (unknown psp103 model type, no
  res_rppd). Cause: the kit's transistors and rppd are OSDI models that signoff loads through
  its own start-up file. Fix: benches/plain_run.py writes a `.spiceinit` with the kit's `osdi`
  lines into each plain run folder.
- **The lane cost 12 to 14 CPU s a bit (F11).** Profile of 14 ns at tt (plain run, `rusage`):
  328 CPU s, 2,227 time points (244 rejected), 8,026 Newton iterations (3.6 a point) of 36 ms:
  device load 25, factor 6.9, solve 2.4 ms; 14,420 equations. Tried on the same 14 ns: TMAX
  50 ps, 2,207 points and 447 rejected (the truncation error holds the step near 8 ps, not the
  10 ps print step); KLU, over three times slower than Sparse 1.3 (stopped); gear, 2,563 points;
  abstol 1e-10 with vntol 1e-5, 3 % fewer iterations; reltol 2e-3 or trtol 14, 15 % fewer
  points. Cause: the slices (SST driver section) and the steps. Fix: the slice redesign, the
  DQS driver as one slice of weight 24 (the same nodes as sst_drv at FFE 0: 8,026 iterations
  and 2,227 points before and after), trtol 14 and bench phases from B-sources with
  raised-cosine edges, which set no breakpoints (on a whole tt run together 14 % less CPU, the
  eye within 0.2 mV and 0.000 UI, sampling offsets within 1.5 ps). 5.7 to 5.9 CPU s a bit at
  tt, ss_hot and ff_cold with 144 bits; the 3 s aimed at is not met: ser8to4 (590 MOS) holds
  about a third of the device load an iteration now.
- **The aperture came from a table.** lane_post added APERTURE_PS, measured once by
  rx_aperture.sp with a 40 ps bench clock, to each strobe crossing. Fix: two probes in the deck
  (an sa_slicer on an ideal copy of each strobe, its input stepping 40 mV at a delay that grows
  over the run); the lane's own strobe gave 31 to 32 ps at tt with the first slicer, against
  22.5 ps from the table.
- **A second copy of a subcircuit called with m stops ngspice.** Signoff's lane netlist holds
  trimph and trimph_leg twice (mux4's and dqs_mux's netlists each carry them) and ngspice stops
  at "Mismatch: 0 formal but 1 actual params"; a parametrised sst_finger does the same when
  defined twice. Open: plain runs, which take each subcircuit once, ran the lane.
- **The idle QEC replicas held a quarter of the lane deck's devices** (issue 14). Profile at tt,
  fixed codes (ZQ 16/17, trims 0 6 4 3, dcd 10, ffe 2, dly 18; reference netlists, mux4 drawn;
  build/h/lane_base): 606 CPU s, 36,533 Newton iterations at 9,187 time points (300 rejected, 4.0
  iterations a point), 11,256 equations, device load 499 of 623 s; 77 % of the steps sit at the
  10 ps ceiling. Kit devices by block:

  | block | MOS | block | MOS |
  |---|---|---|---|
  | ser8to4 | 590 | tx_dqs | 264 |
  | two qec_rep | 636 | rx_dram | 87 |
  | sst_drv | 256 | aperture probes | 64 |
  | mux4 | 224 | clkdiv | 46 |
  | phase_dly | 44 | clock buffers, data drivers | 32, 32 |
  | two predrv | 40 | psdl_sel | 14 |

  The two chan3 copies are linear (1,848 elements each). With en 0 all of a replica behind
  trimph's NAND is static: only the four input pairs see the phases. Tried: the replicas as the
  input pairs at schematic sizes (build/h/lane_repin) or as four schematic trimph
  (build/h/lane_trin): offsets -2.2 / -1.9 ps, e_tx +0.35 %; in a phase_dly bench (build/h/rl_*)
  cd0 1.6 ps late and 3.5 % more energy than with the full replicas. Cause: schematic devices
  carry the kit's pre-layout parasitics (pre_layout=1), the drawn mux4's do not. A bare mux4 in
  place of each replica gives the full replica's edges to the fs (build/h/rl_mux). Fix: qec_rep_in
  (spice/qec.spice): each input pair and foot as extracted (pre_layout=0) and the c0..c3 wires;
  cd edges within 0.17 ps and energy within 0.1 % of the full replicas at trims 0 6 4 3 and
  32 0 37 35 (build/h/rl_pair, rl_pairS). Lane (build/h/lane_pair): the same errors (0), bits
  (137), eye (361.7 mV, 0.912 UI), apertures and offsets (-58.4 / -42.1 ps), energies within
  0.005 %; 446 CPU s against 606 side by side, 36,517 iterations, 9,009 equations. qec_spread
  (trims 32 0 37 35, dcd 10, sk1 30; build/h/spread_pair against spread_base): every printed
  ui_* figure within 0.064 ps, 152 CPU s against 401; at ss_hot (ZQ 26/25, the same trims,
  build/h/spread_new_ss against spread_base_ss) within 0.038 ps, 156 CPU s against 407.
- **Lane deck, time-step ceiling 20 ps** (build/h/lane_pair_t20): 8,555 points (1,695 rejected)
  against 9,180, 5 % fewer iterations, but the eye 5.3 mV lower and the r offset 4.5 ps off.
  Not adopted.
- **Lane deck, reltol 2e-3** with trtol 14 (build/h/lane_trin_rt against lane_trin): 5.3 % fewer
  iterations, aperture r -0.9 ps, offset r -1.1 ps, the aperture gap 5.7 ps against 1.9. On
  the qec_rep_in deck (build/h/lane_pair_rt against lane_pair): 34,641 iterations against 36,517,
  8,745 points, 422 CPU s against 446; errors, bits and eye the same, apertures -1.1 / +0.4 ps,
  offsets -1.2 / +0.4 ps, energies within 0.06 %. Adopted (benches/lane.sp).

  | lane deck, trims 0 6 4 3, dcd 10, ffe 2 | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | ZQ pu / pd | 16 / 17 | 26 / 25 | 9 / 11 |
  | errors, bits checked | 0, 137 | 0, 137 | 0, 137 |
  | eye (mV, UI) | 361.7, 0.912 | 372.3, 0.886 | 360.4, 0.882 |
  | iterations (a checked bit) | 34,641 (252.9) | 33,434 (244.0) | 35,794 (261.3) |
  | CPU s (a bit), machine loaded | 422 (3.08) | 447 (3.26) | 457 (3.34) |
  | run | build/h/lane_pair_rt | build/h/lane_fin_ss | build/h/lane_fin_ff |

  Before reltol 2e-3 (build/h/lane_new_ss, lane_new_ff): eyes within 0.1 mV, offsets within
  1.3 ps. As the energy bench runs it (ffe 0, trims 0, dcd 8, ZQ 16/17; build/h/en_new against
  en_base): energy 9.3758 pJ a bit against 9.3763, each domain within 0.06 %, the eye +0.1 mV,
  offsets within 0.2 ps, 34,601 iterations against 36,441. The unchanged deck at tt: 36,533 iterations (266.7 a bit), 606 CPU s (4.42) beside
  the same load (build/h/lane_base); the idle CI run's 685 CPU s scale to about 477 (3.48 a bit)
  for the new deck. Open: 3 CPU s a bit; what is left is the design's own devices (ser8to4 590,
  sst_drv 256, tx_dqs 264, mux4 224 of about 1,730) at 4 iterations a point and 77 % of the points
  at the 10 ps ceiling.
- **Lane deck, rshunt 1e12** on top (build/h/lane_pair_rt_rsh): 34,634 iterations against
  34,641, every figure the same. Not adopted. Iterations a point: 2.0 before the phases start
  (0.9 ns run, build/h/s09), 4.0 over the run: the switching, not the Newton settings, sets them.
- **Aperture probes' cost** (0 to 18 ns with and without them, build/h/s18_lane_pair,
  s18_lane_pair_noprobe): 7,868 against 7,846 iterations, 2,020 against 2,018 points; they cost
  their 64 devices' load only. Kept: the aperture and offsets need them.
- **qec_spread without KLU** (Sparse; build/h/spread_base_sparse): the same figures to the fs,
  438 CPU s against 401. KLU kept.
- **lane_cost moved with the machine's load** (4.8 CPU s a bit idle, 9.8 three times
  oversubscribed). Fix: lane_post.py prints lane_traniter and lane_tranpoints from the run's
  run.log (ngspice `rusage traniter tranpoints`) and fails without them. The unchanged deck at tt,
  fixed codes: 36,533 iterations for 137 checked bits (build/h/lane_base); with the idle CI run's
  685 CPU s that is 18.75 ms an iteration, so 3 CPU s a bit (411 s) is 21,920 iterations, 160 a
  checked bit. An iteration of the qec_rep_in deck costs 0.73 of one of the old deck side by side
  (12.17 against 16.59 ms, build/h/lane_pair_rt, lane_base), so for it 3 CPU s a bit is 218.
  In the clean-clone CI run of ea407d2 (load up to 16 on 8 cores) the deck at tt took 456 CPU s
  for 34,641 iterations, 13.2 ms an iteration; alone on the machine (`make lane` on a clean
  clone of dfcf413, 2026-12-22, build/signoff/gigdq.sim.lane) 482 CPU s, 13.91 ms, so 3 CPU s a
  bit is 215.6 iterations there, and the row lane_cost reads lane_traniter_per_bit against 215
  (218 in the CI run, now the smaller). Figures 252.9 / 244.0 / 261.4 a bit at tt / ss_hot /
  ff_cold: pending, with the attempts above and in "The lane cost 12 to 14 CPU s a bit (F11)".

## Logic (rtl/)
- **Every output X after reset.** The asynchronous reset held low from time 0 gave no reset edge
  in Icarus. Fix: the benches drive rst_n high, then low, then high.
- **A trim wrapped from 64 to 0** when the QEC pass shifted the codes so that the smallest is 0.
  Cause: 6-bit arithmetic on a code plus a step. Fix: 8-bit signed arithmetic, clipped, and a
  trim at 63 sets qec_fail (F9).
- **cocotb's runner replaced PYTHONPATH** with the caller's `sys.path`, so the model was not
  found inside the simulation. Fix: the project root and tests/logic go on this process's
  `sys.path`, which the runner hands on (tests/logic/sim.py).
- **The first psdl read after an enable (F23).** The logic took the first read after qec_en
  rose like any other, and the model read it as the steady line: the bench's first pulse after
  the operating point reads 18 / 0 / 8 counts low at tt / ss_hot / ff_cold (tests/logic/records
  from the lane runs). At the records' lines the ranging's first trial (tap 16) reads near 0, so
  a low first read moved nothing there; on a line whose answer is tap 17 with tap 16 within 30
  counts of the threshold, a first read 30 counts low ended at tap 16 (trims 45 0 44 42 against
  43 0 43 41; logic bench case qec_first_read_low with the warm-up taken out of the RTL, by hand,
  2026-12-22). Fix: every training's first read after qec_en rises is a warm-up, discarded; the
  model's first read after an enable reads as the bench measured it (gm.psdl_first_count).
- **One replica calibration round left the pad over a count (F17, issue 16).** CAL read the
  pad and the replicas once, stored o_k and ran QEC's passes on n_k + o_k: on the synthetic
  record with both replicas' boundary 2 three counts late and 30 ps on c1 the pad's counts
  ended at 143 137 142 140 (spread 6 in four readings summed, phase part 2.85 ps against the
  case's 3.25 ps bound of a stage and a trim step; logic bench case qec_cal_replicas_off_pad,
  build/c1 by hand in wt_dcdlogic, 2026-12-22). Cause: the passes moved the trims a few codes
  after o_k was taken, and the synthetic trims move the pad's falling edge by 0.85 of the rise and the
  replicas' by 0.92 (F14's unequal response), so each move leaves part of itself at the pad.
  Fix: the pad read after the passes starts another round while its spread is above one count
  a reading, at most 4 rounds: 138 142 142 140 (spread 4, phase part 2.00 ps).

## Logic flow (flow/, benches/flow.py; bench `flow`)
- **Setup at the slow corner, 5.0 ns short, QEC pass.** First routed-placement timing (clock tree
  built, 1.08 V, 125 C) missed by 5.0 ns from u_qec.acc to u_qec.t. Cause: the pass arithmetic
  (n_k sums, E_k, step, smallest code, subtract) is about 60 gates deep, 12.6 ns at the slow
  corner; repair_timing won 0.7 ns and ABC's period target changes nothing. Fix, first pass: the
  S_EVAL and S_DEVAL registers take acc and accd two cycles after the read engine writes them
  (two-cycle paths in flow/constraint.sdc, proved on the RTL by flow/qec_mcp.sby). Open: tap also
  takes rsum from acc one cycle after jdone (ranging), so acc to tap stays one cycle and misses by
  4.2 ns (`python3 benches/flow.py`, build/flow). Fix: the pass result built in five registered
  stages (n_k extremes and partial sums and abs(D); spread and E_k; quiet; stepped codes; their
  smallest), the sequencer acting on jdone five cycles late; the two-cycle paths and their proof
  are gone. Setup +0.496 ns at slow (`python3 benches/flow.py`, build/flow, 9dcf4fc).
- **Setup at the slow corner, PRBS checker.** rx_word to u_chk.errors misses by 2.5 ns and to
  u_chk.checked by 1.2 ns with 30 % of clk125 outside (same run). Cause: the checker's 16-bit loop is serial
  (lock, zero run and error count bit after bit), about 8 ns at the slow corner. Fix: rx_word
  and rx_valid registered at the port; lock, prediction and zero run as 16 compares side by side
  (a prefix OR for the lock), the counts their sums; the same counts a cycle later.
- **Recovery on the ld registers, 1.4 ns short.** rst_n had a clk125 input budget (2.4 ns), so
  it met ld's next rise 1.6 ns later through a 616-pin tree, and hold repair put 1.1 ns of delay
  on it for removal. Cause: rst_n is not launched by clk125: clkdiv holds both clocks while it is
  low. Fix, first pass: rst_n against ld, released 0.5 ns before the c0 rise that starts ld (as
  the benches release it), with no removal check; that release was a guarantee the datasheet
  does not give. Fix: a reset synchroniser on each clock (rtl/gigdq_rst_sync.sv), rst_n a false
  path into them, their outputs timed as data (recovery +0.50 ns at slow, the worst setup check).
- **Port paths 0.3 ns worse from clkdiv's lag.** clk125's 0 to 0.3 ns lag behind ld, written as
  source latency, also counted against every clk125 port path (the reference pin gets no common-
  path credit). Fix: the lag as setup uncertainty from clk125 to ld only.
- **GRT-0116 after the repair in global routing.** The first global route had no overflow (17 %
  used); the incremental route after repair_timing stopped with congestion and no report
  (OpenROAD issue 10254, edge usage underflow). Fix: SKIP_INCREMENTAL_REPAIR = 1, the timing
  repaired once after the tree.
- **Repair that cannot finish.** repair_timing after the tree spent 315 to 458 s on the two open
  paths above. Fix: -max_iterations 600 in flow/cts.tcl (192 s); with the RTL fixed, the clock
  tree step takes 44 CPU s.
- **Small misses after routing.** u_qec.th2 to accd (-0.23 ns) and u_qec.t to t (-0.14 ns) met
  their 0.05 ns margin at the clock tree and lost it to routed parasitics, with no repair after
  global routing. Fix, first pass: SETUP_SLACK_MARGIN 0.20. Fix: the psdl count registered
  before it is added (one cycle more a read, therm taken at the same instant), and t from the
  registered stepped codes.
- **KLayout DRC took 22 min.** run_drc.py with --mp=2 ran 40 tables, each loading the GDS again,
  beside the extra rules (sg13g2_maximal, 1315 s on one core). Fix: the main rules in one
  KLayout run (--mp=1 --disable_extra_rules, 380 s); the extra rules stay as make drc_extra.
- **The bench's cost.** One run takes 4865 CPU s (48 min on 2 threads), three times the aim.
  Cause: detailed routing, 3300 CPU s; its first three passes keep about a thousand Metal2
  spacing and short markers (2296, 1098, 1031) that the fourth clears (39, then 0). A Via1_XY
  default via changed nothing. Fixes in part, each a run of the whole bench on 2 threads (doc/flow.md,
  Cost): the RTL's timing fixes took the repair after the tree from 339 to 54 CPU s and the
  router's passes to 2295, 934, 934 markers (3219 CPU s, build/flow); the detailed router took
  the access points that global routing had saved (-no_pin_access, the same routes: 398 markers
  at 30 % of pass 0 as before, 270 CPU s saved), and the global route left Metal2 and Metal3
  more room (adjustment 0.6 and 0.5, Metal4 and Metal5 0.2: Metal2 guides 45 % used against 33 %
  at 0.3, Metal4 8 % against 3 %), so the passes kept 1492, 337, 306 markers (2381 CPU s,
  build/s_flow). Open: the aim of 1200 CPU s.
- **A smaller die did not route cheaper.** CORE_UTILIZATION 55 instead of 45 (die 438.4 um
  against 481.0, the bench, build/s_flow_u55): the global route's demand hardly moved (23703
  against 24078; the cells sit at the placement density either way), the router's first four
  passes cost the same 1400 CPU s (1445, 381, 363, 4 markers), and two Metal3 spacing markers
  then stayed through pass 19 at about 250 CPU s a pass. Stopped; back to 45 %.
- **Cells packed at 0.65 in a 45 % core.** The routed plot shows the cells in a blob at the
  placement density, a quarter of the core empty, so the router works at 0.65 locally. Tried:
  PLACE_DENSITY 0.55 (`python3 benches/flow.py` in a scratch copy of 5e3e5c5, build/v3root):
  markers 1209, 359, 273, 1, 0, detailed routing 1142 CPU s against 1431, the run 2074 CPU s
  against 2381, setup +0.617 ns, hold +0.057 ns, 0 DRC. Next: into flow/config.mk with a bench
  run.
- **Pin access, 4.5 CPU minutes, twice.** Global routing finds the access points and the
  detailed router found them again (276 s on one thread for 95 unique cells, most in the groups
  of abutting cells). With the power grid's wires removed the groups still took over 200 s, so
  the grid is not the cause. Fix in part: found once (above). Open.
- **KLayout set to eight threads.** run_drc.py sets KLayout's threads to the machine's
  core count through --density_thr even without density; the main rules ran on one core in deep
  mode all the same. Fix: --density_thr=1, so the bench keeps to its share.

## Model (model/)
- **Crosstalk lifted by its own height.** The first statistical eye subtracted a crosstalk
  pulse's first sample as its baseline, so a pulse that starts at t = 0 read high; the
  peak-distortion known-answer test caught it (446 against 506 mV). Fix: the record's crosstalk
  is the victim's change from its quiet level (the orchestrator subtracts the quiet level).
- **A crosstalk spike cut at t = 0.** With t = 0 at the victim pulse's arrival, the aggressors'
  far-end crosstalk (launched about 50 ps earlier by the bench timing) began before the window and
  its first sample was its peak. Fix: t = 0 one UI ahead of the first 1's arrival (2 % of its
  peak) for every pulse of the record.

## ZQ loop (zq_cmp, zq_rep, zq)
- **Latch kickback on the divider node.** The first zq_cmp put the StrongARM pair (4 / 1 um)
  straight behind the swap mux: its gates kicked ref by about 20 mV, and ref (19.5 kohm
  Thevenin) was still off when the next strobe came, so inp had to sit 0.9 mV (tt) to 1.9 mV
  (ff_cold) above VDDQ/2 at both swaps. Cause: the error follows ref, not the input pair, so
  the swap cannot cancel it. Fix: a resistor-loaded preamp ahead of the latch, which the latch
  kicks instead (after the swap average -0.12 to -0.15 mV is left, within 0.1 mV of the
  divider's own error).
- **Divider switches unequal.** A 4 um PMOS at vddq and a 2 um NMOS at vss dropped 6.6 and
  4.4 mV, so ref sat 1.1 mV low (0.4 % of impedance). Fix: 32 / 12 um switches (ref within
  0.17 mV of VDDQ/2 at every corner).
- **rhigh divider mismatch.** Two rhigh 1 x 30 um resistors put ref up to 6 mV off in kit
  mismatch samples, which no swap removes. Cause: rhigh's sheet mismatch is about three times
  rppd's. Fix: rppd 2 x 150 um (eight samples: -0.86 to +0.55 mV).
- **Hold latch metastable while disabled.** With en low the operating point found the NAND
  latch at q = qb = 0.56 V, drawing 16 uA. Fix: en as a third input of the qb NAND forces qb = 1
  and cmp = 0; the q NAND has a tied-on third input so both load the latch alike.
- **Ramp offset bench: slow, then fragile, then wrong by 1 mV.** A floor() staircase on inp
  stopped on "timestep too small"; a linear ramp at 20 ps steps took 9.8 minutes; at 0.5 to 1 ns
  steps it failed at random on "timestep too small" during decisions, and its thresholds moved
  by 1 mV between trapezoidal and Gear integration. Cause: with a strobe every 8 ns the decision
  depends on how far ref has recovered from the last kick, which coarse steps get wrong; the
  training strobes once in 128 ns. Fix: one settled strobe a trial and a bisection on inp
  (64 CPU s; the same thresholds at 5 ps steps and with Gear).
- **Mismatch samples not repeatable.** `set rndseed` in .spiceinit did not give the same kit
  mismatch draw twice, so swap 0 and swap 1 run in separate decks were different circuits.
  Fix: both swaps in one deck (benches/zq_cmp.sp); the swap then cancels the comparator's own
  offset (up to 4.6 mV) to within 0.15 mV in all eight samples.
- **Replica legs in xschem.** A symbol with spice_stop writes an empty `.subckt sst_slice` into
  the parent's netlist, which would shadow the real one. Fix: cells/sst_slice.sym as a
  primitive symbol, so zq_rep's netlist calls sst_slice and defines nothing of it.

## Schematics and netlists
- **PNGs of the drawings without wires or text.** ImageMagick's own SVG reader stops at the
  first text of xschem's SVG ("unable to read font") and drops the rest. Fix: `rsvg-convert`
  (librsvg), with xschem's light colour scheme.
- **Project symbols drawn as MISSING SYMBOL.** With PDK=sky130A in the shell, xschem outside
  make reads the other kit's settings and leaves cells/ off its symbol path. Fix: PDK=ihp-sg13g2
  (the Makefile exports it).
- **ngspice stopped on a repeated sub-cell** ("Mismatch: 0 formal but 1 actual params"): xschem
  writes a sub-cell (trimph_leg, sst_finger) into every netlist that uses it, and signoff's
  cell netlist and the plain runs held it twice; a second copy of a subcircuit instanced with
  m stops ngspice. Fix: the command benches and plain runs take each subcircuit once
  (benches/plain_run.py, `subckts`).

## Command benches (benches/gigdq.py)
- **The model refused a record without pulses** during ZQ training (F12 order: the pulses come
  after ZQ). Fix: the record's parts load as a training needs them; a call whose part is missing
  still fails.
- **The trim curve cost 7 CPU minutes a run** (64 codes, each re-parsed by `alterparam`). Fix:
  the codes 0, 1, 2, 4, 8, 16, 32 and 63 (trim_bits.sp), the curve from the bit weights scaled
  to code 63 (1.3 ps of the 52.7 ps sum at tt); the trim bench still steps all 64 codes.
- **`let c = ...` in a control loop** read the speed of light, and `let v = ( ... )` made no
  vector. Fix: other names, and `compose NAME values ...`.
- **An include inside an include did not find $ROOT** (ngspice reads it as an environment
  variable). Fix: no $ROOT inside the fixtures; the deck includes them all.
- **The codes printed after the QEC training were the reset ZQ codes.** The QEC training's
  simulation starts from reset, and its register read printed code_zq_pu = 16 and code_zq_pd =
  16 after the ZQ training's codes (the decks themselves ran at the right codes). Fix: the
  trained ZQ codes are written into the register block ahead of the QEC training, as a
  controller holds them.
- **qec_spread: UIs moved by up to 2.5 ps with the time step.** TMAX 20 ps against 5 ps (tt,
  30 ps on c1, the same codes): spreads 45.40 / 61.85 / 26.99 / 28.00 / 30.94 ps against
  44.26 / 59.36 / 26.63 / 27.56 / 29.42 ps for the six segments' five measured ones, at 297
  against 632 CPU s. Fix: TMAX 5 ps kept.
- **qec_spread: 7 intervals of one UI.** A 16 ns window holds 32 crossings and 31 intervals.
  Fix: 16.5 ns from 1.5 ns after the segment starts (8 of each UI).
- **The replica path's edges cost 20 CPU minutes a corner** (benches/redges.sp holds the main
  path, both replicas and the psdl; 1,219 CPU s at tt against 7 minutes for edges.sp). Fix in
  part: the main path's edges come from the same deck, so edges.sp no longer runs in a chain.
- **CI ran out of its 7,200 s** on the drawn mux4 with both replicas (stop 11, 2026-12-21): it
  was still in gigdq's spec stage. Causes: the lane, model_check and qec chains each ran
  trim_bits, redges and psdl one after the other (about 30 CPU minutes a corner, psdl 17.5 of
  them, tt: build/psdlprof), model_check ran them too though its model eye is built from pulses
  at the QEC reset codes, the model fault reran the model bench (pulses) at three corners, and
  mux4's configuration waited for gigdq's. Fix: model_check holds the model against a lane at
  the QEC reset codes; step 3's decks run at once (pulses, trim and edges, psdl at each
  polarity, each its own folder and one ngspice thread); psdl.sp runs one polarity a call
  (524 / 525 CPU s at tt against 1,050 for both) and saves only the nodes it reads (469 CPU s);
  the model fault is caught by the ffe bench's deemphasis_zero (7.60 dB against 0.2 at tt, a
  patched copy, 88 CPU s); both configurations run at once; zq_cmp.sp's trials (24 a run, in
  every chain) strobe at 3 ns instead of 30 (the operating point settles the inputs) and read
  8 ns later as before: the same thresholds at tt (+0.024 / -0.317 mV), 27 CPU s against 75.
- **qec_fail at ss_hot after the psdl ran one polarity a call** (clean-clone CI run of 0204099,
  2026-12-21, qec bench): each polarity's sweep now picks its own reference tap, and at ss_hot
  the one-cold sweep ran at tap 6 against the one-hot's 7 (before: both at 7). The model's count
  offset fitted to it is -179.0 ps against -151.9 ps for one-hot, with 5 and 2 of 10 sweep points
  reproduced; the DCD walk ran to code 15 (qec_fail, cause dcd at 15) and the UI spread read
  50.97 ps against 33.94 before. The QEC trims came out as before (20 0 24 22, tap 5); the same
  codes in a worktree (`signoff sim signoff/gigdq.toml qec --corner ss_hot`, build/q_ss0).
  Cause: at ss_hot the sweep's pulses reach f[0] where narrow pulses lose 80 to 27 ps more than
  a wide one in the last coarse units, so the count rises about 2 a ps at pa, four times the
  wide-pulse figures' rate; there tap 6 loses about 5 ps more than tap 7 (pol 1 at tap 7 counts
  within one or two of pol 0 at the same widths, build/new_ss), and an offset alone, at 2.26 ps
  a count, took those 5 ps for 27 between the polarities. Fix: pol 1's sweep at pol 0's tap
  (benches/gigdq.py runs pol 0, then pol 1 with tapsw, beside the edges deck), and a count law
  with a gain below the sweep's widest pulse (model, _psdl_line): 7 and 6 of 9 sweep points
  reproduced at ss_hot, against 2 and 2 by an offset alone; trims 19 0 24 22, dcd 10, tap 5,
  qec_fail 0, UI spread 30.97 ps (by hand: build/new_ss, build/repro/ss_new, build/spread_ss).
  The two psdl decks now run one after the other beside trim_bits and redges: 526 + 512 CPU s
  against 79 + 871 at ss_hot (build/q_ss2), about 90 s more on that step's longest path.
  At tt pol 0's rule stands at a tie between taps 7 and 8 (22.7 ps either way in the CI run):
  by hand it took 8, through signoff with MND at 1.27 u 7 (build/q_tt2), and pol 1 followed.
- **A count law with one gain over the whole line clipped the training at ss_hot.** Fitted to the
  CI run's sweeps (gains 3.87 / 6.19 at ss_hot), it squeezed the line's 64 counts into 25 to 37 ps
  of input width, and the QEC's first passes read clipped counts (cause clipped count, trims 0;
  Icarus on the CI record, build/repro/ss_hot/train1, 2026-12-21). Fix: the gain only below the
  sweep's widest pulse (the knee), the wide-pulse figures above it.
- **The lane deck with a 40 ps time-step ceiling** (the energy run's deck at tt, build/tmax,
  2026-12-21): 6,820 accepted and 1,919 rejected steps against 8,888 and 307 at 10 ps, 5 % fewer
  steps tried, the domains' energies within 0.2 %. Not adopted: the rejected steps cost what the
  longer ones save.
- **pulses.sp and latency.sp carried both idle replicas whole** (benches/tx_fixture.inc), as the
  lane deck did. Fix: their load on the phases alone (qec_rep_in, as in the lane deck). By hand on
  the reference netlists at tt (build/ref, worktrees /work/fx/a before and /work/fx/b after,
  2026-12-22): pulses.sp 287 -> 170 CPU s, the model's eye at ffe 2 374.32 -> 374.34 mV, 0.8400
  UI and 0.7018 UI at 1e-12 both; latency.sp 180 -> 111 CPU s, latency 2.7862 -> 2.7863 ns
  (rise), 2.7759 -> 2.7760 ns (fall).
- **The chain's decks at tt, profiled** (build/cmp/base, 2026-12-22, machine shared; ngspice's
  data rows and `rusage traniter`). Time steps sit at each deck's TMAX, so a deck's cost follows
  its simulated time.

  | deck | CPU s | simulated | rows | read by a figure |
  |---|---|---|---|---|
  | redges.sp | 361 | 2 x 45 ns | 9,641 a run; 33,531 iterations | 16 dcd codes x 4 phases x 2 edges, 2.5 ns a code |
  | psdl.sp pol 0 / pol 1 | 216 / 202 | 9.5 + 24.6 ns each | 2,043 + 5,515 (pol 0) | run 1 to 7.1 ns (last c[31] edge at tt); run 2 all |
  | pulses.sp | 331 | 56 ns | 6,273 | from bit 13 (8 ns of static pad ahead) to 53.8 ns |
  | trim_bits, zq_cmp, zq_slice, xtalk | 31, 12, 8, 1 | | | all |

- **redges.sp: five dcd codes instead of 16.** Each edge is a smooth, convex curve of the code
  (the DCD stage's conductance grows one unit a code); on the 16 codes of build/cmp/base the
  cubic through codes 0, 5, 10, 15 lies within 0.073 ps of every edge and 0.056 ps of every
  rise - fall (bit weights, as trim_bits does it: 2.6 ps and 0.70 ps; not used). First cut: the
  deck read codes 0 5 10 15 (2.5 ns each, the same timing), benches/gigdq.py filled codes 1..14
  on the cubic (the record keeps its 16-code form and says so in edges.replica_source and
  edges.main.source) and now computes rep_dcd_track_ps and rep_pre_track_ps over the 16 filled
  codes (the deck prints pre_rise/pre_fall for it). Measured codes agree with the 16-code deck
  within 0.014 ps.

  | tt, base record with the edges re-measured | before (build/cmp/base) | 0 5 10 15 (build/cmp/cut_edges) | 0 5 8 10 15 (build/cmp/e5_tt) |
  |---|---|---|---|
  | redges CPU s / iterations | 361 / 33,531 | 113 / 10,724 | 148 / 12,951 (3 runs beside it) |
  | QEC + DCD, 30 ps on c1: t0 t1 t2 t3 / dcd / tap | 32 0 37 35 / 10 / 7 | the same | the same |
  | QEC + DCD, no skew (ffe 2) | 0 6 4 3 / 10 / 7 | the same | the same |
  | model 1010 UIs at the skewed codes (ps) | 491.43 507.43 490.95 510.19 | 491.43 507.43 490.96 510.19 | 491.43 507.43 490.95 510.19 |
  | model_ui_spread_1010_ps | 19.238 | 19.228 | 19.238 |
  | rep_dcd_track_ps / rep_pre_track_ps | 8.210 / 4.644 | 8.214 / 4.644 | 8.214 / 4.644 |

  At ss_hot the 16-code deck (build/cmp/old_ss_hot/redges16, 360 CPU s) and the five-code deck
  (build/cmp/e5_ss, 139 CPU s) give the same codes on the new chain's record (19 0 23 22, dcd 10,
  tap 5 with 30 ps on c1; 0 5 4 2, dcd 10 without skew), model_ui_spread_1010_ps 23.933 against
  23.913, rep_dcd_track_ps 12.69 against 12.70. At ff_cold the skewed case is a tie: the 16-code
  deck (build/cmp/old_ff_cold/redges16, 385 CPU s) trains to 43 0 45 45 (spread 8.88 ps), the
  four-code fill to 43 0 46 46 (8.33 ps; build/cmp/swap_ff_cold, build/cmp/fill_ff_*); the
  16-code figures filled from 0 5 10 15 but exact at 8, the QEC training's code (dcd at reset),
  give 45 45 again, so the deck now reads code 8 too (17.5 ns a pattern). On its own run
  (build/cmp/e5_ff, 148 CPU s) it reads 43 0 46 46 (8.33 ps) with its measured codes within
  0.010 ps of the 16-code deck's: that 0.01 ps, not the fill, tips the tie; no-skew codes (0 5 2
  2, dcd 10), tap 8 and rep_dcd_track (4.40 against 4.38 ps) as before. Adopted; the tie at
  ff_cold stays open (one trim code, about 0.8 ps, on c2 and c3 for 0.01 ps of edge).
- **psdl.sp: the sweep period's tail from 0.3 ns to 0.05 ns, not adopted.** The margin for a
  pulse to die before the next clear is the pulse's own width plus nine stage delays beyond
  the predicted count, so the tail looked spare (run 2: 5,036 rows against 5,515, pol 0 197 CPU s
  against 216). But the line remembers the period: pol 0's second sweep point (511.6 ps) read 36
  against 34, psdl_missing 6 against 5, the fitted gains 1.52 / 1.49 against 1.57 / 1.34, and
  with 30 ps on c1 the trims moved to 30 0 35 33 (dcd 10, tap 7; no-skew codes, FFE and eyes
  unchanged; model_ui_spread_1010_ps 19.53 against 19.24; build/cmp/cut_psdl against
  build/cmp/base). The tail stays 0.3 ns. Open: the slow node behind this memory (with the
  first-pulse effect in "Pulse-shrinking line").
- **psdl.sp: run 1 ran 2.3 ns past its last edge.** Its last read edge is c[31]'s trailing
  one (7.13 ns at tt), and the run went on to 9.5 ns. Fix: `stop when` c[31] rises, then when it
  falls again, and `resume` to 50 ps after (9.5 ns at most); every later edge of the run is
  unread. All 146 figures of each polarity equal build/cmp/base's (build/cmp/stop_p0 for pol 0;
  build/cmp/final/psdl_p1 for pol 1); run 1 ends at 7.18 ns at tt. Adopted. psdl.sp stays the
  chain's largest cost (run 2 is about 70 % of it; its period is not cut, above).
- **pulses.sp: the first lone 1 at bit 8 instead of 16.** The RX pad stands at 0.49981 V, flat
  to 0.01 mV, from 0 to 13 ns in build/cmp/base: the two leading words of zeros were read only
  for v_lo over bits 13..15. Fix: one word of zeros (the first 1 leaves at 9 ns, the clocks
  running from 1 ns, ld from 3 ns), lone 1s at 8 17 26 35, ones from 44, lone 0s at 52 61 70
  79, 11 words, transient 52 ns (the same 2.2 ns after the last cut window at tt). Pulses within
  0.30 mV (hot, of 491 mV), 0.05 mV (cold), t_flight 1310 ps and v_lo as before, v_hi 0.05 mV
  lower (build/cmp/cut_pulses). Adopted, then taken back: at ss_hot the lead-in is not settled
  by bit 8, and the model's eye there fell from 354.79 to 341.09 mV (0.854 to 0.860 UI, 0.7306
  to 0.7272 UI at 1e-12; the model bench by hand on the reference netlists, /work/fx/o before,
  /work/fx/n after, 2026-12-22); in the CI run of 7db61a6 the model rows at ss_hot read 7.67 %
  height error against 4.50 before. With the old stream (first 1 at bit 16, 56 ns) and one slice
  of m = 24: 354.83 mV, 0.854 UI, 0.7299 UI at 1e-12 (/work/fx/p1), with the stream of bit 8
  and the four segments 341.09 mV (/work/fx/p2): the stream alone moved it. The stream is back
  at bit 16 and 56 ns.
- **pulses.sp: the ffe-0 driver as one slice of m = 24.** At ffe 0 sst_drv's four segments (17,
  1, 2, 4 slices) see the same inputs and sel at 0 V: one sst_slice of m = 24 is the same
  circuit, as benches/latency.sp already has it (its note that the pulse deck keeps the four
  segments is corrected), with 192 of about 1,900 transistors fewer. Pulses within 0.002 mV of
  the four-segment deck (build/cmp/cut_pulses2 against build/cmp/cut_pulses). Adopted. Open: the
  two idle replicas and psdl_sel in tx_fixture.inc (about a third of the deck's transistors;
  they load the phases as in the lane, so they stay) and the 4.5 ns pulse spacing, which the
  channel's tail sets.

  | tt, base record with the pulses re-measured | before (build/cmp/base) | bit 8 (build/cmp/cut_pulses) | and m = 24 (build/cmp/cut_pulses2) |
  |---|---|---|---|
  | pulses CPU s / rows | 331 / 6,273 | 298 / 5,825 | 258 / 5,825 |
  | codes (30 ps on c1; no skew) and FFE pick | 32 0 37 35 / 10; 0 6 4 3 / 10; ffe 2 | the same | the same |
  | model_ui_spread_1010_ps | 19.238 | 19.238 | 19.238 |
  | model pattern eye (mV, UI) | 374.41, 0.840 | 374.32, 0.840 | 374.32, 0.840 |
  | statistical eye at 1e-12 (UI) | 0.7020 | 0.7018 | 0.7018 |

- **The chain at tt after the adopted cuts** (the machine shared by other workers: CPU seconds
  are loose, so the counts stand beside them; the unchanged decks zq_slice, zq_cmp, trim_bits and
  xtalk read 52 / 46 / 66 CPU s in the three runs):

  | deck | before (build/cmp/base) | four codes (build/cmp/final2) | five codes (build/cmp/final3) |
  |---|---|---|---|
  | redges.sp CPU s (rows a pattern) | 361 (9,641) | 125 (3,209) | 161 (3,739) |
  | psdl.sp pol 0 + pol 1 CPU s (run 1 end) | 216 + 202 (9.5 ns) | 209 + 196 (7.18 ns) | 230 + 217 (7.18 ns) |
  | pulses.sp CPU s (rows) | 331 (6,273) | 260 (5,825) | 295 (5,825) |
  | the four unchanged decks CPU s | 52 | 46 | 66 |
  | chain CPU s | 1,160 (19.3 min) | 837 (14.0 min) | 970 (16.2 min) |

  In all three: trims 32 0 37 35, dcd 10, tap 7 with 30 ps on c1; 0 6 4 3, dcd 10 without skew;
  ffe 2; eye 374.32 mV (374.41 before), 0.840 UI, statistical 0.7018 UI (0.7020 before);
  model_ui_spread_1010_ps 19.238 (19.228 in final2); rep_dcd_track_ps 8.214 (8.210 before);
  the psdl rows unchanged (stage 2.300 / 1.940 ps, tap step 45.361 ps, span margin 29.482 ps,
  monotonic 1, missing 5). After the cuts at ss_hot (build/cmp/new_ss, four codes): 882 CPU s;
  at ff_cold (build/cmp/new_ff, four codes): 861 CPU s.

## Mismatch runs (zq_cmp_mc, rep_mm, dly_mm; tt, fixed seeds)
- **zq_cmp offset before swap: 3 sigma of -8.8 / +9.2 mV against +-4.8 mV** (one code step at
  balance; sigma 3.0 mV over 20 samples, build/mc/final_zq). Cause: the preamp pair MA1 / MA2,
  8 / 0.5 um (4 um2 each). The kit gives 3.9 mV um of Vt mismatch, so 1.95 mV a device and
  2.8 mV for the pair, which is the sigma measured. The swap still works: the mean of the two
  thresholds stays within -1.5 / +1.4 mV at 3 sigma, about 0.5 % of impedance (zq_cmp_swap met).
  The cost is each swap's code, which can sit up to two codes from balance. That spends range
  (the trained codes are 9 to 26 of 0..31 at the crossed corners) and lets uneven steps into the
  average. Fix: a 16 / 1 um pair (four times the area, sigma about 1.4 mV, 3 sigma about 4.2 mV).
  A pair of that size settles slowly, which suits one strobe in 128 ns. The other way: judge
  zq_cmp by the swap residual alone (zq_cmp_swap) and drop the row.
- **zq_cmp's 16 / 1 um pair: 3 sigma -5.96 / +6.13 mV** (sigma 2.01 mV, 20 samples at tt,
  `signoff sim signoff/gigdq.toml zq_cmp_mc`, build/zqmc in a worktree, 2026-12-21). The pair's
  own sigma fell to 1.37 mV as predicted; with mismatch on one group at a time (12 seeds), the
  latch M0..M10 gave 0.96 mV at the input (preamp gain 6.7) and the RT / RB divider about
  0.5 mV. Fix: 48 / 1.5 um in 8 fingers (0.46 mV a device, W/L 32 lifts the gain to 8.0):
  -4.38 / +4.45 mV (sigma 1.47, build/zqmc2; zq_cmp_swap -1.57 / +1.39 mV); the zq bench at
  the three corners keeps codes 16 / 17, 26 / 25, 9 / 11, zq_fail 0, both loop flags 1, chords
  39.82 / 39.16, 39.51 / 39.08, 39.55 / 38.95 ohm (build/zq_C); every trial at ss_hot reads cmp
  at a rail 8 ns after the strobe (the latch resolves in 0.53 to 0.57 ns 0.024 mV from the
  threshold). The margin is 0.35 mV: the latch (about 0.8 mV), the pair (0.64) and the divider
  (about 0.5) remain.
- **QEC replicas A and B: 3 sigma 18.1 ps against 1 ps** (worst UI of A less B width at psdl's
  input; the UIs have sigma 4.4 to 8.2 ps; 12 samples, build/mc/final_rep). Cause: MOS mismatch
  alone. The resistors and capacitors add 0.000 ps. Two parts of the MOS mismatch give 3 to 6 ps
  each in three samples (build/mc/hand/repa): Vt and mobility, and the kit's W and L draw of
  each instance. The L draw is 2 nm at any area, 1.5 % of 0.13 um, so wider devices do not
  remove it. Most of the error is already there at the mux4 outputs (rep_ab_mux_ps mean
  7.3 ps). Each replica has its own mux4, with phase buffers, trims and window gates of its own,
  so its per-phase random delay is as large as the error that QEC removes. The main mux4 has
  its own too. The replicas therefore measure their own mismatch, and the main path's (about
  5 ps sigma a UI) stays in the UI spread after training. No sizing alone reaches 1 ps: that
  needs about 0.25 ps sigma a UI. Fix: first find the stages that dominate (the same bench with
  mm_ok = 0 outside one block). If the trimmed phase buffers dominate, drive the replicas'
  windows from the main mux4's ct / cb, so that those delays are common to all three paths.
  Whatever stays separate (window gates, predrv_rep, pform) gets long-L devices.
- **phase_dly: 3 sigma 45.3 ps against 3 ps** (largest less smallest of the four delays at codes
  18 and 31; sigma 9.2 ps, mean 17.7 ps; 34.3 ps at code 18 alone; 15 samples,
  build/mc/final_dly). Cause: mostly the 2 x 0.5 um rhigh series resistor (1 um2; kit rhigh:
  5 % sheet, 10 nm on w and l). With only resistor and capacitor mismatch the range is 6.8 /
  19.0 / 23.6 ps; with only MOS mismatch, 7.1 / 3.3 / 2.7 ps, from the restoring inverters
  switching on the slow RC ramp (seeds 1 to 3, build/mc/hand/dly). QEC removes this mismatch,
  because phase_dly feeds mux4 and both replicas, but it takes trim range: 45 ps plus the
  30 ps skew case is more than the 36 ps range. Fix: the same resistance in much more area
  (rppd, whose sheet mismatch is about a third of rhigh's, as in zq_cmp), and 0.5 um L on
  MNr / MPr. Then rerun dly_mm; the nominal launch_mismatch row (dly.sp) does not see any of
  this.

- **rppd for R fails range and step together at the locked corners** (v7: rppd 8 x 20 um,
  0.66 kohm; build/hand in a worktree/v7): range 164.3 ps at ff_cold with the largest step 11.42 ps at
  ss_hot; the largest step at ss_hot over the range at ff_cold is 0.0695 against the 12/180 =
  0.0667 the two rows allow, so no unit size meets both (v6 the same: 13.09 ps step at ss_hot).
  Cause: rppd's +170 ppm/K adds to its wcs sheet at 125 C (R 1.12 of typ at ss_hot, 0.89 at
  ff_cold), where rhigh's -2300 ppm/K cancels its wcs (0.99 / 0.87). Fix: rhigh, much wider and
  longer (30 x 16.2 um), which keeps the cancellation; rppd stays the answer for the crossed
  corners (crossed_phase_dly) only with a smaller spread elsewhere (MIM, or a mixed
  rppd + rhigh string).
- **0.5 um L on the restore made it worse, not better** (v1, v2: MNr 4 u / MPr 11 u at 0.5 um;
  build/hand in a worktree/v2): MOS-only sigma a cell 1.9 ps at code 31, of which the restore alone 2.3 ps
  and the output inverter 1.5 ps. Cause: at 0.5 um the restore drives the output inverter's
  50 um of gate slowly, and a slow e edge turns drive mismatch into delay; the offsets are
  the same at codes 18 and 31, so they come from stage delays, not from the slope at x.
- **a buffer chain after a 0.5 um restore was worse still** (v3: restore, 4/1.5 u, 13/5 u,
  output; build/hand in a worktree/v3): MOS-only sigma 2.6 ps, base delay 231 ps. Cause: two more 50 ps
  stages of small 0.13 um devices, each with its own Vt and 2 nm L draw. Fix: one restore of
  0.25 um L and 9 um2 that drives the output inverter directly (sigma 1.4 / 1.7 ps at codes
  18 / 31, v5).
- **the remaining MOS mismatch does not reach 3 ps**: sigma a cell must be <= 0.64 ps for 3 ps
  at 3 sigma of the four cells' spread, and the restore's static threshold (1.3 mV sigma at
  26/10 u, 0.25 um; build/hand in a worktree/vm) is only 0.5 ps of it; the rest is the drive of the restore
  and output stages on a 250 ps ramp. Open: fewer, faster stages after x with large-area
  devices, or the delay split over several shorter RC stages.
- **MIM units with m = 16 are drawn as one device to the model**: the kit draws one mismatch
  sample an instance (1 %um, 0.33 % for a 3.05 um unit), whatever m, so bit 4 has the mismatch
  of one unit, not of 16 (cap-only sigma 0.45 to 0.5 ps a cell; build/hand in a worktree/v2 mm_cap). Silicon
  averages the units; drawing each bit's units as their own array elements would show it.
- **v10 (in the tree) misses launch_mismatch at tt and ss_hot and its duty error is 4.8 %**
  (signoff: 4.6 / 13.2 / 2.93 ps, duty error 4.79 / 4.71 / 3.78 % at tt / ss_hot / ff_cold;
  build/dly_tt, build/dly_ss_hot, build/dly_ff_cold). Duty: the 26 / 10 u restore at 0.25 um
  switches at 0.546 V, not at 0.6 V (build/hand in a worktree/vm), and x now ramps 1.7 times slower
  (R 0.74 kohm, more gate on x), so rise and fall differ. Mismatch: it grows with the longest
  delay (407 ps at tt, 469 at ss_hot; 486 ps and 9.6 ps with the threshold mended,
  build/dly_tt_n5). The cause is not confirmed, probably phase 3 read near the bench's next
  code change, as at ss_cold in doc/crossed_corners.md.
  Fix tried: MNr 5 u (threshold 0.600 V, v12). It brings the duty error to 1.33 % at tt, but the largest
  step becomes 12.097 ps at tt (build/dly_tt_n5) and 14.16 ps at ss_hot (hand, range 212.3 at
  ff_cold), so the step row and the duty cannot both be met.
  Open: less base delay and a threshold at VDD/2 together, e.g. a smaller restore after a
  short RC, or the delay split over two RC stages.
- **phase_dly with rhigh 30 x 16.2 um and 26 / 10 um restores at 0.25 um, not adopted**
  (`signoff sim signoff/gigdq.toml dly` and `dly_mm` on the schematic, build/dly_C and
  build/dlymm in a worktree, 2026-12-21): dly_mm 9.39 ps at 3 sigma (sigma 1.92) against 45.31,
  range 222.5 / 252.1 / 181.2 ps, largest step 9.80 / 11.70 / 7.24 ps, clkdiv_ld_delay at ss_hot
  147.5 ps (150.7 before); but launch_mismatch 4.6 / 13.2 / 2.93 ps at tt / ss_hot / ff_cold
  against 3 (0.6 before at tt), duty error 4.79 / 4.71 / 3.78 % (0.74 % before at tt) and the
  base delay 185 ps against 101. Cause: the restore switches at 0.546 V on the slower ramp (a
  5 um NMOS puts it at 0.600 V and duty at 1.33 %, but the largest step at tt becomes 12.10 ps),
  and the nominal mismatch grows with the longest delay (phase 3 read near the bench's next code
  change, not confirmed). Kept: the drawn phase_dly as it was. Next: the delay over several
  shorter RC stages with large-area devices after each.

- **dly_mm re-parsed its deck for each code** (`alterparam` and `reset` for codes 18 and 31).
  Fix: the code's bit sources set by `alter`, with KLU: the 15 samples' dly_mm_18, dly_mm_31 and
  dly_mm figures at tt all the same as before (3 sigma 45.31 ps), 2.20 against 2.43 CPU min
  (build/m/x.dly_mm against build/m/s.dly_mm, 2026-12-22).

## Crossed corners (doc/crossed_corners.md)
- **phase_dly misses range and step at the crossings** (benches/crossed.py dly, 2026-12-21):
  range 138.2 ps at ff_hot_low and 166.6 at ss_resbcs (>= 180), largest step 18.76 ps at ss_cold
  and 12.58 at ff_reswcs (<= 12). Cause: the step is rhigh times a MIM unit, and rhigh's corner
  (+-25 %) and temperature (TC1 -2300 ppm/K) add at the crossings where the locked corners set
  them against each other (R C 0.54 to 1.60 of typ, against 0.79 to 1.09); no unit size meets
  both rows with a 5-bit code. Fix: open (proposed: rppd, TC1 +170 ppm/K, then re-centre the
  unit; a sixth code bit if that is not enough).
- **dly bench reads phase 3 after the next code at ss_cold.** mismatch 57.1 ps, step_min
  -6.0 ps, duty error 3.9 %: codes change at 4n + 1.97 ns, and a 520 ps delay puts c3o's rise
  after the next change. Cause: the bench's code period, not the cells (phases 0 to 2 agree
  within 2 ps). Fix: open (a later code change or a longer code period).
- **dqs_rx skew and duty at the crossings:** skew 6.07 ps at ss_cold and 7.44 at ff_hot_low
  (<= 5, met at the locked corners), duty error 4.93 % at ss_cold. Cause: at -40 C with ss MOS
  the falling-current diode node makes oa fall 43 ps later than it rises; at ff, 125 C, 1.14 V
  the output inverters' fall and rise part by 8 ps. Fix: open, with the dqs_rx redesign.
- **clkdiv c0-to-ld 152.7 ps at ss_resbcs** (150.7 at ss_hot): phase_dly's rhigh at bcs and
  125 C loads c0 with more of its MIM units. Fix: clkdiv's slave gate at2 3.2u / 4u (see clkdiv
  above): 147.16 ps at ss_resbcs, 135.30 / 101.04 / 76.15 at ss_cold / ff_hot_low / ff_reswcs
  (`python3 benches/crossed.py clk`, build/plain/clk/CORNER-crossed, 2026-12-21).
- **An ngspice note split a figure line.** "Starting dynamic gmin stepping" (stderr) landed
  inside zq_slice's pd_chord_12 line at ss_cold, so the log's parser lost that chord. Fix: the
  figure read from the log by hand; the crossed table marks it.

## mux4 layout (layout/mux4.tcl)
- **The script's `port` procedure replaced Magic's own.** The labelling step recursed with the
  wrong arguments. Cause: Magic's `port make` is a Tcl command of the same name. Fix: the
  script's procedure is `pin`.
- **Metal2 minimum area (M2.d, 0.144 um2) at 54 lone via pads** (rail jumpers, one-gate
  tracks): a 0.3 um pad is 0.09 um2. Fix: rail pads 0.3 x 0.6 um, strap pads 0.6 x 0.6 um, and
  every M2 track at least 0.7 um long.
- **q0..q3 shorted to en at LVS.** The en column reached window row q on its M4 line and also on
  its M2 channel track, which then ran under the four data inverters' gate pads on the same
  track. Fix: a column lands on a row's M4 lines where the net has them, else on its channel track.
- **ct and cb at 25 to 48 fF of wiring** (the schematic estimates 10 fF): eight M4 lines a
  window row, all as long as the row, at 0.55 um pitch, ct_k beside ct_k+1 and cb_k. Fix: ct and
  cb on M5 columns over their own window, M4 only from a column to the gate it feeds, ct and cb
  lines 2.2 um apart in the trim rows: 16.5 to 19.7 fF (extraction of 2026-12-21, before the
  estimated loads were removed).
- **The extracted rail-first mux4 cost 636 devices** (about 150 in the schematic): every device
  in 2 um fingers, each finger one extracted MOS; the trim bench took over 25 minutes a corner.
  Fix (window-decoded redraw): one finger a device up to 16 um (the stacks' pMOS), two where a
  row's zone is lower (MN1, MS5, MC5); stack middles left as uncontacted shared diffusion:
  200 devices (extraction of 2026-12-21, `signoff extract`, build/layout2/ex/mux4.spice).
- **Port labels moved from metal2 to via1** (37 of them, en from metal3 to via2): each label sat
  on its track's first via pad, and Magic attaches a label there to the via. Fix: every port
  label half a strip pitch along its track or column, clear of the pad.
- **Trim not monotonic on the first redraw (0900a4e):** steps down to -1.83 ps at code 32 (tt)
  and -2.72 ps (ss_hot), over codes 0 to 44 and 0 to 42 (signoff run signoff/mux4.toml, stopped
  at 8 minutes, build/layout2/full, 2026-12-21). Cause: the rows' zones had grown to 7 and 9 um
  for single fingers, and every k_i ran from a switch at the zone's far side over a 10 um M3
  jumper to a cap at the top of the pMOS zone: 2.5 to 3.5 fF of wire on each k_i, the same for
  every bit, which the schematic's binary cap fit does not hold. Fix: switches and caps drawn
  against the channel, k_i on a track at the nMOS zone's top: 1.1 to 2.8 fF.
- **ct_k to cb_k coupling 6.0 to 8.4 fF** on the first redraw (their M5 columns 0.77 um apart
  over the cell's height), cb2 and cb3 late in the split. Fix: the columns 5 pitches (2.55 um)
  apart, each on a point of its own decode-row track: coupling 2.2 to 3.0 fF, ct 15.6 to 21.1 fF,
  cb 16.1 to 19.2 fF (extraction of 72653ac, `signoff extract`).
- **Trim bits short of binary on the extracted bank (72653ac).** A fit to the 64-code curves
  (bit weights, one term per adjacent pair of bits, a cubic in their sum; rms 0.003 to 0.011 ps)
  showed, beside each k_i's own wire, two loads the schematic fit did not hold: each switch's
  channel adds to its bit, and k_i couples 0.32 fF to its neighbour k_i+1, which a lone bit sees
  (the neighbour floats on its cap) and two bits on together lose. Pair terms -0.19 to -0.31 ps
  at ff_cold, -0.35 to -0.63 ps at ss_hot; with them the curve cannot reach 36 ps at ff_cold
  with every step under 1.3 ps at ss_hot. Fix: switches of bits 1 to 5 in two fingers, k_i on
  the middle strip (each bit 3 pitches wide): coupling 0.17 fF, pair terms -0.14 to -0.20 ps at
  ff_cold (scratch runs build/trimfit/it1 to it6, codes deck, 2026-12-21).
- **Bit 0 stuck at 1.27 ps a step at ss_hot at the kit's least cap (0.3 um)**, 1.31 ps mid-curve
  where the delay's slope is 3 % steeper (it3): k_0's wire, its switch and the coupling to the
  floating k_1 made most of the LSB. A second finger on bit 0 to space it off made it heavier
  (1.72 ps with 0.42 um, it1). Fix: bit 0 drawn last, beside bit 5 (its k neighbour 4 pitches
  off, 0.14 fF) and beside x's jumper (0.49 fF to x, shorted once the bit is on): its weight
  0.96 ps at 0.3 um; caps then refitted, 0.635 / 1.045 / 2.715 / 5.7 / 11.64 / 23.505 um.
  Codes deck on the extraction (it6): range 37.15 ps at ff_cold, largest step 1.26 ps at
  ss_hot (fit over all 64 codes), smallest 0.39 / 0.75 ps. The bank is 5.1 um wider (cell
  44.97 x 130 um), 224 extracted devices, ct and cb 0.3 to 0.5 fF more wire.
  Trim deck on the extraction of cd93774 (signoff run signoff/mux4.toml, build/trimfit/full,
  2026-12-21): range 48.42 / 67.72 / 37.15 ps, largest step 0.91 / 1.28 / 0.70 ps, smallest
  0.50 / 0.76 / 0.39 ps, monotonic at tt / ss_hot / ff_cold; code 0 0.5 to 0.7 ps later.

## QEC replicas (predrv_rep, qec)
- **A one-slice predriver copy read 4.9 ps more rise/fall skew than predrv at code 0 (tt),
  1.0 ps at code 15.** predrv's stages 1 to 3 with the output stage cut to 1/20 for one slice:
  n3 then carried a twentieth of its load, so n3's edges, and how n2's trimmed edges pass on,
  changed with the code. Fix: dummy gates on n3 (the other 95 % of the output stage, sources on
  their rails): within 0.55 / 0.25 / 0.43 ps of predrv into sst_drv over the 16 codes at tt /
  ss_hot / ff_cold (scratch bench, both driven by predrv.sp's data driver, 2026-12-21).
- **The edge bench with the whole psdl behind the replicas took 894 s for one pattern** (edges.sp:
  about 180 s). Cause: the line's 1300 devices and 190 rppd bodies are evaluated at every time
  step, busy or idle, with a 1 ns square wave through all its stages when the replica is selected.
  Fix: redges.sp loads pa and pb with psdl's input mux (psdl_sel), their only load inside psdl;
  the replica not read is held low and selected.
- **ct0 shorted to ct1 and cb0 to cb1 at LVS** once the trim rows stood two abreast: ct0's and
  cb0's M4 lines run the whole width (their windows are at both ends), on the same channel
  tracks as the left-hand row's ct1 and cb1 lines. Fix: the left-hand rows' lines on tracks 0
  and 4, the right-hand rows' on 2 and 6.
- **predrv_rep 10 to 11 ps slower than predrv at ss_hot, tracking 1.56 ps in the chain.** The
  1/20 output stage had been sized for one slice input and a guessed pulse former; the real
  pform (a 2/4 um NAND2) adds about half a slice input. Fix: one of predrv's 16 output fingers
  (8/4 um) and 15 dummy fingers: 0.19 / 0.52 / 0.18 ps from predrv over the 16 codes at tt /
  ss_hot / ff_cold (scratch bench with the real pform, 2026-12-21).
- **redges cost 964 CPU s at tt**, run 12 times in CI (two 52.5 ns transients for replica A and
  the main path, two 7.5 ns for B; plain run build/plain/redges/tt-redges2ref, 2026-12-21).
  Cause: TMAX 5 ps sets every time point (1,277 in 6 ns, none rejected), so the cost follows the
  simulated time; B's runs repeat A's netlist (rep_ab_mismatch 0.000 ps); each code took six
  windows. Tried on 6 ns: TMAX 10 ps, half the points, pa's crossing 0.9 ps off; trtol 1 with
  TMAX 10 or 20 ps, more CPU than TMAX 5 ps (rejected points); phases from B-sources, 7 % more.
  Fix: B's runs dropped, B kept as the phases' third mux4 with its data low (its out still, so
  its predrv_rep, slice input and pform left out); five windows a code, the step in the unread
  one: 2 x 45 ns, 618 and 714 CPU s at tt (two runs, build/redges2/v1 and
  build/plain/redges/tt-redges2, on a loaded machine), all 256 edge figures within 0.01 ps of
  the old deck's; 607 / 673 s at ss_hot / ff_cold, phases K and K+2 alike within 0.01 ps, so
  the windows beside a step read as the middle ones. Six CPU minutes not met: four windows a code would put the
  step between two read edges, which sit 300 (ff_cold) to 580 ps (ss_hot) after c'_K, a spread
  wider than the quiet time between two windows' predriver edges.

- **The `qec` level no deck could use.** spice/qec.spice's `qec` subcircuit (both replicas and
  psdl) read replica A's nodes near 0 V in a scratch check while qec_rep alone worked, and
  nothing instanced it: the lane, spread, pulse and latency decks instance qec_rep, qec_rep_in
  and psdl themselves. Removed (issue 16, item 2); the pending line qec_level with it.

## Pulse-shrinking line (psdl, pform)
- **Fine stages shrank 3.7 ps at tt, not 2.** The stage node carries about 11 fF (next stage's
  gates, drains, the latch's set device), not the 3.5 fF first assumed, and the shrink grew
  2.5 times from rppd 0.5 x 0.5 u to 0.5 x 0.7 u. Fix: rppd 1 x 0.75 u (about 0.26 kohm).
- **Stages A and B alternated 4.1 and -0.4 ps.** With 1 u NMOS and 2 u PMOS the falling path was
  2.3 ps slower than the rising one in the stage's own context, added to A and taken from B.
  Fix: NMOS 1.27 u; A and B within 0.3 ps at tt and ss_hot, 0.5 ps at ff_cold.
- **The first and last units of each line differed.** The first coarse unit, driven by the
  NOR2's fast edge, lost 23 ps against 38; the last, unloaded, 32; the first fine stage -2.3 ps.
  Fix: a lead-in coarse unit (xcp), a dummy unit on c[31] (xcd) and a lead-in fine pair (xfp).
- **A pass-gate tap tree loaded the chain by the tap code** (the even or odd taps' gates on,
  0.4 ps a unit), and with inverter buffers on the taps it lost 46 ps in the buffer and killed
  110 ps pulses. Fix: NAND2-NAND2 muxes, data on the grounded device of each stack, the output
  pull-down as two mirrored stacks, so a and b paths match and inputs see gate loads only.
- **Two-stage coarse units turned pulses under about 110 ps into runts** (time constant about
  29 ps at each rppd node). Fix, first pass: four inverters a unit, rppd 0.5 x 2.4 u each (45 ps
  a tap at tt). Still open: pulses under about 150 ps at the selected tap lose 5 to 15 ps more
  than wide ones in the last units, so the count against width bends at the low end.
- **pform widened one-hot pulses by 42 ps and narrowed one-cold ones as much.** Its NAND2's 2 u
  PMOS against 4 u series NMOS and a 6 u / 3 u output stage both delayed the falling output edge.
  Fix: PMOS 3.2 u, output NMOS 3.8 u: pa widths of the two polarities within 1 ps at tt.
- **Bench cost.** About 1450 devices are evaluated at every time step; 15 s a simulated ns
  without KLU, 9 with it on a quiet machine, 17 to 19 under load. A count needs its pulse to die
  in the line before the next clear, so each sweep point costs a fine-line traversal. Fix, first
  pass: one wide pulse a polarity reads every tap and stage width; ten sweep points, clear and
  read times from that run's delays.
- **Control-language traps.** `gt` is an operator and `i`, `j` are not free vector names:
  expressions with them failed and left the counts at 0. Fix: names g0l, g0t, ip, jp.
  Vectors first made after a `tran` are gone after the next one: made before any run.
- **Stage-B latches never cleared at tt.** The clr buffer's first inverter (1 u / 0.5 u) drove
  the 32 clear PMOS on clrbi (about 30 fF) down to only 0.35 V in the 200 ps clear, so every
  odd therm bit beyond the pulse read 1 (sweep at tt: 319 bubbles; ff_cold: 3). Fix: 4 u / 2 u;
  all 64 latches, started set, read 0 after one clear at tt (scratch deck, 2026-12-21).
- **The first pulse after the operating point reads low** (sweep: 10 against 32 at tt, 32
  against 42 at ff_cold, true thermometer lengths). Cause not found yet; open.
- **trim_range gave no value on the extracted mux4** (signoff run signoff/mux4.toml,
  2026-12-21 05:32): 64 transients a corner, three corners at once on a shared machine, stood
  at code 42 of 64 when signoff's 30-minute time-out struck. Cause: the bench's length on the
  extracted netlist (474 fF of wiring over about 700 capacitors), not a failed measure. Fix:
  `minutes = 90` on mux4.toml's trim bench.
- **rep_dcd_track 12.5 / 18.7 / 7.8 ps at tt / ss_hot / ff_cold against 2** (redges.sp in plain
  ngspice on the schematics, 2026-12-21; predrv_rep's own share 0.29 / 0.69 / 0.08 ps). Cause: the
  pulse former's rise/fall difference; its first draft (2 um NAND2 pull-ups) read 42 ps the
  other way. Fix: open, in pform.
- **redges under signoff: unknown subckt psdl_sel.** A deck gets only the netlists of the cells
  it names; psdl_sel rides inside psdl.spice. Open: psdl's input mux as a listed cell, or the
  whole psdl in the deck (about twice the cost).
- **The project's trim rows on the extracted mux4** (signoff run signoff/mux4.toml, started
  06:14, trim deck): range 41.74 / 60.50 / 31.46 ps at tt / ss_hot / ff_cold (F7 asks 36; the
  locked 30.1 holds), largest step 1.06 / 1.50 / 0.80 ps (1.3), monotonic 0 / 1 / 1 (smallest
  step -0.013 ps at tt). Cause: the caps were set from the bits' weights on the schematic with
  estimated loads; the drawn bank adds about 15 fF of wire on x and its own load on each k node.
  Fix: open (the cap widths from the extracted bits' weights, then the script's bank table).
- **The first pulse after the operating point, cause narrowed.** Same pa width (556 ps at tt,
  tap 8), the first pulse reached f[0] at 104.7 ps and the next at 152.2 ps (count 12 against
  32; psdl2 scratch deck, build/psdl2/new/tt, 2026-12-21); from the second pulse on the direct
  loss pa to f[0] matches run 1's wide-pulse tap loss within 1.5 ps. So the extra 47 ps are lost
  between pa and f[0], not in the latches or the clear; the node is not found yet. Fix in the
  bench: a warm-up pulse as wide as the first point, read and printed (psdl_warm_*), kept out
  of the sweep. Open in the circuit.
- **Odd counts missing at tt** (sweep at tap 8, 1 ps steps: 32 32 34 34 36 36 38 38, old and new
  deck alike; psdl_missing 2). A pulse at the end of its life dies in an A stage (rppd in the
  pull-down), so the count moves by a pair, about 4.4 ps of input width a step instead of 2.2.
  Open: A and B stages' shrink for the last, narrow pulses, or the A latch's set threshold.
- **Narrow pulses lose more in the coarse line.** Pulses under about 150 ps at the selected tap
  lose 5 to 15 ps more than wide ones in the last units; at tt the sweep's width at f[0] grows
  1.7 ps for each ps at pa. The count against width bends at its low end; the sweep's dead
  width carries it into the model. Open.
- **Bench cost, second pass.** The line behind the polarity stage carries the same 1-in-0 pulse
  at either polarity: at tt the direct pol-1 run gave stage shrinks within 0.12 ps of pol 0's
  and tap losses 1.28 +- 0.04 ps above them (ff_cold: 0.30 ps, -1.47 +- 0.08 ps). Fix: one wide
  pulse run (pol 0); pol 1's stages are pol 0's and its taps pol 0's plus psdl_pol_ps, the two
  sweeps' difference of loss from pa to c[0]; seven sweep points after the warm-up; 0.05 ns
  tail a period instead of 0.3.
- **The two bench fixes above are not in benches/psdl.sp yet.** They stand in the scratch deck
  build/psdl2/new/psdl.sp (tt, 2026-12-21: 730 CPU s against about 1200): its pol-1 sweep took
  pol 0's source widths, reached pa 30 ps narrower (526 against 556 ps; pform), died before
  f[0] and read count 0 at every point. Open: aim pol 1's widths by its own pa width (a short
  pol-1 run of the wide pulse's edges at pa), then move the deck over.
- **The warm-up pulse in benches/psdl.sp.** One pulse as wide as the first sweep point ahead of
  the sweep, read and printed (psdl_warm_width_pP_ps, psdl_warm_count_pP), kept out of it; nine
  sweep points after it, so run 2 keeps its ten periods: 511 / 517 CPU s at ss_hot against
  520 / 514 (build/new_ss, build/q_ss0). Pol 0's warm-up pulse reads 12 / 0 / 32 at tt / ss_hot
  / ff_cold, and the first sweep point after it 32 / 0 / 40 (the old first points: 12 / 0 / 32);
  at ss_hot the second pulse read 2 and now reads 4. The one-pulse pol-1 run (psdl_pol_ps) is
  not moved: each polarity keeps its own wide-pulse run.
- **psdl_monotonic 0 at ff_cold is a bubble, not the first pulse.** The CI run of 0204099 read
  32 42 42 42 43 44 (rising) with one bubble; with the warm-up, pol 0 reads 40 42 42 42 43 44 44
  44 46, and its 43 is therm 0..41 and 43 set, 42 clear; pol 1's 41 is 40 clear, 41 set
  (build/new_ff, 2026-12-21). A pulse dying in an A stage leaves mid a runt too shallow for
  latch A's set (MSA 0.6 u against its keeper), and stage B restores it to a full edge that sets
  latch B. Open: latch A's set threshold against stage B's.
- **The last fine stage shrank most: 2.507 ps at ss_hot against 2.5** (one-cold; 2.494 one-hot,
  CI run of 0204099). The dummy load on f[32] (MPD, MND) kept the 1 u NMOS of the stage before
  its NMOS went to 1.27 u, so f[32] carried less gate than every other f[N] and stage 63's
  output edges measured apart. Fix: MND 1.27 u; stage 63 2.287 ps at ss_hot (pol 1), the
  largest stage 2.291 / 2.300, 2.350 / 2.350 and 2.350 / 2.361 ps (pol 0 / pol 1) at tt, ss_hot
  and ff_cold (run 1 of benches/psdl.sp by hand on the schematic, build/mnd_*, 2026-12-21).
- **psdl.sp stopped every chain at ss_hot.** The sweep read each pulse's crossing of f[0] by its
  index (rise = I), so a pulse that died in the coarse line (count 0 at ss_hot) left the last
  index with no crossing: "measure g0l failed", and benches/gigdq.py stops on an ngspice error
  (qec at ss_hot, build/lead/qec3, 2026-12-21). A first mend read from a vector made before the
  sweep's run, which that run's plot no longer holds, and stopped the tt lane as well
  (build/lead/lane_tt). Fix: the direct loss read only for pulses with a count, each from
  150 ps ahead of its own arrival (tclr + 0.3 ns after its start), averaged over those
  (psdl_reached_pP printed).

## psdl's pm input and pad_mon in the lane's path (psdl_sel3, redges.sp; issue 16)
- **The first three-input mux narrowed a pulse by 10 ps and its legs differed by 8 ps.** NAND3
  stacks of 1.25 um (three stacks of three in place of two of two) slowed y's rise against its
  fall: psdl_p0's 32 tap losses all rose 14.5 ps at tt against the two-input mux (tap steps,
  span and stages unchanged; build/gigdq/psdlpm/tt/psdl_p0 against the CI run's lane_tt
  psdl_p0), and leg c, enabled straight from s1, kept 8 ps more width than leg a, whose enable
  came from a 1 / 0.5 um NOR2 that MNA1's gate charge kicked. Fix: all three enables from equal
  NOR2s (2 um series PMOS, 1 um NMOS; 11 now selects none) and NAND3 stacks of 1.1 um: a 500 ps
  pulse keeps its width within 0.6 ps (1-in-0) and 1.0 ps (0-in-1) on every leg, where the
  two-input mux gave +5.3 / -6.2 ps (by hand, build/psdlpm/mux/mux4.sp, tt).
- **redges read the previous edge's pad_mon out.** pad_mon's delay (300 ps at tt, 490 at
  ss_hot) is longer than dmain to the pad, so the first out crossing after dmain's was the
  last edge's: pm_s0_rise_0 read 786 ps against the pad's 938. Fix: the crossing in the
  direction the swap sets (the pad's at swap 0, the other at swap 1).
- **The swap-1 transients were first cut at 15.2 ns**, before windows 28..31 (dcd 31) reached
  pad_mon's out. Fix: 17.5 ns, as the first transient.
- `make netlist` stops on psdl.sch: xschem returns 10 for it (also for psdl.sch as committed
  before this change), though the netlist it writes is whole; the other cells then need a second
  `make netlist`. Not resolved here.

## Trims per phase and edge in the chain (benches/redges.sp, model; issue 15, F14, F20)
- **One trim curve for every phase and edge.** The model took phase 1's rising out edge on the
  first c1 edge after the operating point in a fixture (benches/trim_bits.sp): 24.42 / 48.42 ps
  at codes 32 / 63 at tt (tests/logic/records/tt.json from the CI run of 695a44d). In the lane's
  own clock path with the clocks running the pad's edges move 17.8 to 18.0 / 33.6 to 34.0 ps
  rising and 13.9 to 14.0 / 25.3 to 25.6 ps falling (build/h/new1): the first edge reads about
  1.4 x, and the falling edge gets 0.75 of the rising. Fix: redges.sp's trim part reads every
  phase's rising and falling edge at the pad, at dmain and at psdl's input at a few codes, dcd
  8; the record holds trim.main (pad) and trim.replica (pa) as rise_ps and fall_ps [4][64], PCHIP
  between the codes read; trim_bits.sp is gone.
- **Trim inputs through controlled sources.** Six shared PWL nodes copied onto the 24 trim
  inputs by E sources (gain mK), and by B sources: the operating point failed (gmin and source
  stepping failed, transient op "timestep too small" at c0; build/h/new1, first attempt, the
  folder reused by the later ones). The same deck with the 24 inputs on plain sources converges;
  cause not found. Fix: one PWL source a trim input, mK in its values.
- **Reads past the stop time.** The trim transient stopped 0.8 ns after the last read window's
  bench phase, and its dmain and pa edges come 0.75 and 0.83 ns after it at tt (bench phase to
  dmain 757 ps, to the pad 930 ps). Fix: 1.6 ns.
- **Reads right after a pattern flip.** With one flip a block (0101 read, flip, 1010 read in the
  next four windows, the next block reading in the other order), the codes of odd blocks were
  read in other windows than code 0: code 16 moved phase 2's rise by 4.6 ps against 8.8 to 15.1
  on the others, and dmain to pad took 173.5 ps after a two-UI run against 178.6 ps in steady
  1010 (build/h/new1, second attempt, the folder reused by the third). Cause: the edges after a
  flip carry its history (the run at the pad, the data-dependent load on the phase buffers) for
  a few windows. Fix: every block flips to 1010 and back and reads the same windows, 1010 once
  every q has flipped: codes 16 / 32 / 48 then move every phase's rise by 8.8 to 9.0 / 17.8 to
  18.0 / 26.4 to 26.6 ps (build/h/new1).
- **Which codes.** A run at tt read 0 8 16 21 32 37 42 48 63 (build/h/study). PCHIP through a
  set, worst error over phases, edges and both paths at the codes read outside it:

  | set | 8 | 16 | 21 | 32 | 37 | 42 | 48 |
  |---|---|---|---|---|---|---|---|
  | 0 16 32 48 63 | 0.08 | | 0.29 | | 0.28 | 0.22 | |
  | 0 16 32 63 | 0.08 | | 0.31 | | 0.24 | 0.13 | 0.18 |
  | 0 21 42 63 | 0.05 | 0.19 | | 0.34 | 0.16 | | 0.19 |
  | 0 32 63 | 0.33 | 0.37 | 0.59 | | 0.21 | 0.15 | 0.26 |

  What is left is the bank's own DNL (21 = 16 + 4 + 1), which no smooth curve through fewer codes
  follows. Adopted: 0 16 32 63, 0.24 ps at 37.
- **All four phases stepped together.** A check run with phase 1's trims alone (m0 = m2 = m3 =
  0, build/h/check1) against all four stepped (build/h/new1): phase 1's edges within 0.07 ps
  rising and 0.27 ps falling (code 63) at the pad; the other phases' edges move 0.25 ps at most.
- **Code steps too close to the last read edge.** With the step 0.8 ns after the last read
  window's bench phase (24-window blocks) phase 0's next edge came with the step, so its read was
  the second at its code; in 20-window blocks stepping 0.55 ns after it (1010 read on windows
  44..47) met phase 3's own trimmed edge at ss_hot (bench phase to c'3 380 ps, the buffer and the
  trim after it): code 32 moved phase 3's fall by 21.05 ps against 19.49 to 19.60 on the others
  (build/h/record/ss_hot, first run, the folder reused). Reading 1010 a window earlier (43..46)
  with the step 0.75 ns after window 46 read phase 3's fall in the third window after the flip,
  and code 63 moved it by 25.90 ps against 25.44 read later after a flip (tt, a lane run in
  build/h/lane/tt, reused). Fix: back to 24-window blocks, 1010 read on windows 44..47, the step
  1.25 ns after window 47's bench phase: each edge read is the third of its phase at its code.
- **Cost.** Five codes in 24-window blocks took 404 CPU s against 168 + 29 for redges and
  trim_bits before (build/h/new1; build/h/redges_base, build/h/trimbits_base), past the 3-minute
  growth; four codes read 46,550 transient iterations in the second transient against 55,487
  with five (403 CPU s beside the chain's other decks on a loaded machine). Then replica B idle
  (next note): the deck as it stands took 318 CPU s at tt beside the chain's other decks
  (build/h/lane/tt/redges: 71 + 216 s of analysis and the skew part) and 289 at ss_hot
  (build/h/record/ss_hot/redges), 121 s above redges and trim_bits before at tt.
- **Replica B active or idle.** B as the spread deck has it (qec_rep_in, en 0) moves every edge
  0.69 ps earlier, within 0.09 ps of each other on all three paths, and saves a fifth of the deck
  (the first transient 63 against 79 s): a run of the dcd part with B idle (build/h/v2) against
  the full deck's run in build/h/lane/tt (the 24-window deck; that folder was reused by the
  final run). Adopted.
- **The model's UIs 2.5 ps off the pad's.** With 30 ps on c1 (trims 52 0 53 53, dcd 6 at tt)
  the model read 1010 499.33 495.60 498.02 507.05 ps against the pad's 498.13 496.69 500.48
  504.71, 0101 500.77 497.55 503.20 498.47 against 498.38 499.86 503.89 497.15:
  model_ui_error_ps 2.456 (the 24-window deck's lane run in build/h/lane/tt, reused since);
  untrained (trims 0) it was off by as much. Tried: both replicas idle (build/h/v1: the UIs
  within 0.09 ps of the full deck) and a 5 ps step ceiling as the spread deck has (build/h/v3:
  within 0.01 ps). Cause: the clock path passes part of a skew on to the complementary phase:
  30 ps on bench phase 1 moved c'1 by 28.3 ps and c'3 by +1.6 ps (build/h/v4 against build/h/v1;
  c1's rise meets c3's fall), and that run's dmain edge of phase 1 (747.12 ps) is the spread
  deck's. The model added the skew to its own phase alone. Fix: redges.sp's skew part (1010 with
  30 ps on bench phase 1, four windows) and the model's skew_at_phases, each phase's shift from
  the measured one turned round the phases: 1.67 ps (trims 48 0 51 46, dcd 6; a lane run in
  build/h/lane/tt, since reused).
- **The spread deck's first edges.** Each segment was read from 1.5 ns after its codes and
  pattern switched: its first edges are up to 4.3 ps off the steady ones (segment A's first W2
  rise 1956.07 ps into the period against 1951.81 after), and the four UIs of a 0101 segment
  summed to 1999.28 ps. Fix: segments 2.5 ns longer, read from 4 ns (two periods) after the
  switch, 8 periods as before; the sums are then 2000.00 and the model's error 1.29 ps at the
  same codes (benches/qec_spread.sp by hand in build/h/spread1; 210 against 179 CPU s).
- **The rest of the model's error is the mid-level.** At those codes the model's 1s are 0.6 to
  1.2 ps narrower than the pad's, untrained as trained (1010 -0.71 +0.64 -0.56 +0.64 ps at trims
  0, dcd 8). Cause: redges.sp crosses the pad at half its largest and smallest value, the spread
  deck at half its 2nd and 98th percentile, 1.3 to 2.8 mV lower; the pad's 1010 edges pass mid
  slowly (it settles over most of a UI), so the spread deck's 1s read 0.38 to 0.85 ps wider
  (build/h/spread1 recomputed with the largest and smallest values). Fix (72e4352): redges.sp
  takes the pad's mid-level as half its 2nd and 98th percentile over the read windows (the
  waveform linearized, the percentiles found by bisection in ngspice), as the spread deck does;
  model_ui_error_ps 0.547 / 1.643 / 0.638 at tt / ss_hot / ff_cold on the redrawn mux4 (`signoff
  sim signoff/gigdq.toml lane --corner C`, build/signoff/lane_C, 2026-12-22); ss_hot stays open
  (signoff/pending).
- **QEC at ff_cold on the running-clock trims.** The logic with 30 ps on c1 at the ff_cold
  record ends in qec_fail, trim at 63 (trims 60 0 61 56; cocotb in build/logic/cocotb on the
  record from build/h/record/ff_cold): code 63 moves the edges by 26.7 to 26.9 ps rising and
  19.7 to 19.8 ps falling, under the skew (F22; the first-edge curve read 37.1). Fixed by the
  redrawn trim bank (range 36.87 ps at ff_cold on the smaller edge, trim bench): with the records
  from the lane runs on it (tests/logic/records from build/signoff/lane_C, 2026-12-22) all 39
  cases pass, this one with trims 41 0 43 41 (`python3 benches/logic.py`, 2026-12-22).
- **The spread deck's segment A read 32 pad edges at tt.** On the redrawn mux4 the pad's edges
  land a whole number of UIs after the segment switches (segment A's at 3,999 and 20,507 ps after
  its start), so the read window, 4,000 to 20,500 ps, held 32 edges and UI 2 seven periods; the
  lane bench stopped ("fewer than 8 periods of each UI"; build/signoff/lane1_tt). Fix: segments
  21 ns apart, each read over 33 pad edges from its first edge 4 ns or more after its switch, so
  each UI has 8 periods wherever the edges fall (build/signoff/lane_C, 2026-12-22).
- **Where it stands at tt** (lane bench by hand on build/ref, build/h/lane/tt, the deck as it
  stands): with 30 ps on c1 the logic trains 48 0 51 46, dcd 6 (32 0 37 35, dcd 10 on the one
  first-edge curve); ui_spread_ps 9.78 (1010; 0101 1.60) against 24.82 in the CI of ea407d2,
  phase part 5.10 ps against 16.8, DCD part -2.60 ps; model_ui_error_ps 1.29; without skew
  0 11 7 4, dcd 9, ffe 2; eye 361.1 mV, 0.908 UI, the model's 374.5 mV, 0.834 UI.
- **Where it stands on the redrawn mux4** (`signoff sim signoff/gigdq.toml lane --corner C`,
  build/signoff/lane_C, 2026-12-22), with 30 ps on c1, tt / ss_hot / ff_cold:

  | figure | tt | ss_hot | ff_cold |
  |---|---|---|---|
  | trims, dcd | 31 0 37 34, 14 | 21 0 26 25, 14 | 41 0 43 41, 12 |
  | ui_spread_ps (against 12) | 12.09 | 21.52 | 8.02 |
  | ui_phase_part_ps | 2.11 | 3.71 | 3.07 |
  | ui_dcd_part_ps | -5.76 | -10.44 | -2.52 |
  | model_ui_error_ps (against 1) | 0.547 | 1.643 | 0.638 |
  | eye, no skew | 361.5 mV, 0.912 UI | 369.2 mV, 0.856 UI | 360.0 mV, 0.894 UI |

  The phase part is within the 7 ps this issue aimed at; what is left of the spread is the DCD
  part, trained on the replica path (F15, issue 16).

## predrv's 5-bit DCD (cells/predrv.sch, benches/predrv.sp; issue 16 item 2, F20)

- **A half-size LSB on the 4-bit trim's header and footer missed the step at ss_hot.** Bases
  19.8 / 6 um and bits of 0.5 to 8 of the old 1.1 / 0.36 um units (a trial deck in /tmp: predrv
  alone into 700 fF, codes 0..31 on a running din): span 24.9 / 33.2 / 19.5 ps at tt / ss_hot /
  ff_cold, but the largest step 1.32 ps at ss_hot against 1.0, and steps 0.96 to 1.32 ps there.
  Cause: the switched units were 0.86 (PMOS) and 0.93 (NMOS) of the base's conductance, so each
  side's 1/G step grows toward its weak end: the rise side's steps rise with the code, the fall
  side's fall, and their sum is U-shaped (largest / mean 1.23 at ss_hot, 1.34 at ff_cold; a
  sum of 1/(1+x(1-t))^2 and 1/(1+xt)^2 gives 1.19 at x = 0.83). With the span's corner ratio
  of about 1.75 (ss_hot / ff_cold), 16 ps at ff_cold leaves 0.9 ps a step on average at ss_hot,
  so the steps had to be within about 10 % of their mean.
- **Fix: a small switched part on smaller bases.** Bases 14 / 4.2 um, units 0.3 / 0.3 um (PMOS)
  and 0.3 / 1.3 um (NMOS), about 0.3 and 0.2 of the base: steps 0.85 to 0.94 ps at ss_hot,
  span 17.36 ps at ff_cold, and the span's corner ratio fell to 1.57 (the long units vary less
  with corner). Cost: 13 / 18 / 10 ps more delay at tt / ss_hot / ff_cold. The first units,
  0.15 / 0.17 um and 0.15 / 0.7 um, read 16.97 ps at ff_cold and 0.909 ps at ss_hot in the bench
  (an earlier run in the same folders); four times the area (0.09 and 0.39 um2 a unit) was kept
  for matching. Mismatch of the trim was not run.
- **Bits as unit fingers, not instance arrays.** Each bit is one device of 2^k identical unit
  fingers (ng = 2^k), so the weights are exact (the same skews as 2^k separate units within
  0.03 ps in the trial deck). 31 separate units a side would add 54 devices to each predrv and
  predrv_rep, 270 in the lane deck's 1,730 MOS; in the trial deck they tripled the CPU (18.1
  against 5.9 s), and CI is already over its CPU line.

## Earlier figures of the pending rows
Moved from signoff/pending (working tree over commit 99cf15c, 2026-12-22), where each row carried
its figures before the clean-clone CI run of 695a44d; each line as it stood there.

- **gigdq:spec:split_skew.** mux4 true/complement split on the extracted layout (cd93774, trim caps refitted): 2.78 / 5.37 / 1.78 ps at tt / ss_hot / ff_cold against 2 (signoff sim signoff/gigdq.toml split, build/lead/split4, 2026-12-21; 8.76 / 9.01 / 6.34 before the rework; the window-decoded schematic with wire estimates reads 1.47 / 0.80 / 1.36): cb_k is late on both edges, worst at phases 2 and 3 at ss_hot; the split's last stages are of opposite types and take the drawn ct/cb loads unequally; a split sized for the extracted loads is next
- **gigdq:spec:slice_dcd.** the slices' own DCD (dmain to pad, drv_tran driven through predrv) 1.11 / 2.76 / 2.22 ps at tt / ss_hot / ff_cold against 2 (signoff sim drv_tran, build/mux/s_drv_C, 2026-12-21); the ideal 40 ps sources had hidden it; sst_slice's finger gating is to be balanced
- **gigdq:spec:rep_dcd_track.** the replica path's rise-minus-fall against the main path's, worst over phases and dcd codes: 8.22 / 4.40 ps at tt / ff_cold on the extracted window-decoded mux4 (qec bench chain, build/lead/qec3, 2026-12-21) and 5.00 / 8.57 / 1.86 ps at tt / ss_hot / ff_cold on its schematic (plain runs of benches/redges.sp, build/plain/redges/C-redges2) against 2: predrv_rep tracks predrv within 0.3 to 0.7 ps; the pulse former's own rise/fall difference holds the rest
- **gigdq:spec:qec_ui_spread.** UI spread after QEC and DCD with 30 ps on c1, on the extracted window-decoded mux4: 28.34 / 30.97 / 20.48 ps at tt / ss_hot / ff_cold (1010 12.75 / 15.89 / 15.65, 0101 the worse; qec_fail 0 at each) with both psdl sweeps at one tap and the count law's gain (by hand, 2026-12-21: the psdl decks in build/new_tt, build/new_ss, build/new_ff, QEC and DCD in Icarus on those records in build/repro/*_new, benches/qec_spread.sp at the codes found in build/spread_tt, build/spread_ss, build/spread_ff; through signoff 26.14 / 31.86 ps at tt / ss_hot (1010 12.28 / 16.83; trims 31 0 36 34, dcd 10, tap 7 / 19 0 23 22, dcd 10, tap 5; qec_fail 0; signoff sim signoff/gigdq.toml qec, build/q_tt2, build/q_ss2)); 24.31 / 50.97 / 22.24 ps in the clean-clone CI run of 0204099 (ss_hot with qec_fail 1) and 27.13 / 33.94 / 18.10 ps before the psdl ran one polarity a call (build/lead/qec3, build/lead/qec_ss; untrained 53.5 / 49.4 / 59.3 ps): the 0101 spread is DCD (even minus odd +22.3 / +23.0 / +15.7 ps after the dcd code, 1010 -2.5 / -3.6 / +5.8): the driver's own DCD (dmain to pad, 6.8 / 6.7 / 5.3 ps) is outside the replicas, the replica path's DCD differs from the main path's by 8.2 / 12.7 / 4.4 ps (rep_dcd_track), and the model put the 1010 spread at 22.2 / 24.3 / 7.9 ps at the same codes
- **gigdq:spec:psdl_monotonic.** psdl count against input width not monotonic at ff_cold: one bubble a polarity (pol 0's 43: therm 42 clear, 43 set; pol 1's 41), by hand with the warm-up pulse now in benches/psdl.sp (build/new_ff, 2026-12-21; monotonic at tt and ss_hot by hand, build/new_tt, build/new_ss, and through signoff, build/q_tt2, build/q_ss2); the CI run of 0204099 failed on the same bubble, its counts rose (32 42 42 42 43 ...): a pulse dying in an A stage leaves mid a runt that does not set latch A, and stage B restores it to an edge that sets latch B; latch A's set threshold against stage B's is next. The first pulse after the operating point still reads low (warm-up counts 12 / 0 / 32 at tt / ss_hot / ff_cold, printed as psdl_warm_count_pP and kept out of the sweep)
- **gigdq:spec:psdl_missing.** missing counts over the sweeps, both polarities: 5 / 18 at tt / ss_hot through signoff (signoff sim signoff/gigdq.toml qec, build/q_tt2, build/q_ss2, 2026-12-21; tt at tap 7) and 6 / 18 / 3 at tt / ss_hot / ff_cold by hand, nine points 1 ps apart after the warm-up pulse (build/new_tt, build/new_ss, build/new_ff; 40 / 16 / 21 in the clean-clone CI run of 0204099, whose first points read low); ss_hot reads 0 4 7 9 11 13 14 16 18 (pol 0) and 0 2 5 8 10 12 14 15 16 (pol 1): its pulses reach f[0] where they lose 80 to 27 ps more than a wide pulse in the last coarse units, so the count rises about 2 a ps at pa; at tt a dying pulse ends in an A stage and the count moves in pairs (32 32 32 34 34 36 36 36 38); open in the coarse units' narrow-pulse loss and the fine stages
- **gigdq:spec:lane_cost.** the lane deck costs 10.1 CPU s a checked bit at tt with both replicas and the extracted mux4 three times (1380 CPU s for 137 bits, energy bench at ffe 0, signoff sim, build/prof/energy_tt, 2026-12-21; 7.85 / 7.96 / 8.00 in the CI of e83fda6, before the replicas) against 3; ser8to4 (590 MOS) holds about a third of the device load; a larger time-step ceiling (40 ps) saved 5 % of the steps tried and was dropped (doc/failures.md)
- **gigdq:spec:rep_ab.** QEC replica A less B UI width at psdl's input, 3 sigma 18.15 ps against 1 (12 mismatch samples at tt, rep_mm at trims 37 0 43 41 and dcd 11, build/mc/final_rep, 2026-12-21; the deck now runs at the reset codes, no code from another bench): MOS mismatch of each replica's own mux4 (7.3 ps mean already at the mux4 outputs), the kit's L draw among it; the replicas' windows from the main mux4's ct / cb and long-L devices in what stays separate are next
- **gigdq:spec:dly_mm.** phase_dly: largest less smallest delay of the four cells, 3 sigma 45.31 ps against 3 (15 mismatch samples at tt, dly_mm, build/mc/final_dly, 2026-12-21): MOS mismatch of the restore and output stages on a 250 ps ramp after the rhigh resistor's; four redesigns tried (doc/failures.md, Mismatch runs: rppd, 0.5 um restores, a buffer chain, rhigh 30 x 16.2 um at 9.39 ps but launch_mismatch and duty broken), none adopted; several shorter RC stages are next

## Timing on a running clock (F14, F22)
Issue 15, item 1 (2026-12-22): each block bench that times an edge, which edge, how many clock or
stimulus periods run before it, and what in the timed path keeps state from the operating point.
Runs on the worktree wt_audit with its build/ref netlists (mux4 extracted): `signoff sim
signoff/gigdq.toml BENCH --corner C`, each kept as build/audit/before/BENCH.C (the decks of
a0e1a8b) and build/audit/after/BENCH.C; psdl.sp by hand through benches/gigdq.py's psdl_runs
(both polarities, pol 1 at pol 0's tap), build/audit/{before,after}/psdl.C. CPU s: each run's
user + sys (os.wait4) on a machine loaded 5 to 8 of 8, so they scatter by about 20 %; ngspice's
counts at tt are in the table below.

| bench | timed before (period) | timed after (period) | changed | figures tt / ss_hot / ff_cold, before -> after | CPU s tt / ss_hot / ff_cold, before -> after |
|---|---|---|---|---|---|
| predrv.sp | din's first rise and fall after the operating point (1), each code from its own operating point | codes stepped on a running 1010 din, each read on the second rise and fall after its change; code 0 in period 3 | yes: first edge; the trimmed stage's rails (vp, vn) and din's 186 to 247 ps edge carry the bit before | dcd_span_ps 22.48 / 30.24 / 17.50 -> 22.48 / 30.59 / 17.50; predrv_skew8_ps 12.19 / 9.90 / 6.79 -> 12.17 / 9.31 / 6.78 | 34.6 / 35.0 / 34.1 -> 45.0 / 46.6 / 41.1 |
| drv_tran.sp | din's first rise (0.3 ns) and fall; C's 0 1 1 0 0 from the operating point (1) | 3: two periods of 1010 (0.3 to 2.3 ns), then the same patterns | yes: first edge | drv_dcd_abs_ps (row slice_dcd) 1.08 / 2.73 / 2.24 -> 1.00 / 1.38 / 2.04; drv_edge_ps 84.1 / 94.6 / 78.7 -> 83.1 / 90.7 / 78.3 | 19.6 / 11.4 / 14.5 -> 23.4 / 16.5 / 17.8 |
| clk.sp | ld's first rise, out of reset (c0 2, ld 1); clkbuf 2; ser8to4's paths on ld 2 and 3 | ld 3 (c0 6); clkbuf 3; the paths on ld 3 and 4 (a word W0 = 0x55 ahead of W1) | yes: ld's first edge after reset | clkdiv_ld_delay_ps 103.0 / 145.3 / 77.2 -> 103.3 / 145.6 / 77.3; ser_setup_slack_ps 471.8 / 238.8 / 624.1 unchanged | 67.8 / 61.7 / 58.6 -> 55.3 / 51.8 / 53.9 |
| rx_aperture.sp | clock rise 2 | clock rise 3 | yes: period 2 | slicer_aperture_ps -14.43 / -28.58 / -17.16 unchanged (at ss_hot outside the steps both times, in_window 0) | 21.4 / 18.9 / 16.3 -> 15.2 / 14.1 / 13.7 |
| psdl.sp | run 1: the first pulse after the operating point; sweep: a warm-up pulse, points from pulse 2 | run 1: pulse 3 of three 2.2 ns pulses 6.8 ns apart, each after a clear; sweep: two warm-ups, points from pulse 3 | yes: first pulse, which loses 9 to 38 ps more (tap 0 to tap 31; notes below) | tap 0 loss, pol 0: 33.35 / 33.81 / 37.51 -> 20.08 / 15.21 / 28.44; tap 31: 1475.7 / 1557.3 / 1331.8 -> 1444.8 / 1519.1 / 1309.1; psdl_stage_max_ps 2.300 / 2.350 / 2.361 -> 2.303 / 2.358 / 2.399; psdl_stage_min_ps 1.940 / 2.141 / 1.694 -> 1.937 / 2.116 / 1.689; psdl_tap_min_ps 45.36 / 47.77 / 40.86 -> 44.70 / 46.95 / 40.37; psdl_span_margin_ps 29.48 / 33.94 / 27.73 -> 29.73 / 34.45 / 28.01; psdl_monotonic 1 / 1 / 0 -> 1 / 1 / 0; psdl_missing 5 / 18 / 3 -> 7 / 18 / 3; sweep tap 7 / 7 / 9 -> 8 / 7 / 9 | 444 / 490 / 454 -> 740 / 804 / 683 |
| edges.sp | - | - | removed: run by nothing (gigdq.toml, benches/*.py, Makefile, tests, .ci); redges.sp holds the main path's edges | - | - |
| dly.sp | code 0 on each phase's third rise; code n on the second rise after its change, set a whole period before with c0 low | - | no: two periods after the operating point; a switched-off cap's bottom plate (floating behind its NMOS) is clamped by the fall between change and read | - | - |
| rx.sp | the DQS pad's third rise and fall (fourth for the duty); the slicer's third and fourth clock rises | - | no | - | - |
| latency.sp, latency_stim.inc | the pad crossing after ld's fourth rise (word 3, about 15 ns: seven c0 periods, three words of 0x00 ahead) | - | no | - | - |

Every figure the four signoff benches print, before / after (run folders as above):

| predrv figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| predrv_skew8_ps | 12.19 / 12.17 | 9.898 / 9.307 | 6.786 / 6.784 |
| dcd_span_ps | 22.48 / 22.48 | 30.24 / 30.59 | 17.5 / 17.5 |
| dcd_step_max_ps | 1.786 / 1.784 | 2.471 / 2.479 | 1.366 / 1.366 |
| dcd_step_min_ps | 1.356 / 1.356 | 1.832 / 1.851 | 1.068 / 1.067 |
| predrv_delay_ps | 247.5 / 247.5 | 344.4 / 344.1 | 180.5 / 180.5 |
| predrv_rise_delay_ps | 253.6 / 253.6 | 349.3 / 348.8 | 183.9 / 183.9 |
| predrv_fall_delay_ps | 241.4 / 241.4 | 339.4 / 339.5 | 177.1 / 177.1 |
| predrv_edge_ps | 26.44 / 26.42 | 36.05 / 35.95 | 20.08 / 20.07 |
| predrv_rise_edge_ps | 26.44 / 26.42 | 36.05 / 35.95 | 20.08 / 20.07 |
| predrv_fall_edge_ps | 24.4 / 24.4 | 33.83 / 33.85 | 18.75 / 18.75 |
| predrv_din_edge_ps | 185.9 / 185.9 | 246.8 / 246.4 | 130.9 / 130.9 |
| predrv_cin_ff | 13.67 / 13.62 | 12.62 / 11.83 | 14.4 / 14.4 |
| predrv_off_mv | 0.005814 / 0.006083 | 0.00545 / 0.005823 | 0.007614 / 0.008041 |

| drv_tran figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| drv_delay_main_rise_ps | 174.6 / 174.2 | 234.9 / 235.1 | 132 / 131.6 |
| drv_delay_main_fall_ps | 173.6 / 173.2 | 237.6 / 236.4 | 129.7 / 129.6 |
| drv_delay_post_rise_ps | 174.8 / 174.4 | 235.3 / 235.4 | 132 / 131.6 |
| drv_delay_post_fall_ps | 173.5 / 173.2 | 237.5 / 236.3 | 129.7 / 129.5 |
| drv_delay_main_ps | 174.6 / 174.2 | 237.6 / 236.4 | 132 / 131.6 |
| drv_delay_post_ps | 174.8 / 174.4 | 237.5 / 236.3 | 132 / 131.6 |
| drv_post_skew_ps | 0.1433 / 0.135 | 0.3891 / 0.3849 | 0.0207 / 0.0202 |
| drv_dcd_ps | 1.079 / 1.004 | -2.732 / -1.383 | 2.243 / 2.038 |
| drv_dcd_abs_ps | 1.079 / 1.004 | 2.732 / 1.383 | 2.243 / 2.038 |
| drv_edge_ps | 84.1 / 83.08 | 94.59 / 90.7 | 78.7 / 78.28 |
| drv_swing_mv | 715.4 / 711.8 | 629.7 / 618.9 | 788 / 786.1 |
| drv_deemph_tran_db | 7.264 / 7.243 | 8.482 / 8.493 | 7.107 / 7.113 |
| drv_cin_din_ff | 24.96 / 24.96 | 24 / 23.93 | 25.75 / 25.75 |
| drv_cin_pin_ff | 24.96 / 24.96 | 24 / 23.93 | 25.75 / 25.75 |

| clk figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| clkdiv_ld_delay_ps | 103 / 103.3 | 145.3 / 145.6 | 77.17 / 77.32 |
| clkdiv_ld_fall_delay_ps | 154.7 / 154.7 | 219.6 / 219.5 | 110.8 / 110.8 |
| clkdiv_clk125_delay_ps | 302.3 / 303 | 429.8 / 430.7 | 221 / 221.4 |
| ser_errors | 0 / 0 | 0 / 0 | 0 / 0 |
| ser_slack_r_path_ps | 639.6 / 639.6 | 488.7 / 488.6 | 736.8 / 736.8 |
| ser_slack_h_path_ps | 471.8 / 471.8 | 238.8 / 238.8 | 624.1 / 624.1 |
| ser_slack_lr_path_ps | 688.7 / 688.7 | 553.5 / 553.5 | 777.1 / 777.1 |
| ser_setup_slack_ps | 471.8 / 471.8 | 238.8 / 238.8 | 624.1 / 624.1 |
| clkbuf_rise_ps | 34.52 / 34.52 | 47.77 / 47.77 | 25.68 / 25.68 |
| clkbuf_fall_ps | 33.69 / 33.69 | 47.13 / 47.13 | 25.5 / 25.51 |
| clkbuf_delay_ps | 88.9 / 88.9 | 121.2 / 121.2 | 69.19 / 69.19 |

| rx_aperture figure | tt | ss_hot | ff_cold |
|---|---|---|---|
| slicer_aperture_ones | 15 / 15 | 25 / 25 | 6 / 6 |
| slicer_aperture_in_window | 1 / 1 | 0 / 0 | 1 / 1 |
| slicer_aperture_clk_ps | 1594 / 2244 | 1658 / 2308 | 1552 / 2202 |
| slicer_aperture_pad_delay_ps | 4.88 / 4.88 | 4.88 / 4.88 | 4.88 / 4.88 |
| slicer_aperture_ps | -14.43 / -14.43 | -28.58 / -28.58 | -17.16 / -17.16 |


The other benches (read only here):

| bench | timed (period) | state in the timed path | to do |
|---|---|---|---|
| split.sp | tc skew: each phase's second rise and fall (2); mux_delay_ps: c3's first rise after the operating point (1) to out, the second since 72e4352 (2); mux_fall_delay_ps and the 1010 run (mux_dcd_1010_ps): the second c2, c0, c1 rises (2) | mux4's window stacks; its trim caps at code 0, switched off with floating bottoms | mux_dcd_abs_ps (row mux4_dcd) comes from periods 1 and 2: time period 3 |
| redges.sp | dcd 0 from window 8 (two periods); dcd 5, 8, 10, 15 step 0.7 ns into window 7+5J and are read from window 8+5J, the first data edge after each step, about 0.2 ns after it | predrv's trimmed stage: at ss_hot it switches 0.33 to 0.59 ns after its source edge (predrv note), so a step can fall inside a read edge | step the code where the trimmed stage rests, read the second period after |
| trim.sp, trim_bits.sp | c1's first rise after the operating point (1), each code from its own operating point | mux4's switched trim caps (F14, F22) | signoff/pending trim_periodic |
| pulses.sp | lone bits from bit 16, after two words and 8 ns of clocks | - | none |
| qec_spread.sp | UI widths over 16.5 ns from 1.5 ns after each segment's switch of codes and pattern: the first averaged period starts before a whole period has run on the new trims | mux4's switched trim caps after a code change | start the window a period later, or compare period 2 with 3 to 9 |
| lane.sp | bits and eye from bit 16, energy from 13 ns | - | none |

ngspice counts, tt, the same decks run alone (build/audit/count/TAG.BENCH, `rusage traniter
tranpoints` appended; CPU s of that run):

| bench | iterations before / after | time points before / after | CPU s before / after |
|---|---|---|---|
| predrv.sp | 14,558 / 23,532 | 4,788 / 7,432 | 33.3 / 42.5 |
| drv_tran.sp | 2,071 / 3,759 | 712 / 1,242 | 23.3 / 24.7 |
| clk.sp | 7,122 / 8,870 | 1,873 / 2,329 | 50.0 / 63.5 |
| rx_aperture.sp | 1,607 / 2,091 | 561 / 707 | 15.1 / 16.6 |
| psdl.sp (both polarities) | - | - | 444 / 740 (run folders above) |

- **predrv's codes first stepped inside the trimmed stage's edge.** On a running 1010 din the
  code was set 0.85 ns and then 1.45 ns after a rising source edge: at ss_hot the trimmed stage
  (n2) switches 0.33 to 0.59 ns and 0.82 to 1.10 ns after the rising source edge (dout crosses
  at 0.52 ns), so the change landed in a read edge, and the step from code 15 to 0 at the run's
  end fell inside code 15's read fall ("measure tof found nothing", then dcd_step_max 3.48
  against 2.47 ps at ss_hot). n2 switches 0.25 to 0.44 / 0.74 to 0.94 ns after it at tt and
  0.19 to 0.33 / 0.68 to 0.83 ns at ff_cold. Fix: each code is set 0.13 ns after a rising
  source edge, where n2 rests at every corner, and read on the second rise and fall after.
  Runs: build/audit/after/predrv_first_try.C, predrv_second_try.C; build/audit/scratch/n2*.
- **drv_tran's DCD at ss_hot halves on a running input.** drv_dcd_abs_ps 2.73 -> 1.38 ps at
  ss_hot (row slice_dcd, at most 2, now missed at ff_cold alone: 2.04); the pad's levels, read
  1 ns after the edge before instead of at the operating point, lie 1 to 11 mV nearer each other
  (drv_swing_mv 715.4 / 629.7 / 788.0 -> 711.8 / 618.9 / 786.1). Run: build/audit/after/drv_tran.C.
- **meas keeps about seven digits.** Two `when` results 20 to 33 ns into a run come to 0.01 ps
  (predrv_second_try: rise delay 348.77 against 349.30 ps). Fix: trig/targ measures, whose
  difference is taken inside meas, for the delays, edges and widths read late (predrv, psdl
  run 1).
- **psdl: the first pulse after the operating point loses more at every tap.** Run 1 on the
  first pulse against the third (2.2 ns pulses 6.8 ns apart), pol 0: tap 0 33.35 / 33.81 /
  37.51 -> 20.08 / 15.21 / 28.44 ps, tap 31 1475.7 / 1557.3 / 1331.8 -> 1444.8 / 1519.1 / 1309.1 ps
  at tt / ss_hot / ff_cold; single stage shrinks move by 0.16 ps at most, either way. Likely
  F23's node (a first read 8 to 20 counts low): 9 to 19 ps of the loss lie ahead of c[0] and
  the rest grows along the coarse line (tap 31: 23 to 38 ps). Fix: run 1 reads the third
  pulse; the sweep has two warm-up pulses (the second reads as the points that follow: 30 at
  tt, 0 at ss_hot, 40 at ff_cold). Runs: build/audit/before/psdl.C, build/audit/after/psdl.C.
- **psdl: a pulse's loss depends on the time since the one before.** At tt, tap 0 / tap 31:
  33.35 / 1475.7 ps after the operating point, 20.08 / 1444.8 at 6.8 ns, 19.39 / 1443.8 at
  6.3 ns, 18.62 / 1442.5 at 5.5 ns (run 1, pol 0; build/audit/after/psdl.tt,
  psdl_p1_6.3ns.tt, psdl_p1_5.5ns.tt). The replicas send a pulse every 2 ns while the logic
  reads, so run 1's wide pulses, which need 6.6 ns or more between them for the clear, still
  overstate the loss a little. Open: the node (F23), and run 1 at the replicas' period.
- **psdl run 1's clear came before the second pulse had left the fine line at ss_hot.** With
  6.3 ns between pulses the clear ended 257 ps ahead of the second pulse's trailing edge at f[32]
  (64 stages of 44 ps at ss_hot), so the last latches could start the read pulse set. Fix: 6.8 ns
  (psdl_run1_clear_gap_pP_ps 1486 / 245 / 2337 ps at tt / ss_hot / ff_cold, printed). Run:
  build/audit/after/psdl_p1_6.3ns.ss_hot.
- **psdl: the steady losses aimed the ss_hot sweep below count 0.** Aimed by the third pulse's
  losses, the sweep's widths fell 23 ps at ss_hot (534 against 556 ps at tap 7) and every point
  read 0; at tt the tap moved to 8 (counts 8 to 20, psdl_missing 14). The first pulse's extra
  loss had stood in for part of what narrow pulses lose beyond a wide one (the sweep's direct
  loss at its tap less run 1's, psdl_tap_check: 14.2 / 68.8 / 0.05 ps now). Fix: the sweep's
  tap and widths are aimed by the first pulse's losses, as before; the printed losses and
  shrinks, the dead width and psdl_tap_check are the third pulse's. Open: aim by the narrow
  pulses' own loss. Run: build/audit/after/psdl_p1_6.3ns.C.
- **psdl.sp costs 67 % more** (444 -> 740 CPU s at tt, 490 -> 804 at ss_hot, both polarities):
  run 1 simulates three pulses (about 21 ns against 7), the sweep one more period. In the lane
  bench it runs beside redges.sp and now takes the longer of the two. Open: run 1's pulses at
  the replicas' period (above) with fewer taps a run.
- **edges.sp removed.** Nothing ran it (signoff/gigdq.toml, benches/*.py, the Makefile, tests/,
  .ci): redges.sp has held the main path's edges since the replica edges' cost (Command
  benches).
- **split.sp's mux_delay on the first c3 edge.** mux_delay_ps timed c3's first rise after the
  operating point: 306.62 ps, mux_dcd_ps -2.25 at tt on the redrawn mux4 (the deck of
  72e4352's parent; `signoff sim signoff/gigdq.toml split --corner tt`, build/signoff/
  split_before_tt in the worktree wt_split, 2026-12-22). Fix (72e4352): the second c3 rise, the
  transient 4.6 ns: 304.00 ps, mux_dcd_ps 0.37 (build/signoff/split_tt, 2026-12-22);
  mux_dcd_abs_ps (row mux4_dcd, from the 1010 run) 2.35 ps in both.

## pad_mon (cells/pad_mon.sch, benches/padmon.sp, benches/padmon_mm.sp; issue 16, F15, F19)

Figures from `signoff sim signoff/gigdq.toml padmon --corner C --out build/signoff/padmon_C`
and `padmon_mm --samples 20` (wt_padmon, 2026-12-22); sizing trials by plain runs
(benches/plain_run.py) of the same deck on candidate netlists.
- **The swap switches' RC cannot reach 2 ps in this kit within 20 fF on the pad.** At Vref
  (0.84 V) the NMOS of a transmission gate is off and the PMOS at 0.84 V of overdrive gives about
  3.5 kohm um (442 at ss_hot, 10 um); with its own channel and junction charge the switch alone
  reads 7 ps at 16 um, with a minimum input device, and 14 fF on the pad at 2 um (AC, pad to
  the input node). Kept: 2 um PMOS, 0.5 um NMOS: 47.7 / 61.0 / 36.4 ps. Open: a bootstrapped
  switch, or a front end whose input swing the switches do not carry.
- **Everything before the chopper that depends on the pad's direction stays in the reading.**
  The swap cancels what depends on the sign of (a - b) only; the pair's tail node follows the
  higher input, so on a falling pad it slews down on the tail current before the crossing and
  on a rising pad it is pulled up after it, and the Vref side's switch lets that kick its input.
  The first pair (resistor loads, 5-transistor second stage, NAND and inverter out) read a
  residual of 24.7 ps at tt and 61.9 at ss_hot, delays 250 to 470 ps. Tried: larger tail
  currents (worse: 24 to 91 ps), source degeneration with two tails (12.0 ps at tt but 73.1 at
  ss_hot: the pad's 0.48 V low level leaves the pad side's tail in triode), coupling capacitors
  from the inputs to the tail (worse), a PMOS common-source converter (no switching at the
  stage-1 levels). Kept: PMOS diode loads and a mirror converter into one node: 22.7 / 62.3 /
  0.23 ps, rise/fall 23.5 / 69.6 / 7.8 ps. Open: the residual needs a front end whose tail does
  not slew with the pad (fast tail against the pad's 12 mV/ps), a first stage with gain at
  1.14 V, and the pad's 0.48 V low level in range.
- **Offset: the diode-loaded first stage has a gain below 1.** 4 / 0.5 um input devices give
  3.9 mV over the pair, but 6 / 0.13 um PMOS diodes at 150 uA leave the first stage a gain of
  about 0.7, so the converter's mirrors add unattenuated: sigma 19.4 mV (3 sigma 58.6 against
  15). Longer, larger converter devices (24 / 0.32, 12 / 0.32 um, diodes 12 / 0.26) read
  sigma 11.1 mV but lost the ramp's symmetry (some samples did not switch within 50 mV); not
  kept. Converter length 0.16 um (against 0.13 / 0.2 um: +8.6 / -7.9 mV) sets the systematic
  offset to -1.8 mV. The swap mean's sigma is 0.32 mV. Open: a resistor-loaded first stage with
  gain 3 or more and a level-shifted second stage.
- **en = 0 current.** Weak (0.3 um) pull-ups on o1, o2 and y left 11 to 36 uA flowing 1 ns
  after en fell (M7 into M8 while o1 crept to vdd, the output inverter while y rose). Fix: 1 um
  pull-ups and an n1 pull-down. The window is now 3 to 4 ns after en falls: 0.34 / 0.85 / 0.23
  uA against 0.1 (an operating point at en = 0 reads 15 nA at tt on the first netlist, 58 nA at
  ss_hot); open: what still flows there (floating a and b behind the open switches, the
  converter's 36 um of off devices at 125 C).
- **Bench: out's edges are timed in the direction the swap sets.** Crossings in either
  direction would let a swap wired through read a small residual (out's own rise/fall at swap 0
  taken twice). With rise/fall directions the fault padmon_swap_through reads 166.6 ps at tt and
  157.0 ps at ff_cold, where the design reads 22.7 and 0.23 (patch applied to a copy in
  /tmp/pmfault, `make netlist`, `signoff sim ... padmon --corner C`).
- **psdl_sel is not a listed cell.** signoff supplies only the cells a deck names, and
  psdl_sel lives inside psdl's netlist; the benches carry psdl_sel's first level (1 um PMOS,
  1.25 um NMOS on out) as their own subcircuit.
- **Settling at ss_hot exceeds a UI**: 560 ps from the pad's mid-level to out within 10 % of its
  rail (delay 490 ps), so an isolated bit's delay differs from 1010's by 16 ps there.

### pad_mon attempt 2: the swap after a first gain stage (issue 16 item 1), not adopted

Kept in the history as commit 35199cf (branch wt_padmon, merged without its content): the
drawing in cells/pad_mon.sch stays attempt 1's, whose input swap sits ahead of every stage as
the architecture asks (pad_mon row: its own offset and rise/fall difference cancel over the two
swaps). Attempt 2 met the pad capacitance, switch delay and settling rows but gave up that
cancellation (the swap mean's offset sigma 8.0 against 0.32 mV) and the residual at ff_cold.

Runs: `signoff sim signoff/gigdq.toml padmon --corner C --out build/signoff/padmon2_C` and
`padmon_mm --corner tt --samples 20 --out build/signoff/padmon2_mm_tt` (wt_padmon, 2026-12-22);
trials by plain runs (build/plain/padmon/CORNER-TAG) of the same deck on candidate netlists.
Drawn: pad and vref straight onto an NMOS pair (6 / 0.2 um) with rppd loads (14 / 1 um), tail
10 / 1 um; the swap picks one of two identical stage-2 pairs (2 / 0.25 um) by switching their
tails (g0, g1), so stage 1's outputs are exchanged with no switch in the signal path; the first
attempt's diodes, mirror converter and inverter follow.

| figure (limit) | tt | ss_hot | ff_cold | attempt 1 (tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| residual (<= 0.5 ps) | **17.00** | **34.76** | **12.36** | 22.72 / 62.26 / 0.23 |
| rise less fall, worse swap (<= 10 ps) | **21.74** | **48.94** | 7.75 | 23.52 / 69.63 / 7.84 |
| pad capacitance (<= 20 fF) | 9.45 | 9.01 | 10.30 | 25.6 / 24.6 / 26.7 |
| switches into the inputs (<= 2 ps) | 0 | 0 | 0 | 47.7 / 61.0 / 36.4 |
| current at en = 0 (<= 0.1 uA) | **0.328** | **0.495** | **0.240** | 0.339 / 0.845 / 0.228 |
| settling (< 500 ps, one UI) | 303.0 | 446.8 | 221.6 | 371.7 / 560.0 / 264.4 |

- **Stage 1 still depends on the pad's direction, and now nothing after it cancels that.**
  Read at the stage-1 outputs (o1 - o2 crossing less the pad's Vref crossing, plain runs with
  waveforms): rise 40, fall 65 ps at ss_hot (a 23 to 26 ps difference), 35 / 39 ps at tt. The
  rising pad turns its own device on by the gate; the falling pad turns the Vref device on only as
  the shared source comes down, so the falling edge waits on the tail node. It did not go with
  the devices: 4 / 0.13, 6 / 0.2, 8 / 0.2, 6 / 0.4 um pairs all read 22 to 26 ps at ss_hot. More
  tail current made it worse (160 to 480 uA: residual 37.5 to 85 ps at ss_hot); 100 uA (kept)
  reads 34.8. A 1 um tail under a 6 / 0.4 um pair helped at tt (22.5 to 13 ps). Beyond stage 1, the
  converter reads o3 and o4 one at a time, so the stage-2 waveforms that differ between a rising
  and a falling pad add another 10 to 35 ps that the swap does not take out. ff_cold got worse
  than attempt 1 (12.4 against 0.23 ps): there the old input swap cancelled what this one cannot.
- **The swap no longer cancels stage 1's mismatch.** padmon_mm: sigma 13.1 mV at swap 0 (3 sigma
  **42.9** mV against 15), 9.1 mV at swap 1, and the swap mean's sigma 8.0 mV (attempt 1: 0.32).
  On the pad's 5 to 6.5 mV/ps (ss_hot) that is near 3 ps of DCD reading, one sigma, that the residual
  row (run without mismatch) does not see. Stage 1's gain (estimated near 3) divides stage 2 and
  the converter too little: the part that cancels in the swap is still near 10 mV at the pad.
- **en = 0 current is settling, not leakage.** An operating point at en = 0 on trial netlists
  reads 3 nA at tt and 0.16 uA at ss_hot (MT1's leakage through M2); the transient 3 to 4 ns after en falls reads
  0.33 / 0.49 / 0.24 uA. Tried: source switches under MB, MT1, MT2 and pull-ups on t1, t2: worse
  (1.8 / 8.4 / 0.7 uA): en's fall kicks the switched sources below ground and the 0.3 um pull-ups
  charge the tails' 40 um2 of drain for nanoseconds. Kept: MBD 2 um, so bn falls within a ns.
- **Bench: padmon_swap_rc reads the pad to the gate it drives.** With the swap after stage 1
  there is no switch between the pad and M1's gate; the bench's a and b (switch outputs) no longer
  exist, so it reads the pad pin (pmi), 0 by construction. The row then says only that no switch
  sits in the pad's path.
- **Fault padmon_swap_through, for that drawing:** pair B wired as pair A (not in tests/faults, which keeps attempt 1's). Applied to a
  copy (/tmp/pmfault2, `make netlist`): residual 166.6 ps at tt and 157.1 ps at ff_cold against
  17.0 and 12.4 without it; there is no corner where the design meets the residual, so signoff's
  check still fails it.
- **Not tried, by estimate: a linear stage 1 has little gain.** A pseudo-differential pair of
  degenerated common-source stages (pad on one, Vref on the other, no shared tail) would give
  both edges the same drive, but its pad-side drain must stay above the pad's 1.2 V high less a
  Vt (about 0.8 V) to stay linear, so it swings at most 0.34 to 0.4 V for the pad's 0.72 V:
  gain near 0.5, and the converter's mismatch would again reach the pad undivided. Gain and
  symmetry pull apart in any stage that sees the pad's full single-ended swing.
- Open: a stage 1 whose two edges look alike (the Vref device driven as hard as the pad device,
  e.g. a fully differential first stage from a single-ended-to-differential splitter, or a
  pseudo-differential pair of identical stages on pad and Vref), a converter that reads o3 - o4
  only, and a way to keep the swap ahead of the mismatch without switches carrying the pad.

### pad_mon attempt 3: a fully differential front end behind the input swap (issue 16 item 1)

Drawn in cells/pad_mon.sch (replaces attempt 1's drawing). The swap switches stay at the inputs
(PMOS 2 um, NMOS 0.5 um, as attempt 1); behind them an NMOS pair 4 / 0.13 um on rppd loads
(1.1 kohm, tail 32 / 0.5 um, about 320 uA), a second pair 8 / 0.13 um on rppd loads (1.2 kohm,
same tail), a 5-transistor converter (8 / 0.13 um pair and PMOS mirror, same tail) into one node
y, and attempt 1's output inverter. en = 0: a and b pulled to vss (0.3 um), bias node pulled down
(4 um, so the 48 um2 of tail gates discharge within a ns), n1 and y pulled up.
Runs: `signoff sim signoff/gigdq.toml padmon --corner C --out build/signoff/padmon3_C` and
`padmon_mm --corner tt --samples 20 --out build/signoff/padmon3_mm_tt` (wt_padmon3, 2026-12-22);
sizing trials by plain runs of the same deck on candidate netlists, and a copy of the deck that
times each internal crossing (a = b, o1 = o2, o3 = o4, y, out) at both swaps.

| figure (limit) | tt | ss_hot | ff_cold | attempt 1 (tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| residual (<= 0.5 ps) | **18.03** | **41.36** | **9.12** | 22.72 / 62.26 / 0.23 |
| rise less fall, worse swap (<= 10 ps) | **34.23** | **52.24** | **20.57** | 23.52 / 69.63 / 7.84 |
| pad capacitance (<= 20 fF) | 14.27 | 14.27 | 14.49 | 25.6 / 24.6 / 26.7 |
| switches into the inputs (<= 2 ps) | **29.25** | **36.82** | **21.37** | 47.7 / 61.0 / 36.4 |
| current at en = 0 (<= 0.1 uA) | **0.483** | **0.846** | **0.374** | 0.339 / 0.845 / 0.228 |
| settling (< 500 ps, one UI) | 248.2 | 356.8 | 182.3 | 371.7 / 560.0 / 264.4 |
| offset, 3 sigma at tt (<= 15 mV) | **23.5** (sigma 7.83, mean -7.2) | | | 58.6 (sigma 19.4) |

- **The tail node still carries the pad's direction, and every later stage reads it.** The
  internal crossings, each as (pad-fall delay less pad-rise delay) averaged over the swaps, at
  ss_hot on a trial netlist with the drawing's pair (tails 64 / 1 um): switches -9.3 ps (a falls
  through the PMOS faster than it rises), stage 1 +7.9, stage 2 +12.3, converter +17.2, inverter
  +17.9 (cumulative 46.0).
  Stage 1's zero crossing is now nearly swap-symmetric (the small pair's 4 / 0.13 um lets t1
  follow the pad), but its waveform around the crossing is not: on a falling pad the on device
  loses the tail node's charging current (Ct x 12 mV/ps) before the crossing, on a rising pad
  it gains it after, so o1 - o2 has a different slope and common mode on either side. The later
  stages, each with 30 to 90 ps of delay, turn that shape into time; their own rise/fall
  difference cancels in the swap, this part does not. By estimate the term scales with Ct / gm
  of the input pair (a few ps at this kit's fT), so a simple tail pair alone will not reach 0.5 ps.
- **Stage 1's tail is in triode at a low pad.** On the drawing at tt (DC, pad at its levels):
  t1 is 0.09 V with the pad at 0.48 V and 0.33 V at 1.2 V, so stage 1 swings 0.25 V before a
  rising pad and 0.38 V before a falling one (gain 1.2, stage 2 gain 2.0, systematic offset
  -9 mV). The unequal start is one more pad-direction term. Next: t1 headroom at the pad's low
  level (a wider pair at lower current density, or the tails' drain at 0.2 V or more at ss_hot).
- **Sizes tried (ss_hot residual, plain runs):** pair 8 / 0.2 um at 160 uA 41 ps; tail 0.5 um
  instead of 1 um 46; a converter twice as fast 40; pair 4 / 0.2 um 36; pair 4 / 0.13 um at
  320 uA 40 (kept: the least pad capacitance); two inverters after y instead of one 46; one
  switched source under all tails for en = 0 55 (the shared node couples the stages).
- **Offset: 7.83 mV a sigma at swap 0** (attempt 1: 19.4): stage 1's gain of 1.2 divides
  stage 2 and the converter a little, but the 4 / 0.13 um pair alone is about 5.4 mV, and the drawing has
  a systematic -7.2 mV (mean of the 20 samples). The swap mean's sigma is 0.03 mV: the input swap
  cancels every stage's offset.
  Next: a 6 / 0.25 um pair once the residual allows its charge.
- **en = 0 current: leakage of the wide tails, and their gates' discharge.** An operating point
  at en = 0 reads 0.30 uA at tt with 1 um tails (the tails of stage 2 and the converter at 0.9 V
  drain, their inputs high); a switched source under the tails brought it to 1.2 nA but the
  transient read 6.0 / 8.8 uA (the floating source node and the tails' 2 pF of gate charge). Tail
  gates cut to 48 um2 and MBD 4 um: 0.48 / 0.85 / 0.37 uA. Next: a source switch a tail, each
  with its own node pulled down.
- **Swap RC:** with the 4 / 0.13 um pair, 2 um switches read 29 / 37 / 21 ps (attempt 1: 48 / 61 /
  36); the switches' own rise/fall difference is 11 ps, and enters the residual as the -9.3 ps above.
- **Fault padmon_swap_through** (regenerated for this drawing, tests/faults): applied to a copy
  (/tmp/pmfault3, `make netlist`), the residual reads 157.1 ps at ff_cold against 9.12 without it
  (`signoff sim ... padmon --corner ff_cold --out build/signoff/pmfault_ff_cold` in the copy).
  No corner meets the residual, so signoff's fault check still fails it.
- **Tool:** a `signoff sim ... padmon --corner ss_hot` started together with the tt run printed
  attempt 1's figures exactly and left no run folder; run again alone it read the figures above.

### pad_mon attempt 4: compensated dividers ahead of the swap (issue 16 item 1)

Drawn in cells/pad_mon.sch (replaces attempt 3's drawing, whose worst-corner residual was 41.36
against 11.05 ps). Pad and vref each pass a compensated divider to vdd (rhigh 100 kohm, cmim 17
and 9 fF), so the pair sees pd = (pad + vdd) / 2, 0.84 to 1.2 V; the swap switches (PMOS 1 um)
exchange pd and vd; attempt 3's pair, second pair, converter and inverter follow unchanged.
Runs: `signoff sim signoff/gigdq.toml padmon --corner C --out build/signoff/padmon4_C` and
`padmon_mm --corner tt --samples 20 --out build/signoff/padmon4_mm_tt` (wt_padmon3, 2026-12-22);
trials by plain runs of the same deck on candidate netlists, and of a copy whose pad is an
ideal mirror-symmetric edge (a filtered copy of the data source), timing each internal crossing.

| figure (limit) | tt | ss_hot | ff_cold | attempt 3 (tt / ss_hot / ff_cold) |
|---|---|---|---|---|
| residual (<= 0.5 ps) | **5.65** | **10.13** | **11.05** | 18.03 / 41.36 / 9.12 |
| rise less fall, worse swap (<= 10 ps) | **16.18** | **29.79** | **28.10** | 34.23 / 52.24 / 20.57 |
| pad capacitance (<= 20 fF) | 13.37 | 14.37 | 12.68 | 14.27 / 14.27 / 14.49 |
| pad at Vref to a = b (<= 2 ps) | **30.01** | **33.92** | **27.01** | 29.25 / 36.82 / 21.37 |
| current at en = 0 (<= 0.1 uA) | **0.515** | **1.199** | **0.377** | 0.483 / 0.846 / 0.374 |
| settling (< 500 ps, one UI) | 271.2 | 376.3 | 221.3 | 248.2 / 356.8 / 182.3 |
| offset, 3 sigma at tt (<= 15 mV) | **53.8** (sigma 17.9, mean -14.0, 18 of 20) | | | 23.5 (sigma 7.83) |

- **The bench's pad is not mirror-symmetric, so 0.5 ps needs a fast front end.** An ideal
  comparator behind a first-order lag (a behavioural pad_mon, max step 1 ps) reads 0.03 / 0.49 /
  1.24 ps of residual at 1 / 30 / 80 ps of lag on this pad, and about 0.1 ps on a mirror-symmetric
  pad. With the deck's 5 ps max step the 1 ps case reads 1.24 ps (interpolation of a sharp out).
- **Attempt 3's terms, on a mirror-symmetric pad at tt** (21.7 ps): switches -6.2, stage 1 +6.4,
  stage 2 +4.0, converter +8.5, inverter +9.0. Stage 1 started from unequal levels: o1 - o2 sat
  at 0.25 V with the pad low and 0.37 V with it high (t1 0.09 V, triode), and its common mode at
  1.07 and 1.00 V, so every later stage saw a different history for a rising and a falling pad.
  The PMOS switch carrying the pad added a slow tail at the pad's low level.
- **Fix: divide before the swap.** At (pad + vdd) / 2 the pair's tail keeps 0.22 V at the low
  level and the pair stays near its linear range (plus or minus 0.18 V); the switches work at
  0.8 V of overdrive or more and no longer carry the pad. Mirror-symmetric pad at tt: 3.3 ps
  (attempt 3: 21.7). C2 trims tt and ff_cold against ss_hot (2.3 um: 2.4 / 13.3 / 7.9 ps; 2.55
  um: 5.8 / 10.2 / 11.2; kept 2.4 um: 5.65 / 10.13 / 11.05); ideal R and C read 1.85 ps at tt,
  so the kit's parasitics cost about 4 ps there (isolated bits more than 1010).
- **Not kept:** an inverter-based (Nauta) pseudo-differential stage 1 behind the dividers (22.5
  ps at tt: the one-sided input inverter is not odd over its swing); a complementary pair (a PMOS
  pair needs its tail 0.3 V above vdd at Vref 0.84 V); the dividers after the switches with a
  balanced transmission gate (15.7 ps at tt, 26 fF on the pad); a converter twice as strong or an
  extra inverter after it (no change: 9.2 / 9.5 and 5.8 / 10.5 ps at tt / ss_hot).
- **Remaining term:** on the mirror-symmetric pad at ss_hot the converter and inverter add +10 ps
  (o3 - o4 crosses within 1 ps for both pad directions, y's edge shape does not); out's own
  rise/fall there is -16 ps and the term follows its sign. Next: a converter that reads only
  o3 - o4 with equal rise and fall paths.
- **en = 0:** each divider has its own PMOS switch to vdd (a shared one left vref feeding the pad
  through four resistors, 2.7 uA) and pd, vd are tied to pad and vref (PMOS, plus an NMOS for the
  pad's low level): 0.52 / 1.20 / 0.38 uA against 3.1 uA without the ties.
- **Offset got worse:** the divider halves the pad's swing, so the pair's offset doubles at the
  pad (sigma 17.9 mV), and the dividers' mismatch sits ahead of the swap (swap mean sigma 3.1 mV,
  attempt 3: 0.03). Next: a larger pair (C2's 9 fF leaves room for its gate).
- **Bench: padmon_swap_rc now reads the inputs crossing (a = b).** a and b sit at the divided
  levels, so a never reached Vref (the old measure read 16 ns); the crossing of a and b is the
  same instant in attempt 3's drawing, where b sat at Vref.
- **Fault padmon_swap_through** (regenerated: pd and vd instead of pad and vref): on the patched
  netlist the residual reads 164.9 ps at tt against 5.65 (plain run, /tmp/pm4/runs/fault-tt-padmon).

## DCD at the pad and the replica calibration in the lane (issue 16, F15, F17, F19)

Lane runs `signoff sim signoff/gigdq.toml lane --corner C --out build/signoff/m3_lane_C` (pad_mon
attempt 3) and `build/signoff/m_lane_C` (attempt 4), both on the merge of the 5-bit predrv,
psdl's pm input, pad_mon's edges in redges.sp and the logic's DCD at the pad and CAL, 2026-12-22.
- **The pad readings did not fit psdl's range with attempt 3.** At tt and ss_hot DCD ended on a
  clipped count (cause 1, qec_fail): at swap 1 pad_mon's own rise/fall difference (-33 ps at tt)
  puts the one-hot width at 539 ps and the one-cold at 460 ps (model on the tt record, trims
  31 0 37 34, dcd 16), and the sixteen readings span 79 ps of width, about 40 counts, where
  a coarse tap step is about 20 counts and narrow pulses die in the last coarse units (counts
  29 to 64 at tap 6, 0 to 48 at tap 7). ff_cold trained (dcd 30, UI spread 10.01 ps). Cause:
  padmon_rf far beyond its 10 ps; fix: pad_mon attempt 4, whose worse swap reads 16 / 30 / 28 ps
  with the other swap within 8.4 ps.
- **Attempt 4: DCD trains at tt and ff_cold, and at ss_hot walks to dcd 31** (D 33, dcd_fail,
  best code kept): the loop nulls the pad's 1-less-0 width plus pad_mon's residual (10.13 ps
  at ss_hot), beyond the trim's reach there. Figures: UI spread 8.92 / 16.77 / 8.97 ps, phase
  part 0.89 / 2.06 / 2.54 ps (2.11 / 3.71 / 3.07 before CAL), DCD part -4.17 / -8.03 / +3.25 ps,
  model_ui_error 0.37 / 1.72 / 1.47 ps; CAL's o_k -2 4 0 -2 (tt, 30 ps on c1), pad spread
  after CAL 1 / 3 / 3 counts. The DCD part follows pad_mon's residual (5.65 / 10.13 / 11.05 ps);
  the row ui_dcd_part waits on padmon_residual.
- **tx_fixture.inc kept tx_dq's old ports** after pad_mon went into tx_dq, so pulses.sp and
  latency.sp did not netlist (`Too few parameters for subcircuit type "tx_dq"`); fix: pad_mon's
  ports idle in the fixture, Vref 0.70 VDDQ and psdl's pm load, as in the lane.
- **slice_dcd met after the 5-bit predrv** (CI of d933c41): 0.95 / 1.70 / 1.96 ps against 2
  (1.00 / 1.38 / 2.04 before, pending until then); the row left signoff/pending, which the
  sign-off refuses to keep for a row that passes.

## The launch delay over the crossings (phase_dly, the DLY reset code; issue 23)
- **PRBS7 fails at ss, 1.14 V, -40 C with mismatch.** The lane (lane_mm: ZQ trained on the
  sample, ffe 2, dly 18, trims 0, dcd 16) at ss_cold_low on four fixed-seed samples: 9 / 1 / 28
  / 1 errors in 137 bits, slicer r 182 to 211 ps and f 173 to 209 ps before the eye centre
  (`signoff sim signoff/lane_crossed.toml lane_mm --corner ss_cold_low`,
  build/signoff/lc_base_ss_cold_low, 2026-12-23). Cause: rhigh's wcs and its -2300 ppm/K add at
  -40 C (R C 1.6 of typical), so phase_dly at code 18 read 390 ps there against 297 at ss_hot
  (plain runs of the dly fixture), while the strobe path, all MOS, hardly moves; and code 18
  left the slicers 60 to 95 ps early at the three locked corners already.
- **Attempt 1: rppd for rhigh, the rest as drawn** (rppd 2 x 3 um, 3.05 um MIM units): code 18
  reads 334 ps at ss_cold against 315 at ss_hot, but range 175.7 ps at ff_cold and the largest
  step 12.60 ps at ss_hot miss together (plain runs of the dly fixture, /tmp/w/dx/g0full,
  2026-12-23), as in the earlier v7. Cause: the step shrinks over the code (9.2 to 5.9 ps at
  tt): the 13 / 5 um restore drives the 36 / 14 um output, and its delay grows with x's ramp
  only as a square root, so the first codes carry the largest steps, which are MOS-slow at
  ss_hot.
- **Attempt 2: a 50 / 20 um restore and one 0.8 um switch finger a unit** (3.6 um units): range
  184.7 / step 11.37 ps, but launch_mismatch 4.02 ps at ss_hot (`signoff sim` of the dly bench
  on the variant, build/signoff/g_n9_dly), and the lane at ss_cold_low, dly 18, still 1 / 0 / 1
  / 0 errors, r 141 to 153 and f 117 to 147 ps early (build/signoff/lc_n9_ss_cold_low). The
  mismatch: the dly bench reads a code 2 ns after it is written, and an off unit's floating
  bottom plate keeps the charge of the moment it turned off, which differs by phase; with 8 ns
  a code the four phases agree within 1.3 ps (a copy of the deck, /tmp/w/dbg/run8.sp). The
  errors: the first checked bit, a 1 after the idle 0s, sampled 178 ps early at 11 mV above
  Vref.
- **Attempt 3: plate switches and the reset code.** An off unit's plates joined by a PMOS on
  dly (its operating point failed at ss_cold in plain runs) and then by a PMOS and NMOS pair
  (dlyb from five small inverters): launch_mismatch 1.9 ps at ss_hot, all of it code 31 read
  60 ps before the bench steps back to code 0; with 3.7 um units 185.91 / 11.59 / 0.5 ps, met
  (build/signoff/new_dly). The lane at code 8 with attempt 2's cell (nominal, one corner each,
  build/signoff/lc_n9_c8): 0 errors at tt, ss_hot, ff_cold and ss_cold_low, slicers r / f
  -19.8 / +15.1, -15.2 / -12.8, -18.9 / +46.9 and -42.9 / -37.1 ps from the eye centre; the drawn
  cell's code 7 lies within 3 ps of that cell's code 8 at those corners (plain runs), so DLY's
  reset value is 7, the code that centres tt, as the architecture asks.
- **The dly rows at the crossings with the drawn cell** (`python3 benches/crossed.py dly`,
  afbfb87, 2026-12-23): range 185.9 to 298.4 ps, met at every crossing (138.2 before), step
  13.45 ps at ss_cold (18.76 before; the first codes, all four phases alike), met elsewhere.
  The 14.2 ps mismatch at ss_cold is the bench's: phase 3 is read 50 ps before the next code's
  edge; a copy of the deck with 8 ns a code reads 0 (/tmp/dlysc/b).
- **The lane over the twelve crossings, first run** (`make lane-crossed` on afbfb87,
  build/lane_crossed_run1, 2026-12-23): 43 of 48 runs 0 errors in 137 bits, SIGNOFF FAIL on the
  five without a figure. At ss_cold_low sample 3 and ss_cold_high samples 1, 3 and 4 the lane
  deck's operating point failed (Newton, gmin and source stepping at their limits); at
  ss_cold_high sample 2 ngspice's gmin note split zq_slice's pd_chord_2 line in the shared log.
  Fix: benches/gigdq.py keeps ngspice's stderr in run.err, and runs a deck whose operating point
  fails once more with `.option noopiter itl1=1000` (op-only copies of the four decks converge;
  itl1 alone leaves two failing; /tmp/opfix).
- **The two ss_cold crossings after the fix** (`signoff sim signoff/lane_crossed.toml lane_mm
  --corner ss_cold_low,ss_cold_high`, 3231f91, build/signoff/lc_sscold_fix, 2026-12-23): 7 of 8
  runs 0 errors in 137 bits, slicers r -61.1 to -39.3 ps and f -45.3 to -14.9 ps from the eye
  centre; at ss_cold_high sample 2 the operating point still fails after the second try. An
  op-only copy of that deck converges with `.option rshunt=1e10` (/tmp/opfix/W3), not yet in
  the bench. Over the twelve crossings: 47 of 48 runs error-free, one unproven (pending
  lane_crossed_op); the first whole run's 43 figures came again to the last digit in the nine
  runs of a second, stopped for time.
