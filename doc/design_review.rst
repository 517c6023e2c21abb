Design review table
===================

One line a finding of the design review: the first round (F1 to F7), the second round's cases
(R1 to R4), the third round (F8 to F13) and, of the fourth, F16 and F21 (the others of that
round, F14, F15, F17 to F20, F22 and F23, come with the issues on trims in periodic operation
and on DCD at the pad). Severity: high, a lane row fails or the loop cannot
converge; medium, a row's margin or a check's power is spent; low, a figure is mis-stated.
"CI" is `bash .ci/run` on a clean clone (`make test`, `signoff run signoff/gigdq.toml`),
2026-12-21; "blocks" is `signoff sim signoff/gigdq.toml BENCH --corner C` on the same netlists,
2026-12-20/21; "logic" is `python3 benches/logic.py`, 2026-12-21 (38 cases). "Layout" is a run on
the drawn mux4 (layout/mux4.tcl at 72653ac), named in the line; CI has not yet run on it
(doc/qec.md).

.. list-table::
   :header-rows: 1
   :widths: 8 6 30 22 34

   * - case
     - severity
     - fix, or reason for none
     - test or run
     - latest result
   * - F1 strobe sampling point
     - high
     - DQS on its own copy of the channel (quiet aggressors); launch delay phase_dly ahead of the
       trims; the lane prints each slicer's sampling offset from the eye centre
     - lane bench (`sample_offset_r_ps`, `sample_offset_f_ps`); row prbs_errors at every corner
     - CI of ea407d2, lane: slicer r -59.6 / -51.2 / -50.9 ps, f -41.7 / -73.8 / +4.7 ps from the eye centre at tt / ss_hot / ff_cold (aperture measured in the run): beyond +-50 ps on one slicer at each corner (pending sampling_offset; the lane deck before this issue's cuts read -58.4 / -42.1 ps at tt, build/h/lane_base in the worktree wt_lanecost); prbs_errors 0 at every corner
   * - F2 psdl range and span
     - high
     - 32 coarse taps, 64 fine stages, ranging on the mean of the four counts, a clipped count
       re-ranges; psdl drawn (cells/psdl.sch): 31 coarse rppd units and a NAND2 tap tree, 64
       fine rppd stages with set latches, pol input
     - logic bench: ranging and clipped-count cases; benches/psdl.sp in the lane bench's chain (the qec bench's until 2026-12-22; psdl_mid_tap for 470 and 530 ps)
     - logic: the ranging cases and a skew beyond the psdl span end as the rule says (passed); psdl plain runs (build/psdl/proto, build/psdl2, 2026-12-21): coarse taps 45.4..47.6 / 47.8..50.4 / 40.8..42.6 ps (>= 32), 470 ps at tap 7 and 530 ps at tap 9 at ff_cold; the count sweep misses counts (pending psdl_monotonic, psdl_missing)
   * - F3 QEC convergence
     - high
     - every UI read through both replicas, each phase stepped against its cumulative error,
       codes shifted to a smallest of 0, stop at equal counts
     - logic bench: 30 ps on each phase, both signs, replica offsets
     - logic: 30 ps on each phase, both signs, two replica offsets, the scaled corners and the three measured records converge (19 QEC cases passed); on transistors (qec bench, build/lead/qec3): QEC and DCD trained on the model with 30 ps on c1 end without qec_fail at every corner (t 37 0 43 41, dcd 11; t 20 0 24 22, dcd 11; t 53 0 59 57, dcd 10) and take the untrained spread from 53.6 / 49.4 / 59.5 ps to 27.1 / 33.9 / 18.1 ps: the driver's own DCD and the replica path's DCD against the main path's stay outside the loop (pending qec_ui_spread, rep_dcd_track)
   * - F4 ZQ chord against slope
     - high
     - rppd fingers carrying >= 80 % of the drop; zq_cmp swaps its inputs and the logic averages
       the two codes; zq rows measure the chord, ffe rows the slope
     - slice bench (own rows); zq bench (chord and slope); ffe bench
     - CI, slice: slope against chord 0.52 / 1.21 / 0.27 % (pu) and 0.15 / 0.32 / 0.10 % (pd) at tt / ss_hot / ff_cold (met); CI, zq: chord 39.82 / 39.51 / 39.55 ohm (pu) and 39.16 / 39.08 / 38.95 ohm (pd), slope 40.03 / 39.98 / 39.66 and 39.22 / 39.21 / 38.99 ohm; zq_cmp thresholds at swap 0 and 1 within 0.4 mV of VDDQ/2, their mean within 0.15 mV (zq_cmp deck, 2026-12-21)
   * - F5 DCD outside the loop
     - high
     - matched true/complement split per phase in mux4; DCD trim in predrv; one-hot and one-cold
       pulses compared by the logic
     - split bench (own row split_skew); logic bench DCD cases
     - layout, split (signoff sim split, build/lead/split4, window-decoded mux4 on its layout cd93774): skew 2.78 / 5.37 / 1.78 ps (8.76 / 9.01 / 6.34 before; missed, pending split_skew); replicas with predrv_rep (predrv within 0.29 / 0.69 / 0.08 ps) and pform, psdl pol input built; the pulse former's own rise/fall difference leaves rep_dcd_track at 12.5 / 18.7 / 7.8 ps (redges plain runs, pending); logic: DCD cases see one-hot against one-cold counts (see F8, F13)
   * - F6 post bit on its own edge
     - medium
     - ser8to4 makes p_k on the same clock as q_k; mux4 serialises p through the same trimmed
       windows; slice paths matched
     - split bench (`post_skew_ps`); drv_tran bench (`drv_post_skew_ps`)
     - split bench (2026-12-20): mux4 outp against out 0.23 / 0.30 / 0.14 ps; drv_tran plain runs (2026-12-21): slice main against post 0.26 / 0.60 / 0.04 ps
   * - F7 trim range against step
     - high
     - 6-bit binary switched-MOS trims; qec_fail at code 63
     - trim bench (own rows trim_range, trim_step, trim_monotonic)
     - CI (schematic, e83fda6), trim: range 51.44 / 71.23 / 39.73 ps, largest step 0.848 / 1.172 / 0.661 ps, monotonic (met); layout (signoff run signoff/mux4.toml, build/layout2/full2): range 40.69 / 57.13 / 31.22 ps (the locked row above 30.1 met; 36 at ff_cold missed), step 1.49 ps at ss_hot, not monotonic (bit weights short of binary with the drawn wiring); caps refitted on the extraction (cd93774; signoff run signoff/mux4.toml, build/trimfit/full): range 48.42 / 67.72 / 37.15 ps, largest step 0.906 / 1.277 / 0.702 ps, monotonic at every corner (met; DRC, LVS and the layout fault pass)
   * - R1 checker stuck at 0
     - high
     - the checkers (lane post-processing and RTL) lock only on a non-zero state and count a run
       of seven zeros; the lane also compares with the sent bits after alignment
     - tests/test_prbs.py; logic bench PRBS cases (flipped bit, receiver stuck at 0)
     - tests/test_prbs.py passed (CI unit step); logic: flipped bit and receivers stuck at 0 and 1 caught (passed); the lane: CI, lane: the checker and the aligned compare both count 0 errors (137 checked, 144 compared) at every corner
   * - R2 fine psdl span at ff_cold
     - medium
     - rule: the fine line spans 60 ps plus one coarse tap plus margin at every corner
     - psdl bench (psdl_span_margin_ps = span - 60 - largest coarse tap)
     - psdl plain runs (2026-12-21): span 137.4 / 144.6 / 130.4 ps, margin 29.8 / 34.2 / 27.8 ps at tt / ss_hot / ff_cold (met); not yet a signoff run at every corner
   * - R3 QEC stop rule
     - high
     - stop on equal counts, or one apart with every cumulative error within half a count; at the
       pass limit keep the smallest spread and set qec_fail
     - logic bench QEC cases
     - logic: every QEC case stops by the rule (equal counts, or one apart with every cumulative error within half a count); residual replica-path spread 0.98 to 4.13 ps on the model
   * - R4 UI-spread bench polarity
     - medium
     - rule: the spread deck runs 1010 and 0101 from the same codes and reports the larger spread
     - lane bench's spread deck (benches/qec_spread.sp: 1010 and 0101 from the same codes, the larger reported; the qec bench's until 2026-12-22)
     - CI of ea407d2 (2026-12-22): spread 1010 / 0101 12.84 / 24.82, 16.83 / 32.46 and 15.08 / 20.57 ps at tt / ss_hot / ff_cold, the larger reported (pending qec_ui_spread); before, qec (signoff sim signoff/gigdq.toml qec, build/lead/qec3, extracted window-decoded mux4, 2026-12-21): spread 1010 / 0101 12.58 / 27.13, 20.08 / 33.94 and 14.25 / 18.10 ps at tt / ss_hot / ff_cold, the larger reported (27.13 / 33.94 / 18.10; against 12: pending qec_ui_spread)
   * - F8 the model cannot see DCD
     - high
     - the model builds UI widths from each phase's measured rise and fall delays, main and
       replica path, every dcd code, never from superposition
     - tests/test_model.py (hot minus cold width = 2 x rise/fall difference); logic bench DCD case
       with 12.5 ps
     - tests/test_model.py passed (CI unit step); logic: dcd moves off 8 with either sign (passed, 0 of 38 cases fail, signoff sim logic, build/lg/merged, 2026-12-21) since predrv's switch units widened its span to 22.48 / 30.24 / 17.50 ps (predrv bench, build/pd/a2_CORNER); before, with sign -1, 12.5 ps needed code 14.9 of the 27.3 ps span and code 15 failed by rule
   * - F9 DCD trim shorter than the DCD
     - high
     - dcd at 0 or 15 sets qec_fail and keeps the best code; rows for mux4's rise/fall difference
       (5 ps) and the slices' own DCD (2 ps) come with the mux4 rework
     - logic bench case beyond the dcd range; lane benches print qec_fail at every corner
     - logic: the case beyond the dcd range ends in qec_fail at code 0 (passed); CI of 695a44d (2026-12-21): the lane's training ends at dcd 10 at every corner and the qec bench's (30 ps on c1) at dcd 10, qec_fail 0 at every corner (predrv span 22.48 / 30.24 / 17.50 ps); layout, split (build/lead/split4): mux4 rise/fall difference 2.36 / 4.27 / 1.69 ps (the worse pattern) and -1.10 / -0.62 / -0.92 ps (1010) on the window-decoded layout (row mux4_dcd met; -24 to -38 ps on 1010 with the rail-first stack); drv_tran through predrv: the slices' own DCD 1.11 / 2.76 / 2.22 ps (row slice_dcd, pending)
   * - F10 trained codes never reach ffe and latency
     - high
     - ffe and latency are command benches of the one script, ZQ trained on the model first
     - rows deemphasis_pull_up, _pull_down and latency at every corner
     - CI: deemphasis_pull_up / _pull_down 39.79 / 39.46, 39.75 / 39.43, 39.46 / 39.18 ohm at tt / ss_hot / ff_cold on the trained codes 16/17, 26/25, 9/11 (met; 46.0 and 35.3 ohm before); latency 2.827 / 3.103 / 2.623 ns on trained codes (met); since 221892a the latency bench trains ZQ only and runs at the QEC reset codes (trims 0, dcd 8), to keep CI within its time (F11)
   * - F11 CI cannot finish on two cores
     - high
     - the lane at most 3 CPU s a bit, 18 words; each bench measures only what its figures need;
       a measured table of CPU minutes per bench (README)
     - lane bench (`lane_cpu_s_per_bit`); CI's time
     - CI of ea407d2 (2026-12-22, clean clone, idle machine): lane deck 252.9 / 244.0 / 261.4 transient iterations a checked bit at tt / ss_hot / ff_cold against 215, 3 CPU s a bit idle (3.33 / 3.17 / 3.40 CPU s a bit under CI's load; pending lane_cost); CI 158.5 CPU minutes, 24.3 minutes on 8 cores (README, Cost of CI; 659 CPU minutes in the CI of 695a44d on a loaded machine). The benches' CPU by corner: doc/corners.md; cuts: doc/failures.md, Command benches and Lane bench
   * - F12 pulses at stale ZQ codes
     - medium
     - each run measures slice curves and comparator, trains ZQ, then takes pulses and edges at
       those codes, then QEC, DCD and the FFE pick, then the deck
     - lane bench at every corner (the run prints each step with its codes; model_check until 2026-12-22)
     - CI of ea407d2, lane bench: model height error 3.79 / 4.01 / 2.91 %, width error 8.55 / 4.51 / 4.31 % at tt / ss_hot / ff_cold, pulses and eyes at the trained ZQ codes, the model at the lane's own trained codes (met)
   * - F13 DCD stop rule can cycle
     - medium
     - stop where the sign of the one-hot minus one-cold difference changes; keep the code with
       the smaller difference
     - logic bench case with the zero between two codes
     - logic: the zero between codes 9 and 10, both signs: the walk stops at the sign change and keeps the smaller |D| (passed)
   * - F16 CI's cost leaves no room on a smaller machine
     - high
     - one lane bench a corner: the chain once, then the lane deck, the spread deck (30 ps on c1)
       and the model's eye at the lane's codes at once; the qec and model_check benches gone; the
       rows qec_ui_spread, its stretch row and the model rows read the lane bench
     - lane bench at every corner; CI's own time and the README's cost table
     - CI of ea407d2 (2026-12-22, clean clone, nothing else running): the lane bench at each corner ran the chain once, then the lane deck and the spread deck at once and printed every lane, spread and model figure: 0 errors in 137 bits, 361.7 / 372.0 / 360.3 mV; UI spread 24.82 / 32.46 / 20.57 ps (pending qec_ui_spread), qec_fail 0; model height error 3.79 / 4.01 / 2.91 %, width error 8.55 / 4.51 / 4.31 % at the lane's own codes (met); CI 158.5 CPU minutes and 24.3 minutes on 8 cores (324 and 47.5 for 99cf15c), about 79 minutes on 2 cores
   * - F21 CI's line undercounted
     - high
     - the model bench keeps to ZQ and pulses; redges.sp sweeps dcd codes 0, 5, 10 and 15 in one
       transient a pattern (the record's 16 codes on the cubic through them), psdl.sp stops its
       first run after the last coarse tap, pulses.sp takes the ffe-0 driver as one slice of
       weight 24; the idle replicas as their load on the phases in the lane, pulses, latency and
       spread decks; the lane deck at reltol 2e-3; lane_cost a count of transient iterations
       (doc/failures.md, Command benches and Lane bench)
     - CI's own time and the README's cost table; the model's figures before and after each cut
       (doc/failures.md)
     - CI of ea407d2: the chain 14.9 / 15.3 / 14.4 CPU minutes a corner (about 23 before; the lane deck 456 / 434 / 466 CPU s, the spread deck 154 / 150 / 157 CPU s); the model bench 3.5 / 3.2 / 3.4; codes as before at tt and ss_hot, one trim code on c2 and c3 at ff_cold with 30 ps on c1 (43 0 46 46 against 43 0 45 45: a tie, doc/failures.md); lane_cost 252.9 / 244.0 / 261.4 iterations a bit against 218 there, 215 since (pending); the whole of CI 158.5 CPU minutes against 200 (README, Cost of CI)
