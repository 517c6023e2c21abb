# Gigdq

Gigdq is the write-data slice of a DDR4-style memory-controller PHY, built at transistor level
on the open SG13G2 kit (1.2 V thin-oxide CMOS): one single-ended DQ bit and its DQS strobe at
2.0 Gb/s a pin. Eight-bit words from the controller's logic pass an 8:4 flop stage and a
quarter-rate 4:1 mux clocked by four phases at 500 MHz (with 6-bit trims a phase for the
quadrature-error-correction loop to come), a predriver with a duty-cycle trim, and a 40 ohm
source-series-terminated driver of 24 slices of 960 ohm with a two-segment FFE and ZQ codes; a
modelled board channel with two PRBS7 aggressors carries it to a DRAM-side receiver with 60 ohm
ODT, a DQS receiver against Vref and two StrongARM slicers, one on each strobe edge.

```
 d[7:0] --> ser8to4 --q[3:0],p[3:0]--> mux4 --out--> predrv --> sst_drv (24 x 960 ohm) --> DQ pad
 ld <-- clkdiv <-- c0          c0..c3 --> phase_dly (launch) --> trims --^   outp --> predrv --^
 phi0..7 (bench) --> clkbuf --> c0..c3, s0..s3                                   |
 s0..s3 --> dqs_mux --> predrv --> sst_drv --> DQS pad                   chan3 (victim + 2 PRBS7 aggressors)
                                                  |                              |
                                   chan3 copy (aggressors quiet)          DQ RX pad --- odt60
                                                  |                              |
                                      DQS RX pad --- odt60              sa_slicer r (dqs_t), f (dqs_c)
                                      dqs_rx (vs Vref) --> dqs_t, dqs_c --^
```

## Results

Every figure below names the run that made it. "CI" is `make test` (which runs `signoff run
signoff/gigdq.toml`) on a clean clone on 2026-12-20; "sweep" is `python3 benches/plain_run.py
benches/lane.sp --corner tt --param dly=9 --param ffe=N` on the same transistor netlists
(plain ngspice, the kit's models, 2026-12-20); "blocks" is `signoff sim signoff/gigdq.toml BENCH
--corner tt,ss_hot,ff_cold` on 2026-12-20 (run folders build/signoff/lead_blocks, lead_mux,
lead_offset), whose figures the CI run reproduced to the last digit for every row it judges.
The verdict of the CI run was SIGNOFF OPEN (24 of 44 items passed, the rest on
`signoff/pending`), and `make test` closed with `gigdq: 4 passed, 0 failed`.

### The lane (rows of the specification), transistors from the xschem schematics

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| prbs_errors | 0 errors | 0 | 0 | 0 | CI |
| prbs_bits | >= 127 bits | 169 | 169 | 169 | CI |
| eye_height | >= 150 mV | 353.4 | 314.3 | 369.0 | CI |
| eye_width | >= 0.55 UI | 0.892 | 0.844 | 0.896 | CI |
| errors against the sent bits after alignment (second review, case 1) | | 0 of 176 | 0 of 176 | 0 of 176 | CI |

The lane also prints each slicer's sampling instant against its eye centre (finding F1):
slicer r (rising strobe) +12.6 / +23.3 / +0.6 ps and slicer f (falling strobe) +35.0 / +42.8 /
+42.0 ps at tt / ss_hot / ff_cold (CI; positive: the slicer samples after the eye centre),
inside the +-50 ps of the sampling-point budget at every corner, with the launch code 18 that
centres tt. The f slicer trails r by 22 to 41 ps: the strobe's duty error through dqs_rx
(pending). Bench settings: FFE 4, ZQ codes 16/16, launch code 18, DCD 8, trims 0.

### Other rows of the specification

| row | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| deemphasis_max (ffe 7) | >= 6 dB | 7.59 | 7.59 | 7.60 | blocks (ffe) |
| deemphasis_zero (ffe 0) | <= 0.2 dB | 0 | 0 | 0 | blocks (ffe) |
| deemphasis_pull_up (slope, ffe 7) | 36..44 ohm | 40.1 | **46.0** | **35.3** | blocks (ffe); tt ZQ codes at every corner: the ZQ loop is not built (pending) |
| deemphasis_pull_down | 36..44 ohm | 40.0 | **45.6** | **35.5** | blocks (ffe); as above |
| qec, zq, latency, energy, model, logic, flow rows | | not built yet | | | `signoff/pending` |

### Leaf blocks (the project's own rows, from the architecture's block budgets)

| block: figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| clkdiv: c0 to ld | <= 150 ps | 100.6 | 139.3 | 76.4 |
| ser8to4: bit errors / capture slack | 0 / >= 0 ps | 0 / 483 | 0 / 258 | 0 / 630 |
| phase_dly: base / range / largest step / mismatch | range >= 180, step <= 12, mismatch <= 3 ps | 104 / 231 / 10.0 / 0.6 | 134 / 262 / 11.7 / 0.9 | 83 / 183 / 7.6 / 0.2 |
| mux4 trim: range / largest step / monotonic (F7) | >= 36 / <= 1.3 ps / 1 | 51.3 / 0.84 / 1 | 71.1 / 1.17 / 1 | 39.6 / 0.66 / 1 |
| mux4 split: true/complement skew (F5) | <= 2 ps | **8.7** | **9.1** | **6.4** |
| mux4: c to out, rise/fall difference | none set | 247 / 2.1 | 341 / 12.5 | 172 / 16.4 |
| mux4: outp against out (F6) | none set | 0.8 | 1.1 | 0.6 |
| predrv: delay / edge 20-80 % / DCD span | span >= 16 ps | 200 / 38 / 22.4 | 274 / 54 / 29.5 | 150 / 28 / 17.3 |
| sst_slice: chord pu / pd at code 16 | (ZQ sets it) | 959 / 956 | 1098 / 1083 | 840 / 855 ohm |
| sst_slice: slope against chord pu / pd (F4) | <= 3 % | 0.64 / 0.22 | 1.12 / 0.47 | 0.35 / 0.13 |
| sst_slice: code range below / above mid, step | >= 25 %, <= 2.5 % | 27.6 / 25.9, 2.38 | same | same |
| dqs_rx: delay / skew / duty error | <= 120 ps, <= 5 ps, <= 2 % | **182** / **5.5** / **2.6** | **231** / **8.9** / **3.0** | **157** / 3.8 / **2.2** |
| sa_slicer: 20 mV resolved | <= 150 ps | **205** | **296** | **150.1** |
| sa_slicer: offset sigma, 30 samples | <= 5 mV | **11.2** | | |
| sa_slicer: aperture after the clock's 50 % | none set | 22.5 | 27.5 | 17.5 |
| odt60 | untrimmed | 59.9 | 66.3 | 54.2 ohm |

Bold figures miss; each is a row in `signoff/pending` with its cause. The mux and predriver
delays are well over the architecture's latency budget lines (80 and 150 ps); the latency row
itself (3.5 ns) is still to be benched.

![eye at tt](doc/plots/eye_tt.png) ![channel loss](doc/plots/channel_loss.png)


## Set-up: the two commands

```
make lane    # the lane at tt through signoff's simulator, then doc/plots/eye_tt.png
make test    # what CI runs: netlists, channel check, unit tests, signoff run, pending list
```

Both need the machine's tools: ngspice 45, xschem, the SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk), Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (`.ci/run`
installs these), and **`signoff`**, the project's sign-off tool, which judges every row of the
specification over the three corners. The last line of `signoff run signoff/gigdq.toml` is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every miss is on the pending
list `signoff/pending` (printed by `make test`), which also lists every row, cell and fault of
the specification not built yet.

Other targets: `make netlist` (xschem leaf cells to build/netlist), `make channel` (check the
channel view against its scikit-rf reference), `make channel-fit` (regenerate it),
`make lane-mix BEHAV="mux4 predrv"` (a lane with some blocks behavioural, plain ngspice, never
signed off).

## Layout of the project

| folder | what |
|---|---|
| `cells/` | leaf blocks as xschem schematics, one block a file; `cells/gen/` holds the scripts that write the generated ones (each .sch says so on its first line) |
| `behav/` | a behavioural view of each leaf, same ports (B-sources, switches, XSPICE with delays in ps) |
| `spice/` | levels above: `sst_drv`, `tx_dq`, `tx_dqs`, `rx_dram`, `lane` |
| `channel/` | the channel's scikit-rf reference and fit (`fit_channel.py`), the generated SPICE view `chan3.spice`, its check |
| `benches/` | ngspice decks, the lane's stimulus generator, PRBS7 checker and post-processing |
| `signoff/` | `gigdq.toml` (cells, benches, the project's own rows), `gigdq.limits.toml` (copy of the locked limits), `pending` |
| `tests/` | unit tests of the bench's PRBS7 checker; `run.sh`, what `make test` runs |
| `doc/` | `failures.md` (design failures: what, cause, fix), `review.md` (review findings and their tests), `plots/` |

Buses are written out MSB first as scalar ports (`d7 .. d0`, `t0_5 .. t0_0`). A slice's weight
w is its instance multiplier (m = w); every device inside sst_slice keeps m = 1, because ngspice
puts an X line's m in place of the kit devices' own (doc/failures.md).

## The lane bench

`benches/lane.sp` is the bench of the four lane rows. It runs the transistor lane
(`spice/lane.spice`: clock buffers, clkdiv, tx_dq, tx_dqs, two copies of the channel, rx_dram)
for 98 ns: the bench's eight phases at 500 MHz (50 ps edges) through clock buffers on the lane's
VDD, reset released at 2.5 ns, 22 PRBS7 words (seed 0x5B, LSB first, 176 bits) on d[7:0] from
`benches/lane_stim.inc` (generated by `benches/lane_stim.py`), each word moving 2 ns before the
ld rise that captures it, and two PRBS7 aggressors (the same sequence at bit offsets 42 and 85,
40 ohm sources, 60 ohm ODT at their far ends) on both sides of the DQ line. Every supply domain
has its own source (clocks, DQ TX core and I/O, DQS TX core and I/O, each ODT, dqs_rx core and
I/O, slicers), Iref is 100 uA and Vref = 0.70 x VDDQ. `benches/lane_post.py` then reads the
slicers' q after each strobe edge, aligns them with the sent bits, runs the self-synchronising
PRBS7 checker (`benches/prbs.py`) and measures the eye at the RX pad (bits 16 on, four UIs
folded on one with the ideal 500 ps bit clock) and each slicer's sampling instant (strobe
crossing plus the slicer's aperture) against the eye centre.

### Bench settings and where they come from

| setting | value | from |
|---|---|---|
| ZQ codes pu / pd | 16 / 16 | `signoff sim signoff/gigdq.toml zq_sweep --corner tt` (2026-12-20): the chord nearest 960 ohm, 958.9 ohm pull-up and 955.9 ohm pull-down at code 16 (code 15: 975.7 / 972.6, code 17: 942.6 / 939.7 ohm). The same codes stand at every corner until the ZQ loop exists. |
| FFE code | 4 (3.52 dB) | the code with the largest eye height x width at tt; the sweep (below) |
| launch delay dly[4:0] | 18 | the sweep at dly = 9 put both slicers 56 to 109 ps late at tt (strobe path: dqs_rx 182 ps plus the slicer's 22.5 ps aperture); phase_dly adds about 7.5 ps a code at tt, so 9 more codes centre the rising-strobe slicer at tt; its register's reset value is 18 |
| DCD trim | 8 (mid) | predrv code 8: 0.37 ps of rise/fall skew at tt (blocks, predrv) |
| QEC trims | 0 | the QEC loop is not built yet |

FFE sweep at tt (sweep runs, dly = 9; every code error-free over 169 checked bits):

| ffe | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| de-emphasis (dB, ideal) | 0 | 0.76 | 1.58 | 2.50 | 3.52 | 4.68 | 6.02 | 7.60 |
| eye height (mV) | 320.0 | 332.1 | 344.2 | 356.3 | 354.8 | 320.5 | 279.4 | 235.3 |
| eye width (UI) | 0.802 | 0.834 | 0.864 | 0.884 | 0.894 | 0.892 | 0.882 | 0.872 |
| height x width (mV UI) | 256.6 | 277.0 | 297.4 | 315.0 | 317.2 | 285.9 | 246.4 | 205.2 |
| slicer r / f offset (ps) | 56 / 79 | 59 / 82 | 63 / 85 | 68 / 90 | 75 / 98 | 80 / 102 | 83 / 106 | 87 / 109 |

At ss_hot and ff_cold the same netlists at ffe 3, dly 9 (plain runs, 2026-12-20) were error-free
with eyes of 328.1 mV / 0.830 UI and 379.4 mV / 0.892 UI, slicers 90 / 109 and 49 / 90 ps late.

## Interfaces changed from the plan

- **phase_dly has a 5-bit code, dly[4:0]** (architecture: 4 bits). With a 4-bit code a step of
  at most 12 ps at ss_hot caps the range there at 180 ps, and the delay a code varies 1.7 times
  between ss_hot and ff_cold, so ff_cold reached only 84 ps (doc/failures.md). 31 steps allow
  a 2x spread. Its base delay is small (about 104 ps at tt) because the lane sets the launch
  delay against the strobe path (about 205 ps at tt), not above it.
- **The post data reach the slices inverted.** mux4 serialises NOT p_k on outp (p_k = q_(k-1)
  as planned, inverted at mux4's static data inputs, which costs no timing), so a slice with
  sel = 1 drives pin as it is. The slice's main and post paths are then the same gates in the
  same parity (F6); the first cut, with the inversion inside the slice, skewed them by 81 ps.
- **rx_dram has a supply port a domain** (the DQ ODT, the DQS ODT, dqs_rx's input stage and its
  restore, the slicers), so that the energy row is one step away.
- **A slice's weight is its instance multiplier.** Every device inside sst_slice keeps m = 1.

## Parts to come, and the rules they carry

These are listed in `signoff/pending`; the review findings that bear on them (doc/review.md)
are written into their descriptions here, so that the part is built to them.

- **psdl** (pulse-shrinking line, shared by the replicas): 32 coarse taps of at least 32 ps at
  ff_cold, then 64 fine stages of 2.0 to 2.5 ps at ss_hot with a set latch each; pol measures
  0-in-1 pulses too (F2, F5). The fine line spans at least 60 ps plus one coarse tap plus margin
  at every corner, and delta is held at ss_hot (second review, case 2): add fine stages or
  shorten the coarse taps rather than let one tap clip the long UI at 64 and the next the short
  one at 0.
- **QEC training** (logic, on the model): range on the mean of the four counts; a count of 0 or
  64 re-ranges and never compares (F2); every UI read through both replicas, every phase
  stepped against its cumulative position error (F3). It stops only when the four counts are
  equal, or differ by one where the mean lies between counts; at the pass limit it keeps the
  codes with the smallest count spread (second review, case 3). Cases skew each phase in turn.
- **The qec bench** (UI spread): run with 1010 and with 0101 from the same codes, aligned to
  c0, and report the larger spread as qec.ui_spread_ps (second review, case 4).
- **zq_cmp and the ZQ loop**, **the replicas**, **the drawn mux4** and its analog configuration,
  **the logic** (sequencer, PRBS7 generator and checker with the lane's zero-run guard, register
  block, modes), **the model**, **the flow**, and the **latency** and **energy** benches.

## Simulation notes

- A lane run takes about 40 minutes of one core (39 min at tt alone; 40 to 42 min a corner with
  the three corners side by side in CI, whose whole `make test` took 45 minutes on 8 cores).
- ngspice keeps every node in memory unless told otherwise: the lane `.save`s only what the
  post-processing reads (a run without it grew past 1 GB and crawled).
- ngspice caps its internal step at the print step of `.tran`: benches use 5 to 10 ps.
- The kit's resistors' body terminal must be on a real net; `sub!` inside a subcircuit floats.

