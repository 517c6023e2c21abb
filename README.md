# Gigdq

Gigdq is the write-data slice of a DDR4-style memory-controller PHY, built at transistor level
on the open SG13G2 kit (1.2 V thin-oxide CMOS): one single-ended DQ bit and its DQS strobe at
2.0 Gb/s a pin. Eight-bit words from the logic pass an 8:4 flop stage and a quarter-rate 4:1 mux
clocked by four phases at 500 MHz with 6-bit trims a phase, a predriver with a duty-cycle trim,
and a 40 ohm source-series-terminated driver of 24 slices of 960 ohm with a two-segment FFE and
ZQ codes; a modelled board channel with two PRBS7 aggressors carries it to a DRAM-side receiver
with 60 ohm ODT, a DQS receiver against Vref and two StrongARM slicers, one on each strobe edge.
The logic (SystemVerilog) trains the ZQ codes, the QEC trims and the DCD code against a Python
model built from the transistors' own measurements at each corner, and the lane runs on the codes
it finds.

```
 logic (rtl/, clk125 x16) --16:8--> d[7:0] --> ser8to4 --q,p--> mux4 --out, outp--> predrv x2 --> sst_drv --> DQ pad
 phi0..7 (bench) --> clkbuf --> c0..c3 --> phase_dly (launch) --> trims in mux4              |
                               s0..s3 --> dqs_mux --> predrv --> sst_drv --> DQS pad     chan3 (victim, 2 PRBS7 aggressors)
 zq_cmp <-- zq_rep (4-slice replicas) + bench RZQ 240 ohm                                      |
 slice chords, zq_cmp, pulses, edges, trim --> model/ --> logic in Icarus --> codes     DQ RX pad -- odt60
                                                                                 sa_slicer r (dqs_t), f (dqs_c) <-- dqs_rx
```

## Set-up: the two commands

```
make lane    # the lane at tt through signoff, on codes the logic trains at tt, then doc/plots/eye_tt.png
make test    # what CI runs: netlists, channel check, unit tests, mux4's layout, signoff run on both configurations, pending list
```

Both need the machine's tools: ngspice 45, xschem, Icarus Verilog and Yosys, the SG13G2 kit
under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest
and cocotb (`.ci/run` installs these), and **`signoff`**, the project's sign-off tool, which
judges every row of the specification over the three corners, and Magic, Netgen and KLayout for
the drawn mux4. The last line of `signoff run signoff/gigdq.toml` (and of `signoff run
signoff/mux4.toml`, the drawn mux4 alone) is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means every miss is on the pending list `signoff/pending` (printed by `make test`), which
also lists every row, cell and fault of the specification not built yet.

Other targets: `make netlist` (xschem leaf cells to build/netlist), `make channel` (check the
channel view against its scikit-rf reference), `make channel-fit` (regenerate it), `make logic`
(the logic's cocotb suite against the model), `make logic-unit` (its reset and Yosys tests),
`make lane-mix BEHAV="mux4 predrv"` (a lane with some blocks behavioural, plain ngspice, never
signed off). `python3 benches/gigdq.py BENCH --corner C` runs one command bench by hand
(build/gigdq/BENCH/C); `python3 tests/logic/make_records.py` regenerates the measured records
of the logic's tests.

## Results

Every figure names the run that made it. "CI" is `bash .ci/run` on a clean clone of this
repository (`make test`, which runs `signoff run signoff/gigdq.toml`), 2026-12-21, on the
xschem schematics at every corner; its verdict and the items still open are at the end of this
section. Those figures are of commit e83fda6, every block on its schematic. Since then mux4 has
been reworked (window-decoded) and drawn in Magic, and the QEC replicas, the pulse-shrinking
line, the qec and energy benches and the mismatch runs built; their runs are in `doc/qec.md`,
`doc/datasheet.md` and the section below. A CI of that state ran out of its 7,200 s (stop 11);
the benches' cost has been cut since (doc/failures.md, Command benches), and a clean-clone run
of commit 0204099 was started on 2026-12-21 (see "Runs on the drawn mux4").

### The specification's rows (CI)

| row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| prbs_errors (lane, trained codes) | 0 | 0 | 0 | 0 |
| prbs_bits | >= 127 | 137 | 137 | 137 |
| eye_height (mV) | >= 150 | 352.3 | 368.3 | 355.6 |
| eye_width (UI) | >= 0.55 | 0.866 | 0.858 | 0.848 |
| zq_pull_up / zq_pull_down (ohm, chord at VDDQ/2) | 36..44 | 39.82 / 39.16 | 39.51 / 39.08 | 39.55 / 38.95 |
| deemphasis_max / _zero (dB) | >= 6 / <= 0.2 | 7.60 / 0 | 7.59 / 0 | 7.60 / 0 |
| deemphasis_pull_up / _pull_down (ohm, slope at ffe 7) | 36..44 | 39.79 / 39.46 | 39.75 / 39.43 | 39.46 / 39.18 |
| latency (ns) | <= 3.5 | 2.827 | 3.103 | 2.623 |
| model_eye_height / _width (% from the lane) | <= 20 | 1.60 / 2.31 | 9.91 / 1.86 | 1.95 / 0.24 |
| model_eye_width_1e12 (UI, stretch; an estimate, below) | >= 0.4 | 0.696 | 0.737 | 0.748 |
| logic_failures / logic_tests (no corner) | 0 / >= 1 | **1** / 38 (pending: dcd_moves, sign -1; logic_qec 0) | | |
| qec_ui_spread, energy, flow rows | | not built yet (`signoff/pending`) | | |

The lane (benches/lane.sp through benches/gigdq.py) ran on these codes, every one found by the
logic in Icarus against the model built from the same run's transistor measurements:

| code | tt | ss_hot | ff_cold |
|---|---|---|---|
| ZQ pull-up / pull-down | 16 / 17 | 26 / 25 | 9 / 11 |
| FFE (the model's eye) | 2 | 3 | 2 |
| DCD | 1 | 0, qec_fail (the predriver's range ends short of the main path's DCD there, F9) | 14 |
| QEC trims t0..t3 | 0 0 0 0 | 0 0 0 0 | 0 0 0 0 |
| launch delay | 18 | 18 | 18 |

The lane also prints each slicer's sampling instant against its eye centre (F1): slicer r
-35.8 / -5.9 / -37.6 ps and slicer f -9.7 / -18.6 / +21.7 ps at tt / ss_hot / ff_cold (CI;
negative: before the centre), inside the +-50 ps of the sampling-point budget; the slicers'
aperture, measured in the same run by two probe slicers, is -6.0 / -1.3 / -13.5 ps (r). The
model's pattern eye at the same codes and bits is 357.9 / 331.8 / 362.5 mV and 0.846 / 0.874 /
0.846 UI (CI, model bench). The width at 1e-12 is an estimate: the statistical eye of the
ffe pulses with ISI and crosstalk PDFs of independent, equally likely bits and 5 ps rms
Gaussian random jitter, the driver taken as linear.

![eye at tt](doc/plots/eye_tt.png) ![channel loss](doc/plots/channel_loss.png)

The eye: the CI run's lane at tt (trained codes, ffe 2), drawn by `benches/plot_eye.py`.

### Runs on the drawn mux4 (2026-12-21)

mux4 extracted and instanced three times (the mux and both replicas) in every lane-type deck.

| figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| mux4 alone: DRC, LVS, pex, trim rows, layout fault | | pass | pass | pass | `signoff run signoff/mux4.toml --release`: SIGNOFF PASS, nothing refused (build/rel_mux4.log) |
| energy (pJ/bit, ffe 0, QEC reset codes) | <= 16 | 9.375 | | | `signoff sim signoff/gigdq.toml energy --corner tt`, build/prof/energy_tt |
| the same run's lane: errors / bits, eye (mV / UI) | 0 / >= 127, >= 150 / >= 0.55 | 0 / 137, 339.8 / 0.860 | | | same run |
| lane deck CPU s a checked bit | <= 3 | 10.1 | | | same run (1380 CPU s) |
| lane on trained codes: errors / bits, eye (mV / UI) | 0 / >= 127, >= 150 / >= 0.55 | 0 / 137, 361.6 / 0.912 | 0 / 137, 370.3 / 0.866 | 0 / 137, 360.4 / 0.884 | clean-clone CI run of 0204099, lane bench (dcd 9 / 15 / 11; ss_hot with qec_fail 1) |
| lane deck CPU s a checked bit | <= 3 | **10.82** | **10.60** | **11.37** | same run |
| qec UI spread, 30 ps on c1 (ps; 1010 / 0101) | <= 12 | 24.31 (14.73 / 24.31) | **50.97** (37.10 / 50.97; qec_fail 1: dcd at 15) | 22.24 (12.81 / 22.24) | clean-clone CI run of 0204099, qec bench (tt codes t 31 0 34 33, dcd 9) |
| latency (ns, QEC reset codes) | <= 3.5 | 2.783 | 3.046 | 2.590 | same run, latency bench |
| psdl: span margin (ps), missing counts, monotonic | >= 0, 0, 1 | 29.6, **40**, 1 | 34.2, **16**, 1 | 27.8, **21**, **0** | same run, qec bench |
| replica path against main, rise-minus-fall (ps, rep_dcd_track) | <= 2 | **8.22** | **12.67** | **4.40** | same run |
| zq_cmp offset, 3 sigma of 20 samples (mV) | +-4.8 | -4.38 / +4.45 | | | zq_cmp_mc, build/zqmc2 in a worktree |
| replica A less B, 3 sigma of 12 samples (ps) | <= 1 | **18.15** | | | rep_mm, build/mc/final_rep |
| phase_dly four cells, 3 sigma of 15 samples (ps) | <= 3 | **45.31** | | | dly_mm, build/mc/final_dly |

### Leaf blocks: the project's own rows (CI)

| block: row | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| clkdiv: c0 to ld (ps) | <= 150 | 106.9 | **150.7** | 80.0 |
| ser8to4: errors / capture slack (ps) | 0 / >= 0 | 0 / 472.7 | 0 / 240.8 | 0 / 624.6 |
| phase_dly: range / largest step / mismatch (ps) | >= 180 / <= 12 / <= 3 | 230.4 / 10.0 / 0.6 | 261.0 / 11.7 / 0.9 | 182.5 / 7.6 / 0.3 |
| mux4 trim: range / largest step (ps) / monotonic (F7) | >= 36 / <= 1.3 / 1 | 51.44 / 0.848 / 1 | 71.23 / 1.172 / 1 | 39.73 / 0.661 / 1 |
| mux4 split: true/complement skew (ps, F5) | <= 2 | **8.76** | **9.01** | **6.34** |
| predrv: DCD span (ps) | >= 16 | 20.3 | 27.3 | **15.9** |
| sst_slice: slope against chord pu / pd (%, F4) | <= 3 | 0.52 / 0.15 | 1.21 / 0.32 | 0.27 / 0.10 |
| sst_slice: code range below / above mid pu (%), largest step (%) | >= 25 / <= 2.5 | 27.6 / 25.9, 2.38 | 27.6 / 25.8, 2.37 | 27.6 / 26.0, 2.40 |
| dqs_rx: delay (ps) / skew (ps) / duty error (%) | <= 120 / <= 5 / <= 2 | **182.6** / 3.2 / 1.9 | **224.0** / 3.9 / 1.1 | **166.6** / 3.0 / **2.8** |
| sa_slicer: 20 mV resolved (ps) | <= 150 | 148.6 | **214.7** | 108.4 |
| sa_slicer: offset sigma, 30 mismatch samples (mV) | <= 5 | 4.07 | | |
| zq: training ends without zq_fail; the loop on transistors either side of the codes | 0; 1 | 0; 1 / 1 | 0; 1 / 1 | 0; 1 / 1 |
| model: pattern-eye height at its FFE pick (mV, the architecture's budget) | >= 300 | 357.9 | 331.8 | 362.5 |
| lane: CPU s of the lane deck a checked bit (F11) | <= 3 | **7.85** | **7.96** | **8.00** |

Bold figures miss; each is a row in `signoff/pending` with its cause and, in
`doc/failures.md`, the attempts made. At the crossed corners (slow and cold, fast and hot at low
supply, passives against transistors; plain runs outside CI, `doc/crossed_corners.md`) phase_dly,
dqs_rx, clkdiv and mux4's rise/fall difference miss as well; they are listed in
`signoff/pending`.

### The verdict (CI)

`bash .ci/run` closed with `gigdq: 4 passed, 0 failed` (exit 0) after 78 minutes on 8 cores
(other work shared the machine). `signoff run signoff/gigdq.toml` gave SIGNOFF OPEN: spec OPEN
(58 minutes), the specification rows and the project's own rows, 37 of 50 items passed, every
failing item on `signoff/pending` (qec_ui_spread, energy and the flow rows not built; the leaf
misses above; logic_failures with its one listed case; lane_cost); faults PASS, 3 of 3 (19 minutes): with
its patch, zq_cmp_pair_swapped read 46.29 / 34.80 ohm at ss_hot / ff_cold (zq_pull_up fails),
model_post_select put the model's eye at 218.8 / 194.8 mV at tt / ss_hot (model_eye_height_budget
fails), logic_qec_step_sign failed 18 QEC cases (logic_qec fails).

## The one script: codes from the logic

`benches/gigdq.py` is the command bench of the rows zq, ffe, latency, lane, model, model_check,
qec and energy (signoff/gigdq.toml lists every leaf cell in its `cell`). At its corner a run:

| step | what runs | deck or code |
|---|---|---|
| 1 | one slice's pull-up and pull-down chord at VDDQ/2 for codes 0..31; zq_cmp's threshold and decision polarity at swap 0 and 1 | `benches/zq_slice.sp`, `benches/zq_cmp.sp` |
| 2 | ZQ training: the logic (rtl/) in Icarus through cocotb, the model answering zq_cmp | `tests/logic/train.py` |
| 3 | at those ZQ codes: per-phase one-UI pulses at the RX pad, both polarities, ffe 0; aggressor crosstalk; the trim curve; each phase's rise and fall edge for every dcd code along the main path and through replica A; the psdl's tap losses, stage shrinks and count sweep | `benches/pulses.sp`, `xtalk.sp`, `trim_bits.sp`, `redges.sp`, `psdl.sp` |
| 4 | FFE pick: the model's pattern eye on the lane's bits, largest height x width | `model/gigdq_model.py` |
| 5 | QEC and DCD training in Icarus against the model; the picked ffe written to the register block | `tests/logic/train.py` |
| 6 | the bench's own deck at every code found | `zq_chord.sp`, `ffe.sp`, `latency.sp`, `lane.sp`, `qec_spread.sp` |

Step 3's decks are independent of each other: the pulses (with crosstalk), the trim bits with the
edges, and the psdl at each polarity run at once, each in its own folder with one ngspice thread,
so a chain's length is its longest deck.

Each bench runs only the steps its figures need (zq, ffe and latency: 1, 2 and the deck, latency
at ffe 0, which bounds it from above, and at the QEC reset codes; model: 1 to 4 and the model's
eyes; model_check: 1 to 4 and the lane deck at the QEC reset codes, the codes the model's pulses
were measured at; lane: all; energy: 1, 2 and the lane deck at ffe 0 and the QEC reset codes;
qec: 1, 2, 3 without pulses, 5 with 30 ps on c1, then its deck, and it prints the psdl rows and
rep_dcd_track from its own psdl and redges runs). Every step prints the deck, folder, codes and
CPU seconds it used, so each figure traces to its simulation. Benches share no results: each run
measures again.

The record that the model reads (`record.json` in the run folder) holds the slice chords, the
comparator thresholds and polarities, the trim curve (from the bit weights of codes 1 to 32,
scaled to the measured code 63), the edges of the main path and of replica A (benches/redges.sp), the psdl's per-tap losses,
per-stage shrinks and count sweep for each polarity (benches/psdl.sp), and the
pulses (t = 0 one UI ahead of the first 1's arrival at the RX pad).

The model (`model/`) builds UI widths from the measured edges and trim curve (never from
superposition, F8), the psdl count, the ZQ comparator's decision from the measured chords,
thresholds and polarities, the pattern eye by superposition over the lane's bits with the lane's
fold, and the statistical eye at 1e-12 from ISI and crosstalk PDFs with 5 ps rms Gaussian random
jitter. FFE pulses come from the ffe-0 pulses by the driver's equation
p = ((24 - P) h_k(t) - P h_k+1(t - UI)) / 24, which assumes the driver linear; model_check on
the transistor lane measures what that costs.

## The lane bench

`benches/lane.sp` runs the transistor lane (`spice/lane.spice`: clock buffers, clkdiv, tx_dq,
tx_dqs, two copies of the channel, rx_dram): the bench's eight phases at 500 MHz through clock
buffers on the lane's VDD, reset released at 2.5 ns, 18 PRBS7 words (seed 0x5B, LSB first, 144
bits: 16 warm-up, 127 checked) on d[7:0] through kit-device flop drivers (`spice/ddrv.spice`)
from `benches/lane_stim.inc` (generated by `benches/lane_stim.py`), and two PRBS7 aggressors
(the same sequence at bit offsets 42 and 85, 40 ohm bench sources, 60 ohm ODT at their far ends).
Every supply domain has its own source; Iref is 100 uA and Vref = 0.70 x VDDQ. The codes are
`.param`s that benches/gigdq.py sets. `benches/lane_post.py` runs the self-synchronising PRBS7
checker with the zero-run guard and an aligned compare against the sent bits, measures the eye at
the RX pad (bits 16 on, four UIs folded with the ideal bit clock) and each slicer's sampling
offset from the eye centre, the slicers' aperture measured in the same run by two probe slicers.

### Cost of the benches (F11)

Minutes of one core in the CI run (2026-12-21, 8 cores shared by every run): for the command
benches, ngspice's own CPU time as the run prints it (`CPU s by deck`); for the decks, the wall
time of each single-thread run under CI's load, an upper bound on its CPU time.

| bench | runs | minutes of one core | of which ngspice CPU (command benches) |
|---|---|---|---|
| lane (chain and deck, 3 corners) | 3 | 116.5 | 103.3; a corner: pulses 7.5, edges 6.3, lane deck 18.1, the rest 2.8 |
| model_check (the same chain and deck, model eye) | 3 | 115.3 | 103.7 |
| rx_offset (30 mismatch samples, tt) | 30 | 68.6 | |
| latency | 3 | 44.0 | 37.1 |
| model | 3 | 33.1 | 29.7 |
| trim | 3 | 30.3 | |
| dly | 3 | 15.9 | |
| zq | 3 | 11.7 | 9.5 |
| predrv, ffe, clk, split, rx, slice, logic | 19 | 23.5 | |
| spec total | | 459 | on 8 cores the spec stage took 58 minutes |
| faults (zq and model at three corners, logic once) | | about 46 (the same benches; the stage took 19 minutes) | |
| total | | about 505: CI took 78 minutes on 8 cores; about 253 minutes on two | |

The lane deck alone costs 7.85 / 7.96 / 8.00 CPU s a checked bit at tt / ss_hot / ff_cold in CI
(5.7 to 5.9 in plain runs on a quieter machine) (row lane_cost, against 3: pending).
Every lane-type bench repeats its block measurements (no shared results), so the lane and
model_check chains each cost about 35 minutes of a core a corner.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | leaf blocks as xschem schematics drawn by hand, one block a file, with their sub-cells (sst_finger, trimph, dqs_mux_leg, psdl_sel, psdl_crs, psdl_fine) |
| `layout/` | `mux4.tcl`, the Magic script that draws mux4 alone (`make layout` writes build/layout/mux4.gds); `signoff/mux4.toml` judges it |
| `behav/` | a behavioural view of each leaf, same ports |
| `spice/` | levels above: `sst_drv`, `tx_dq`, `tx_dqs`, `rx_dram`, `zq`, `qec` (qec_rep, qec), `lane`; `ddrv`, the benches' kit-device data driver |
| `channel/` | the channel's scikit-rf reference and fit (`fit_channel.py`), the generated SPICE view `chan3.spice`, its check |
| `benches/` | ngspice decks, `gigdq.py` (the lane's command benches), `logic.py` (the logic's), stimulus generators, PRBS7 checker, post-processing |
| `rtl/` | the logic in SystemVerilog (`rtl/README.md`: ports, registers, modes, training) |
| `model/` | the lane's model in NumPy and scipy; `fixtures/synthetic.json` (made-up values, named so) |
| `tests/` | pytest: PRBS7 checker, model; `tests/logic`: cocotb bench, training entry, reset and Yosys tests, measured records; `tests/faults`: the planted faults; `run.sh`, what `make test` runs |
| `signoff/` | `gigdq.toml` (cells, benches, the project's own rows, faults), `mux4.toml` (the drawn mux4 alone, with its trim rows and layout fault), `gigdq.limits.toml` and `mux4.limits.toml` (copies of the locked limits), `pending` |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md` (design failures: what, cause, fix), `qec.md` (QEC blocks and runs), `crossed_corners.md`, `plots/` |

Buses are written out MSB first as scalar ports (`d7 .. d0`, `t0_5 .. t0_0`). A slice's weight
w is its instance multiplier (m = w); ngspice puts an X line's m in place of the kit devices'
own, so every device inside a multiplied cell keeps m = 1 (doc/failures.md). xschem writes a
sub-cell into every netlist that uses it; the benches take each subcircuit once
(`benches/plain_run.py`, `subckts`).

Drawings: `xschem -q -x --rcfile xschemrc --tcl 'set dark_colorscheme 0' --svg --plotfile
build/NAME.svg cells/NAME.sch` with `PDK=ihp-sg13g2`, then `rsvg-convert -b white -w 1800`
(ImageMagick's own SVG reader drops xschem's wires and text).

## Interfaces changed from the plan

- **phase_dly has a 5-bit code, dly[4:0]** (architecture: 4 bits): with a 4-bit code a step of
  at most 12 ps at ss_hot caps the range there at 180 ps (doc/failures.md). Reset value 18.
- **The post data reach the slices inverted.** mux4 serialises NOT p_k on outp, so a slice with
  sel = 1 drives pin as it is; main and post paths are the same gates in the same parity (F6).
- **rx_dram has a supply port a domain**, for the energy row.
- **A slice's ZQ codes are static rail switches** in each finger (sst_finger); the data switch
  of every finger is driven by one NAND2/NOR2 pair (lane cost, F11).
- **The logic's register block** is addressed as in `rtl/README.md`; ffe, dly, the ZQ codes, the
  trims, dcd and tap survive power-down.

## Parts to come

Listed in `signoff/pending` with their rules (doc/design_review.rst): the logic's OpenROAD flow
(its rows stay pending until `benches/flow.py` is a bench of signoff/gigdq.toml), and the misses
of the drawn mux4, the psdl, the qec bench and the mismatch runs (`doc/qec.md`,
`doc/unmet.md`). `doc/corners.py` writes `doc/corners.md` (codes, every row's figure at each
corner, energy by domain, CPU) from a `signoff run` folder.
