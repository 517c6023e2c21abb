# QEC: replicas, pulse-shrinking line and the UI spread

The blocks, benches and runs of the quadrature-error loop on transistors. Runs are named by
their command and folder; none of these is a CI run (the last CI run, README, predates them).

## Blocks

| block | file | what it is |
|---|---|---|
| mux4 | cells/mux4.sch, cells/trimph.sch; layout/mux4.tcl | window-decoded 4:1: per window a NAND2 (wpb_k from ct_k, cb_k+1) and a NOR2 (wn_k from cb_k, ct_k+1) shared by out and outp, two-high stacks with the data device at the rail and the window device at out; trims in trimph: pMOS switches on x over nMOS gate caps, bits 3 to 5 split half onto the buffered y (nMOS switches, pMOS caps), an output inverter (F22); drawn in Magic, 290 extracted devices, 6676 um2 |
| qec_rep | spice/qec.spice | one replica: mux4 (post data low), predrv_rep, one sst_slice input, pform |
| predrv_rep | cells/predrv_rep.sch | predrv device for device up to stage 3 (same input load, same DCD trim), one of its 16 output fingers and 15 dummy fingers |
| pform | cells/pform.sch | out = in AND en, from predrv_rep to psdl's pa or pb |
| psdl | cells/psdl.sch, psdl_sel, psdl_crs, psdl_fine | sel and pol input muxes, a lead-in and 31 coarse rppd units (taps 0..31, NAND2 tap tree), 64 fine rppd stages each with a set latch (therm0..63), a clear buffer |
| qec_rep_in | spice/qec.spice | a replica's load on the phases at en 0: mux4's four input pairs and feet as extracted (pre_layout=0), the c0..c3 wires |

The latency and pulse decks carry both replicas on phase_dly's outputs, idle (en 0) and
loaded by psdl's input mux, so that the phases carry all three mux4s as in the product. The lane
deck and qec_spread carry each replica as qec_rep_in, what the phases see of it at en 0: cd
edges within 0.17 ps and energy within 0.1 % of the whole replica (doc/failures.md, Lane bench).

## Benches

| bench | deck or command | figures |
|---|---|---|
| split | benches/split.sp | true/complement skew, rise/fall difference on 1011 and 1010, c to out |
| trim (mux4.toml) | benches/trim.sp | range, largest step, monotonic and rise/fall match over 64 codes on a running clock, both out edges, on the extracted layout |
| psdl | benches/psdl.sp | per-tap loss and per-stage shrink from one 2.2 ns pulse; count against width at one tap, both polarities (pol 0 picks the tap, pol 1 runs after it at the same tap), a warm-up pulse, then nine points 1 ps apart; span margin (span - 60 - largest tap), mid-scale taps for 470 and 530 ps (F2) |
| redges (in the chains) | benches/redges.sp | bench phase K to the pad, dmain and replica A's psdl input, rise and fall, dcd codes 0 5 8 10 15 (benches/gigdq.py fills the other codes on the cubic fitted to them); each trim's effect on each phase's rising and falling edge on those paths at trim codes 0 16 32 63, dcd 8, on a running clock (the others by PCHIP); each phase's edge with 30 ps on bench phase 1; rep_dcd_track_ps |
| lane (its spread deck) | python3 benches/gigdq.py lane | the lane chain (ZQ, pulses, redges, psdl), QEC and DCD in Icarus with 30 ps on c1, then benches/qec_spread.sp beside the lane deck: the UI widths at the DQ pad (250 fF, 60 ohm to VDDQ) on 1010 and 0101, untrained and trained; until 2026-12-22 the qec bench (`benches/gigdq.py qec`), which the runs below name |
| qec-sweep (outside CI) | make qec-sweep | the other phases and both signs; run at tt and ss_hot on the redrawn mux4's extraction, below |

## Figures

mux4 on the extracted layout 72653ac (`signoff sim signoff/gigdq.toml split`, build/lead/split3;
`signoff run signoff/mux4.toml`, build/layout2/full2; 2026-12-21), and with the trim caps refitted
on its extraction (cd93774: 224 devices, 44.97 x 130 um; `signoff run signoff/mux4.toml`,
build/trimfit/full: DRC, LVS, pex and the layout fault pass; split: build/lead/split4):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| split skew (ps) | <= 2 | 2.86 | 5.70 | 1.91 |
| rise/fall difference, 1011 / 1010 (ps) | <= 5 | 2.93 / -0.99 | 5.10 / -0.50 | 2.08 / -0.87 |
| c to out (ps) | | 236.1 | 338.0 | 171.6 |
| split skew (ps), cd93774 | <= 2 | 2.78 | 5.37 | 1.78 |
| rise/fall difference, worse pattern / 1010 (ps), cd93774 | <= 5 | 2.36 / -1.10 | 4.27 / -0.62 | 1.69 / -0.92 |
| c to out (ps), cd93774 | | 236.8 | 339.0 | 172.0 |
| trim range (ps), layout 72653ac | > 30.1 (lock), >= 36 | 40.69 | 57.13 | 31.22 |
| trim largest step (ps) / monotonic, layout 72653ac | <= 1.3 / 1 | 1.08 / 0 | 1.49 / 0 | 0.84 / 0 |
| trim range (ps), caps refitted on the extraction (cd93774) | > 30.1 (lock), >= 36 | 48.42 | 67.72 | 37.15 |
| trim largest step (ps) / monotonic, cd93774 | <= 1.3 / 1 | 0.906 / 1 | 1.277 / 1 | 0.702 / 1 |

The rail-first stack that came before it read -24.2 / -37.9 / -10.2 ps of rise/fall difference
on 1010 on its layout (doc/failures.md).

psdl (plain runs of benches/psdl.sp, build/psdl/proto and build/psdl2, 2026-12-21; pol 0):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| fine stage shrink, min..max (ps) | 2.0..2.5 at ss_hot, <= 2.5 | 1.99..2.35 | 2.15..2.47 | 1.63..2.48 |
| fine span (ps) | | 137.4 | 144.6 | 130.4 |
| coarse tap step (ps) | >= 32 | 45.4..47.6 | 47.8..50.4 | 40.8..42.6 |
| span margin: span - 60 - largest tap (ps, R2) | >= 0 | 29.8 | 34.2 | 27.8 |
| monotonic / missing counts | 1 / 0 | 0 / about 20 | 1 / 20 | 0 / 19 |

ss_hot through signoff (`signoff sim signoff/gigdq.toml psdl --corner ss_hot`, build/lead/psdl_ss2,
2026-12-21, the mended deck): stage shrink 2.142..2.494 ps, span 144.6 ps, tap step from 47.77 ps,
margin 34.2 ps, reference tap 7; the count sweep (1 ps steps at pa) reads 0 2 7 9 11 13 14 16 18 19
(pol 0): near the line's start a pulse shrinks by about half a stage's wide-pulse figure, so the
count moves by about 2 a ps; 470 and 530 ps land at mid-scale on taps 4 and 5.

QEC on the rail-first mux4 (python3 benches/gigdq.py qec, build/gigdq/qec/tt and
build/gigdq/qec_resume/ff_cold, 2026-12-21): codes t 34 0 34 34, dcd 0 (tt) and 47 0 47 47,
dcd 0 (ff_cold), qec_fail 1 (dcd at 0); spread 75.2 / 37.2 ps (0101 the worse), untrained 147.3
/ 109.8 ps. The DCD trim ran out against that stack's rise/fall difference; the window-decoded
mux4 removes it.

QEC on the extracted window-decoded mux4 (`signoff sim signoff/gigdq.toml qec`, build/lead/qec3 for
tt and ff_cold on layout 72653ac, build/lead/qec_ss for ss_hot on cd93774, 2026-12-21):

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| ZQ pu / pd | | 16 / 17 | 26 / 25 | 9 / 11 |
| trims t0 t1 t2 t3, dcd, tap | | 37 0 43 41, 11, 7 | 20 0 24 22, 11, 5 | 53 0 59 57, 10, 8 |
| qec_fail | 0 | 0 | 0 | 0 |
| UI spread untrained, 1010 / 0101 (ps) | | 53.64 / 48.84 | 48.36 / 49.36 | 59.47 / 44.71 |
| UI spread trained, 1010 / 0101 (ps) | <= 12 | 12.58 / 27.13 | 20.08 / 33.94 | 14.25 / 18.10 |
| UIs on 1010, trained (ps) | | 502.2 495.2 495.0 507.6 | 499.0 495.8 492.6 512.7 | 506.2 491.9 499.0 502.8 |
| 1010 DCD part, trained (ps) | | -2.8 | -8.4 | 5.2 |
| driver's own DCD, dmain to pad (ps) | | 6.81 | 6.69 | 5.57 |
| rep_dcd_track (ps) | <= 2 | 8.22 | 12.67 | 4.40 |
| the model's 1010 spread at the same codes (ps) | | 21.5 | 29.1 | 8.8 |
| CPU s: redges / psdl / qec_spread | | 995 / 1102 / 773 | 742 / psdl and spread in the run's log | 1059 / 1048 / 793 |

QEC with both psdl sweeps at one tap and the count law's gain (by hand, 2026-12-21: benches/psdl.sp
through benches/gigdq.py's deck runner with the CI run's header and cells, pol 0 then pol 1 at its
tap, build/new_tt, build/new_ss, build/new_ff; QEC and DCD in Icarus on the CI records with these
psdl parts, build/repro/*_new; benches/qec_spread.sp at the codes found, build/spread_*). The
model's count law: with u = w - tap_loss[K], x = u + offset - (gain - 1) max(0, knee - u) and
count = #{N : S_(N+1) < x}; gain and offset fitted to each polarity's own sweep, knee its widest u.

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| sweep tap, pol 0 / pol 1 | | 8 / 8 | 7 / 7 | 9 / 9 |
| warm-up count, pol 0 / pol 1 | | 12 / 10 | 0 / 0 | 32 / 32 |
| sweep counts, pol 0 (1 ps steps) | | 32 32 32 34 34 36 36 36 38 | 0 4 7 9 11 13 14 16 18 | 40 42 42 42 43 44 44 44 46 |
| sweep counts, pol 1 | | 30 30 32 32 34 34 34 36 36 | 0 2 5 8 10 12 14 15 16 | 40 41 42 42 42 44 44 44 44 |
| gain, pol 0 / pol 1 | | 1.50 / 1.56 | 4.14 / 5.47 | 1.00 / 1.00 |
| points reproduced of 9, pol 0 / pol 1 | | 6 / 6 | 7 / 6 | 7 / 8 |
| the same by an offset alone | | 4 / 3 | 2 / 2 | 7 / 8 |
| psdl CPU s, pol 0 / pol 1 | | 431 / 514 | 511 / 517 | 396 / 436 |
| trims t0 t1 t2 t3, dcd, tap | | 31 0 36 34, 11, 7 | 19 0 24 22, 10, 5 | 43 0 46 46, 10, 8 |
| qec_fail | 0 | 0 | 0 | 0 |
| UI spread trained, 1010 / 0101 (ps) | <= 12 | 12.75 / 28.34 | 15.89 / 30.97 | 15.65 / 20.48 |
| 1010 DCD part, trained (ps) | | -2.5 | -3.6 | 5.8 |
| the model's 1010 spread at the same codes (ps) | | 22.2 | 24.3 | 7.9 |

The clean-clone CI run of 0204099 (pol 1's sweep at its own tap, offset alone) reproduced 3 / 4,
2 / 5 and 8 / 7 of 10 points and ended with qec_fail 1 at ss_hot (dcd 15, UI spread 50.97 ps).

Through signoff at ss_hot (`signoff sim signoff/gigdq.toml qec --corner ss_hot`, build/q_ss2,
commit 3f755a8, MND 1.27 u): 7 / 6 of 9 points reproduced (gains 4.14 / 5.45), trims 19 0 23 22,
dcd 10, tap 5, qec_fail 0, UI spread 16.83 / 31.86 ps (1010 / 0101), psdl_stage_max 2.35 ps,
psdl_missing 18, psdl_monotonic 1; 2,944 CPU s in all (3,128 in the CI run).
At tt (`--corner tt`, build/q_tt2): both sweeps at tap 7 (by hand, before MND's change: 8), 6 / 6
of 9 reproduced (gains 1.57 / 1.34), trims 31 0 36 34, dcd 10, tap 7, qec_fail 0, UI spread
12.28 / 26.14 ps, psdl_stage_max 2.30 ps, psdl_missing 5, psdl_monotonic 1; 2,953 CPU s in all.
ff_cold has not run through signoff since (by hand above).

## The other phases and signs (qec-sweep, tt)

`python3 benches/gigdq.py qec_sweep --corner tt` (build/gigdq/qec_sweep/tt, 2026-12-21, commit
e992750 with the qec bench's blocks measured once: trim bits, redges, psdl at each polarity; mux4
on its schematic, by hand). 30 ps on one phase ahead of its clock buffer; QEC and DCD trained on
the model, then benches/qec_spread.sp at the codes found. The run was stopped after four of its
seven cases to free the machine for CI; c2 -30, c3 +30 and c3 -30 ps were not run, and no
sweep.json was written (the figures are the run's own say-lines in build/qec_sweep_tt.log).

| skew | t0 t1 t2 t3 / dcd / tap | qec_fail | untrained (ps) | trained 1010 / 0101 (ps) | spread (ps) |
|---|---|---|---|---|---|
| c0 +30 ps | 0 29 29 29 / 9 / 7 | 0 | 64.76 | 16.27 / 16.94 | 16.94 |
| c0 -30 ps | 29 0 0 0 / 9 / 7 | 0 | 65.53 | 17.02 / 16.46 | 17.02 |
| c1 -30 ps | 0 29 0 0 / 9 / 7 | 0 | 65.37 | 16.28 / 17.17 | 17.17 |
| c2 +30 ps | 29 29 0 29 / 9 / 7 | 0 | 65.72 | 16.27 / 17.76 | 17.76 |

Every case trains without its fail flag and leaves 16.9 to 17.8 ps against the row's 12: the same
part of the spread that the qec bench leaves with 30 ps on c1 (the driver's own DCD and the
replica path's DCD against the main path's, rep_dcd_track). Each case's transistor deck took
about 15 CPU minutes (qec_spread.sp, 883 CPU s for c0 +30 ps).


## The other phases and signs on the redrawn mux4 (qec-sweep, tt and ss_hot)

`python3 benches/gigdq.py qec_sweep` by hand at tt and ss_hot on the cells and header of the
clean-clone CI run of b6d983e (spec/lane/C/cells.spice: mux4 as extracted from its redrawn
layout), build/sweep/tt and build/sweep/ss_hot (sweep.json, logs build/sweep/C.log), 2026-12-22;
the table by benches/gigdq.py's sweep_table. 30 ps on one phase ahead of its clock buffer, QEC and
DCD on the model, then benches/qec_spread.sp at the codes found; the seventh case, +30 ps on c1,
is the lane bench's (CI: 12.09 / 21.52 ps). ff_cold was not run.

| corner | phase | skew (ps) | t0 t1 t2 t3 / dcd | qec_fail | untrained (ps) | 1010 (ps) | 0101 (ps) | DCD part before / after (ps) | model 1010 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | c0 | +30 | 0 44 41 43 / 14 | 0 | 78.22 | 11.66 | 11.83 | +11.28 / -9.08 | 11.05 |
| tt | c0 | -30 | 32 1 3 0 / 14 | 0 | 61.73 | 11.94 | 10.48 | +10.84 / -9.25 | 11.51 |
| tt | c1 | -30 | 0 44 6 8 / 14 | 0 | 74.34 | 11.27 | 11.53 | +10.80 / -8.76 | 11.27 |
| tt | c2 | +30 | 30 38 0 38 / 14 | 0 | 66.40 | 11.21 | 11.87 | +11.10 / -8.31 | 11.44 |
| tt | c2 | -30 | 0 4 40 3 / 14 | 0 | 65.22 | 10.81 | 12.22 | +11.27 / -8.62 | 10.52 |
| tt | c3 | +30 | 32 36 38 0 / 14 | 0 | 66.06 | 11.83 | 10.96 | +10.76 / -8.94 | 11.53 |
| tt | c3 | -30 | 0 9 6 43 / 14 | 0 | 69.87 | 11.32 | 11.40 | +10.71 / -8.80 | 11.00 |
| tt | | | CPU 39 min (ngspice, blocks once and 7 cases) | | | | | | |
| ss_hot | c0 | +30 | 0 32 31 32 / 14 | 0 | 83.68 | 24.16 | 18.30 | +6.75 / -20.02 | 26.97 |
| ss_hot | c0 | -30 | 20 0 1 0 / 14 | 0 | 59.43 | 20.07 | 22.33 | +10.89 / -15.83 | 19.30 |
| ss_hot | c1 | -30 | 0 32 6 8 / 14 | 0 | 79.22 | 23.75 | 21.58 | +8.88 / -17.90 | 26.79 |
| ss_hot | c2 | +30 | 18 26 0 26 / 14 | 0 | 66.11 | 23.29 | 20.24 | +8.87 / -18.03 | 26.16 |
| ss_hot | c2 | -30 | 0 4 30 4 / 14 | 0 | 65.16 | 21.39 | 21.03 | +9.55 / -17.13 | 21.41 |
| ss_hot | c3 | +30 | 20 24 26 0 / 14 | 0 | 65.69 | 23.01 | 22.92 | +9.83 / -17.05 | 22.41 |
| ss_hot | c3 | -30 | 0 7 6 32 / 14 | 0 | 71.82 | 22.55 | 17.99 | +7.79 / -18.99 | 24.66 |
| ss_hot | | | CPU 39 min (ngspice, blocks once and 7 cases) | | | | | | |

Every case trains without its fail flag. At tt every phase and sign leaves 10.5 to 12.2 ps
(0101 on c2 -30 ps the worst, 12.22 against 12); at ss_hot 18.0 to 24.2 ps. The DCD part swings
from about +11 ps before the dcd step to -8 to -9 ps after it at tt and -16 to -20 ps at ss_hot:
the step, trained on the replica path (dcd 8 to 14 at every case), overcorrects the pad by the
replica path's own rise/fall difference (F15; rep_dcd_track 11.69 / 17.14 ps). That is what
issue 16's DCD read at the pad through pad_mon is for.

## The other phases and signs with DCD at the pad and CAL (qec-sweep, tt and ss_hot, issue 16)

`python3 benches/gigdq.py qec_sweep --corner C` by hand at tt and ss_hot on commit 14980dd's
netlists from build/netlist, so mux4 here is its **schematic**, not the extracted layout the
lane bench and CI use (the edges at the pad read about 34 ps earlier than the lane's record);
build/gigdq/qec_sweep/C (sweep.json, logs build/sweep16_C.out), 2026-12-22; the table by
benches/gigdq.py's sweep_table with its corners set to tt and ss_hot (ff_cold not run). Training
("qec", "dcd", "cal") on the model, then benches/qec_spread.sp at the codes found; the seventh
case, +30 ps on c1, is the lane bench's (CI of d933c41, extracted mux4: 8.92 / 16.77 ps, dcd 29
/ 31).

| corner | phase | skew (ps) | t0 t1 t2 t3 / dcd | qec_fail | untrained (ps) | 1010 (ps) | 0101 (ps) | DCD part before / after (ps) | model 1010 (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt | c0 | +30 | 0 29 28 29 / 31 | 1 | 75.18 | 14.48 | 7.91 | +12.03 / -9.69 | 3.92 |
| tt | c0 | -30 | 30 0 2 1 / 31 | 1 | 75.10 | 8.06 | 14.30 | +24.71 / +3.54 | 2.69 |
| tt | c1 | -30 | 0 30 1 2 / 31 | 1 | 75.37 | 14.40 | 8.45 | +11.84 / -9.65 | 3.73 |
| tt | c2 | +30 | 29 30 0 30 / 31 | 1 | 75.09 | 13.56 | 7.05 | +11.76 / -9.69 | 3.21 |
| tt | c2 | -30 | 2 0 29 0 / 31 | 1 | 75.45 | 8.32 | 14.43 | +24.42 / +3.24 | 2.51 |
| tt | c3 | +30 | 29 28 29 0 / 31 | 1 | 75.18 | 7.93 | 14.46 | +24.94 / +3.11 | 1.91 |
| tt | c3 | -30 | 1 3 0 30 / 31 | 1 | 75.31 | 14.25 | 8.55 | +12.76 / -8.77 | 2.98 |
| tt | | | CPU 48 min (ngspice, blocks once and 7 cases) | | | | | | |
| ss_hot | c0 | +30 | 0 24 22 23 / 31 | 1 | 83.67 | 9.57 | 3.53 | +21.53 / -6.58 | 4.27 |
| ss_hot | c0 | -30 | 24 0 2 0 / 31 | 1 | 84.04 | 3.52 | 9.27 | +27.27 / -1.10 | 5.46 |
| ss_hot | c1 | -30 | 2 24 0 4 / 31 | 1 | 84.36 | 10.88 | 7.40 | +23.15 / -5.37 | 4.59 |
| ss_hot | c2 | +30 | 23 24 0 25 / 31 | 1 | 83.53 | 8.01 | 2.77 | +22.09 / -6.28 | 3.35 |
| ss_hot | c2 | -30 | 2 1 24 0 / 31 | 1 | 84.42 | 3.74 | 10.51 | +28.53 / +0.41 | 3.89 |
| ss_hot | c3 | +30 | 24 22 23 0 / 31 | 1 | 83.70 | 3.62 | 9.61 | +28.00 / -0.31 | 4.06 |
| ss_hot | c3 | -30 | 0 2 0 24 / 31 | 1 | 84.24 | 9.24 | 3.31 | +21.95 / -6.52 | 4.97 |
| ss_hot | | | CPU 47 min (ngspice, blocks once and 7 cases) | | | | | | |

Every case ends with dcd at 31 and qec_fail (DCD at the pad walks to the trim's end; D 23 to 24
at tt), where the lane bench's case on the extracted mux4 trains to dcd 29 at tt: with the
schematic mux4 the pad's own 1-less-0 width plus pad_mon's residual is beyond the 5-bit trim's
reach. The spread is 7.9 to 14.5 ps at tt and 7.4 to 10.9 ps at ss_hot; the model's 1010 spread
at the same codes reads 1.9 to 5.5 ps, so on this netlist the model and the transistor pad part
by up to 10 ps (not yet split by term; the model's records came from the same run's chain).
