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
make lane    # the lane bench at tt through signoff, its steps shown as they run, then its rows, figures and doc/plots/eye_tt.png
make test    # what CI runs: netlists, channel check, unit tests, mux4's layout, signoff run on both configurations, pending list
```

Both need the machine's tools: ngspice 45, xschem, Icarus Verilog and Yosys, the SG13G2 kit
under `$PDK_ROOT` (default /opt/pdk), Python 3 with numpy, scipy, scikit-rf, matplotlib, pytest
and cocotb (both commands install any that is missing from PyPI, `make deps`), and **`signoff`**, the project's sign-off tool, which
judges every row of the specification over the three corners, Magic, Netgen and KLayout for
the drawn mux4, and OpenROAD with its flow scripts ($FLOW_HOME, default /opt/orfs/flow) for the
logic's flow bench (`flow/`, doc/flow.md). The last line of `signoff run signoff/gigdq.toml` (and of `signoff run
signoff/mux4.toml`, the drawn mux4 alone) is the verdict: only **SIGNOFF PASS** is signed off. SIGNOFF
OPEN means every miss is on the pending list `signoff/pending` (printed by `make test`), which
also lists every row, cell and fault of the specification not built yet. `make lane` makes the
netlists and mux4's layout itself, prints each step of the bench as it runs (deck, folder, codes,
CPU), then signoff's rows, the lane's figures and the eye plot, missed rows or not; its exit
status is signoff's (0 only when every row of the bench is met at tt; today several are not,
as `signoff/pending` lists, so it exits 1).

Other targets: `make netlist` (xschem leaf cells to build/netlist), `make channel` (check the
channel view against its scikit-rf reference), `make channel-fit` (regenerate it), `make logic`
(the logic's cocotb suite against the model), `make logic-unit` (its reset and Yosys tests),
`make lane-mix BEHAV="mux4 predrv"` (a lane with some blocks behavioural, plain ngspice, never
signed off), `make lane-crossed` (outside CI: the lane on four fixed-seed mismatch samples at each
of the twelve crossings of supply, temperature and MOS corner, `signoff run
signoff/lane_crossed.toml`; doc/crossed_corners.md). `python3 benches/gigdq.py BENCH --corner C` runs one command bench by hand
(build/gigdq/BENCH/C); `python3 tests/logic/make_records.py` regenerates the measured records
of the logic's tests.

## Results

Every figure names the run that made it. "CI" is `bash .ci/run` on a clean clone of commit
8d1212b on this machine with an empty HOME, 2026-12-23 from 19:03 UTC, beside other runs
(`make test`; `signoff run signoff/gigdq.toml` and `signoff run signoff/mux4.toml` at once),
mux4 extracted from its drawn layout (in the lane and spread decks the main mux4 whole and the
two idle replicas as their extracted load on the phases), the other blocks on their xschem
schematics. `doc/corners.md` holds every row's figure at each corner, the
codes the logic trained, the energy and power and the benches' CPU, written by
`python3 doc/corners.py` from that run's folder; `doc/datasheet.md` is the reference.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| PRBS7 errors (lane, trained codes) | 0 | 0 | 0 | 0 |
| bits checked | >= 127 | 137 | 137 | 137 |
| eye height at the RX pad (mV) | >= 150 | 361.1 | 368.7 | 359.8 |
| eye width (UI) | >= 0.55 | 0.910 | 0.858 | 0.878 |
| ZQ pull-up chord (ohm) | 36..44 | 39.82 | 39.51 | 39.55 |
| ZQ pull-down chord (ohm) | 36..44 | 39.16 | 39.08 | 38.95 |
| de-emphasis at ffe 7 (dB) | >= 6 | 7.60 | 7.59 | 7.60 |
| latency, ld rise to the pad (ns) | <= 3.5 | 2.784 | 3.064 | 2.591 |
| energy (pJ/bit, ffe 0) | <= 16 | 9.435 |  |  |
| model against the lane at its codes, height error (%) | <= 20 | 3.94 | 0.86 | 4.30 |
| model against the lane at its codes, width error (%) | <= 20 | 8.79 | 4.43 | 5.24 |
| model eye width at 1e-12, an estimate (UI, stretch) | >= 0.4 | 0.701 | 0.669 | 0.751 |
| UI spread after QEC, DCD at the pad and CAL, 30 ps on c1 (ps) | <= 12 | 8.69 | **17.07** | 9.10 |
| its phase part (ps; printed) | | 1.49 | 1.70 | 2.06 |
| its DCD part (ps) | +-1.1 | **-4.23** | **-8.07** | **+3.65** |
| the model's UIs against the pad's at those codes (ps) | <= 1 | 0.57 | **1.81** | 0.63 |
| QEC, DCD and CAL end without qec_fail | 0 | 0 | **1** | 0 |
| pad_mon's residual after the swap (ps) | <= 0.5 | **5.62** | **10.62** | **10.98** |
| logic cases failing (of logic_tests, 47) | 0 | **3** |  |  |
| logic flow: setup slack, worse of slow and fast (ns) | >= 0 | 0.305 |  |  |
| logic flow: hold slack (ns) | >= 0 | 0.058 |  |  |
| logic flow: DRC violations | 0 | 0 |  |  |
| lane deck transient iterations a checked bit (3 CPU s a bit idle) | <= 215 | **254.6** | **243.1** | **261.8** |
| lane deck CPU s a checked bit, under CI's load and make lane-crossed's (printed; 3.52 at tt alone, make lane, d933c41) | | 5.26 | 5.06 | 5.32 |

Bold figures miss; each is a row in `signoff/pending` with its cause and next step, and
`doc/failures.md` records the attempts at it. At the crossed corners (plain runs outside CI,
`doc/crossed_corners.md`) phase_dly, dqs_rx and mux4's rise/fall difference miss as well.

The width at 1e-12 is an estimate: the statistical eye of the ffe pulses with ISI and crosstalk
PDFs of independent, equally likely bits and 5 ps rms Gaussian random jitter, the driver taken as
linear.

![eye at tt](doc/plots/eye_tt.png) ![channel loss](doc/plots/channel_loss.png)

The eye: the CI run's lane at tt on trained codes (ffe 2; spec/lane/tt/lane of that run's
folder), drawn by `benches/plot_eye.py`; 0 errors in 137 bits, 361.1 mV and 0.910 UI. The
slicers sample -19.8 (r) and +0.3 ps (f) from the eye centre at tt, -13.4 / -35.0 ps at ss_hot
and -23.5 / +40.7 ps at ff_cold, within the architecture's +-50 ps (DLY's reset value 7). On
four mismatch samples at each of the twelve crossings of supply, temperature and MOS corner
(`make lane-crossed`, outside CI; doc/crossed_corners.md) PRBS7 is error-free in 47 of 48 runs;
in the 48th (ss_cold_high, sample 2) the lane's operating point is not found, so PRBS7 is
unproven there (pending lane_crossed_op). Slicer f samples up to 93.6 ps late at the ff
crossings (sampling_offset in `signoff/pending`).

### The verdict (CI)

`bash .ci/run` on a clean clone of 8d1212b (2026-12-23 from 19:03 UTC, beside `make
lane-crossed` and its ss_cold rerun) closed with `gigdq: 6 passed, 0 failed` (exit 0) after 60.5
minutes on 8 cores and 297.7 minutes of CPU (user 17,798 s, system 66 s; high for the load, see
Cost of CI; pending ci_cpu). Every figure equals that of the clean-clone run of afbfb87 (16:40
UTC, doc/corners.md written from each and compared; only the CPU lines differ).
`signoff run signoff/gigdq.toml` gave SIGNOFF OPEN: spec 53 of 72 items passed, every failing
item on `signoff/pending` (qec_ui_spread at ss_hot, qec_trained at ss_hot, logic_failures,
ui_dcd_part, model_ui_error at ss_hot, lane_cost, dqsrx_delay, dqsrx_duty, slicer_resolve,
rep_ab, dly_mm, psdl_monotonic, psdl_missing, rep_dcd_track and pad_mon's padmon_residual,
padmon_rf, padmon_swap_rc, padmon_off_current, padmon_offset); faults OPEN, 3 of 4
(padmon_swap_through listed: its row fails without the fault at every corner). `signoff run
signoff/mux4.toml` gave SIGNOFF PASS (spec 6 of 6, DRC, LVS, pex, faults). The lock was not
compared there (the clone had no ../shared); `signoff lock` on the working tree of 8d1212b:
LOCK PASS.

`signoff run signoff/mux4.toml --release` (the drawn mux4 alone, 2026-12-21) gave SIGNOFF PASS
with nothing refused. `signoff run signoff/gigdq.toml --release` on a clone of 72411c4
(2026-12-22, niced beside other runs, 31.7 minutes, 198.9 CPU minutes; no ../shared, so the lock
was not compared) gave SIGNOFF FAIL: spec 52 of 71 passed, faults 3 of 4. It refused the rows
qec_ui_spread, lane_cost, dqsrx_delay, dqsrx_duty, slicer_resolve, rep_ab, dly_mm, slice_dcd,
psdl_monotonic, psdl_missing, rep_dcd_track, model_ui_error, ui_dcd_part, padmon_residual,
padmon_rf, padmon_cpad, padmon_swap_rc, padmon_off_current and padmon_offset, and the fault
padmon_swap_through (its row fails without the fault): the rows `signoff/pending` lists as
judged, each with its figures and attempts in doc/failures.md. The stretch rows were noted, not
refused (qec_ui_spread_stretch missed, 21.5 ps at ss_hot; model_eye_width_1e12 met).


## The one script: codes from the logic

`benches/gigdq.py` is the command bench of the rows zq, ffe, latency, lane, model and energy
(signoff/gigdq.toml lists every leaf cell in its `cell`). At its corner a run:

| step | what runs | deck or code |
|---|---|---|
| 1 | one slice's pull-up and pull-down chord at VDDQ/2 for codes 0..31; zq_cmp's threshold and decision polarity at swap 0 and 1 | `benches/zq_slice.sp`, `benches/zq_cmp.sp` |
| 2 | ZQ training: the logic (rtl/) in Icarus through cocotb, the model answering zq_cmp | `tests/logic/train.py` |
| 3 | at those ZQ codes: per-phase one-UI pulses at the RX pad, both polarities, ffe 0; aggressor crosstalk; in the lane's own clock path on a running clock, each phase's rise and fall edge at dcd codes 0 8 16 24 31 (the others on the cubic fitted to them) at the pad, at dmain, through replica A and through pad_mon at swap 0 and 1, and each trim's effect on each phase's rising and falling edge at trim codes 0 16 32 63 (the others by PCHIP), and how 30 ps on bench phase 1 moves each phase's edge; the psdl's tap losses, stage shrinks and count sweep | `benches/pulses.sp`, `xtalk.sp`, `redges.sp`, `psdl.sp` |
| 4 | FFE pick: the model's pattern eye on the lane's bits, largest height x width | `model/gigdq_model.py` |
| 5 | QEC, DCD at the pad (through pad_mon; the model answers it at ffe 0, pending pm_ffe) and the replica calibration (o_k) in Icarus against the model, at once: with no skew (the picked ffe written to the register block) and with 30 ps on c1 | `tests/logic/train.py` |
| 6 | the bench's own decks at the codes found | `zq_chord.sp`, `ffe.sp`, `latency.sp`, `lane.sp` with `qec_spread.sp` |

Step 3's decks are independent of each other: the pulses (with crosstalk), the edges and trims,
and the psdl at each polarity run at once, each in its own folder with one ngspice thread,
so a chain's length is its longest deck.

Each bench runs only the steps its figures need: zq, ffe and latency 1, 2 and the deck (latency
at ffe 0, which bounds it from above, and at the QEC reset codes); model 1 to 4 and the model's
eyes (F21); energy 1, 2 and the lane deck at ffe 0 and the QEC reset codes; lane all of them,
the chain once (F16), then at once the lane deck at the codes trained without skew, the spread
deck (`qec_spread.sp`, the UI-spread definition) at the codes trained with 30 ps on c1, and,
when the lane deck ends, the model's pattern eye at the lane's own codes against the lane's eye
(`model_height_error_pct`, `model_width_error_pct`). The lane bench prints the psdl rows and
rep_dcd_track from its own chain. Every step prints the deck, folder, codes and CPU seconds it
used, so each figure traces to its simulation. Benches share no results: each run measures again.

The record that the model reads (`record.json` in the run folder) holds the slice chords, the
comparator thresholds and polarities, the trims per path (pad, replica A's psdl input), phase and
edge, the edges of the main path at the pad and at dmain and of replica A, and how a skew on one
bench phase moves the others' edges (benches/redges.sp), the psdl's per-tap losses, per-stage
shrinks and count sweep for each polarity (benches/psdl.sp), and the pulses (t = 0 one UI ahead
of the first 1's arrival at the RX pad).

The model (`model/`) builds UI widths from the measured edges and per-edge trims (never from
superposition, F8), the psdl count, the ZQ comparator's decision from the measured chords,
thresholds and polarities, the pattern eye by superposition over the lane's bits with the lane's
fold, and the statistical eye at 1e-12 from ISI and crosstalk PDFs with 5 ps rms Gaussian random
jitter. FFE pulses come from the ffe-0 pulses by the driver's equation
p = ((24 - P) h_k(t) - P h_k+1(t - UI)) / 24, which assumes the driver linear; the lane bench
measures what that costs. The pulses are measured at the QEC reset codes; at the lane's codes
each pulse's opening and closing edge moves by the trim curve and the main path's measured edges
(`at_codes`: p'(t) = s(t - a) - s(t - UI - b), s the step the pulse and its copies build).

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

### Cost of CI (F11, F16, F21)

CPU minutes of one core. "CI" is the clean-clone run above (8d1212b, run beside `make
lane-crossed` and its ss_cold rerun, so every CI figure reads high: the lane deck's iterations
are those of the quiet run of d933c41 within 1 %, its CPU 728 against 456 s at tt in ea407d2's): its total is the run's own
(`/usr/bin/time` over `bash .ci/run`), the command benches' figures are the ngspice CPU each
prints (`CPU s by deck`, doc/corners.md), the flow's its `# flow:` line; the other items were not
timed inside CI and carry their figures from runs of each alone (doc/ci_cost.md, 2026-12-22, a
shared machine). The rest is what no item names: Icarus and Python in the chains, signoff
itself, the netlists and the pip check.

| item | corners or samples | CPU min | source |
|---|---|---|---|
| lane (chain, lane deck and spread deck) | 3 | 149.0 (50.0 / 48.8 / 50.2) | CI |
| model | 3 | 15.6 | CI |
| energy | tt | 12.0 | CI |
| latency | 3 | 8.7 | CI |
| zq, ffe | 3 each | 3.7, 1.2 | CI |
| flow (OpenROAD, two threads) | 1 | 26.1 (2,221 s wall) | CI |
| logic (cocotb) | 1 | 1.3 | the CI of d933c41 |
| padmon (3 corners), padmon_mm (20 samples) | 3, tt | about 0.7, 0.5 | the attempt-4 runs (wt_padmon3), not timed in CI |
| block benches (rx, slice, clk, split, predrv, drv_tran, dly) | 3 each | about 21.7 | doc/ci_cost.md, predrv's 1.8 doubled with its 65 ns deck (not timed) |
| mismatch (rx_offset 30, zq_cmp_mc 20, rep_mm 12, dly_mm 15 samples) | tt | 8.2 | doc/ci_cost.md |
| faults (zq_cmp_pair_swapped, logic_qec_step_sign, model_post_select, padmon_swap_through) | | 4.9 | doc/ci_cost.md (padmon_swap_through not timed) |
| mux4's configuration | 3 | 9.4 | doc/ci_cost.md |
| channel, pytest, stimulus, layout | | 0.6 | doc/ci_cost.md |
| rest | | 34.1 | CI total less the above |
| **total** | | **297.7** | CI |

On 8 cores beside the other runs CI took 60.5 minutes. The last quiet measure is the run of
d933c41 (226.1 CPU minutes, 32.7 minutes on 8 cores; on 2 cores about 113 minutes, under CI's
120 by little); issue 23 added no deck to CI, and the lane deck's iterations a bit moved by
under 1 % (lane_cost), so the quiet figure should change little; it was not measured again here.
The plan's 200 is missed (pending ci_cpu, with the cuts it names). `make lane-crossed`, outside
CI, took 597 CPU minutes (86 minutes on 8 cores) for its 48 lane runs.

## Layout of the project

| folder | what |
|---|---|
| `cells/` | leaf blocks as xschem schematics drawn by hand, one block a file, with their sub-cells (sst_finger, trimph, dqs_mux_leg, psdl_sel, psdl_crs, psdl_fine) |
| `layout/` | `mux4.tcl`, the Magic script that draws mux4 alone (`make layout` writes build/layout/mux4.gds); `signoff/mux4.toml` judges it |
| `behav/` | a behavioural view of each leaf, same ports |
| `spice/` | levels above: `sst_drv`, `tx_dq`, `tx_dqs`, `rx_dram`, `zq`, `qec` (qec_rep, qec_rep_in), `lane`; `ddrv`, the benches' kit-device data driver |
| `channel/` | the channel's scikit-rf reference and fit (`fit_channel.py`), the generated SPICE view `chan3.spice`, its check |
| `benches/` | ngspice decks, `gigdq.py` (the lane's command benches), `logic.py` (the logic's), stimulus generators, PRBS7 checker, post-processing |
| `rtl/` | the logic in SystemVerilog (`rtl/README.md`: ports, registers, modes, training) |
| `model/` | the lane's model in NumPy and scipy; `fixtures/synthetic.json` (made-up values, named so) |
| `tests/` | pytest: PRBS7 checker, model; `tests/logic`: cocotb bench, training entry, reset and Yosys tests, measured records; `tests/faults`: the planted faults; `run.sh`, what `make test` runs |
| `signoff/` | `gigdq.toml` (cells, benches, the project's own rows, faults), `mux4.toml` (the drawn mux4 alone, with its trim rows and layout fault), `lane_crossed.toml` (the lane on mismatch samples at the twelve crossings, make lane-crossed, outside CI), `gigdq.limits.toml` and `mux4.limits.toml` (copies of the locked limits), `pending` |
| `doc/` | `datasheet.md`, `design_review.rst` (the review table), `failures.md` (design failures: what, cause, fix), `qec.md` (QEC blocks and runs), `crossed_corners.md`, `plots/` |

Buses are written out MSB first as scalar ports (`d7 .. d0`, `t0_5 .. t0_0`). A slice's weight
w is its instance multiplier (m = w); ngspice puts an X line's m in place of the kit devices'
own, so every device inside a multiplied cell keeps m = 1 (doc/failures.md). xschem writes a
sub-cell into every netlist that uses it; the benches take each subcircuit once
(`benches/plain_run.py`, `subckts`).

Drawings: from `cells/`, `xschem -q -x --rcfile ../xschemrc --tcl 'set dark_colorscheme 0'
--svg --plotfile ../build/NAME.svg NAME.sch` with `PDK=ihp-sg13g2` (run from elsewhere, the
project's own symbols show as missing), then an SVG renderer that keeps xschem's CSS classes
(`rsvg-convert -b white -w 1800`; ImageMagick's own SVG reader drops xschem's wires and text).

## Interfaces changed from the plan

- **phase_dly has a 5-bit code, dly[4:0]** (architecture: 4 bits): with a 4-bit code a step of
  at most 12 ps at ss_hot caps the range there at 180 ps (doc/failures.md). Reset value 7, the
  code that centres the slicers' sampling at tt (the architecture's rule).
- **The post data reach the slices inverted.** mux4 serialises NOT p_k on outp, so a slice with
  sel = 1 drives pin as it is; main and post paths are the same gates in the same parity (F6).
- **rx_dram has a supply port a domain**, for the energy row.
- **A slice's ZQ codes are static rail switches** in each finger (sst_finger); the data switch
  of every finger is driven by one NAND2/NOR2 pair (lane cost, F11).
- **The logic's register block** is addressed as in `rtl/README.md`; ffe, dly, the ZQ codes, the
  trims, dcd and tap survive power-down.

## Parts to come

Listed in `signoff/pending` with their rules (doc/design_review.rst), the attempts made in
`doc/failures.md`: the misses of the drawn mux4, the psdl, the spread deck, the receiver and the
mismatch runs and the crossed corners. `doc/corners.py` writes `doc/corners.md` (codes, every
row's figure at each corner, mismatch rows, energy and power, CPU) from a `signoff run` folder.
