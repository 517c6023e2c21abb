Design review table
===================

One line a finding of the design review: the first round (F1 to F7), the second round's cases
(R1 to R4), the third round (F8 to F13), the fourth (F14 to F23) and issue 23 (I23). Severity: high, a lane row
fails or the loop cannot converge; medium, a row's margin or a check's power is spent; low, a
figure is mis-stated. "CI" is `bash .ci/run` on a clean clone (`make test`, `signoff run
signoff/gigdq.toml`), named by its commit; "blocks" is `signoff sim signoff/gigdq.toml BENCH
--corner C` on the same netlists, 2026-12-20/21; "logic" is `python3 benches/logic.py` (47 cases
since issue 16's logic, run in wt_dcdlogic on stand-in records, build/logic_standin, 2026-12-22). "Lane runs" are `signoff sim signoff/gigdq.toml lane --corner C` on the
redrawn mux4's extraction, build/signoff/lane_C, 2026-12-22, whose figures the CI of b6d983e
repeated to the last digit printed; "layout" is a run on the drawn mux4,
named in the line. Parts of F15, F17, F18, F19 and F20 are open (issue 16 and
signoff/pending); their lines say what stands today.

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
     - CI of afbfb87, lane: slicer r -19.8 / -13.4 / -23.5 ps, f +0.3 / -35.0 / +40.7 ps from the eye centre at tt / ss_hot / ff_cold (DLY reset 7); prbs_errors 0 at every corner; with mismatch at the twelve crossings (make lane-crossed) f up to +93.6 ps at ff (pending sampling_offset)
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
     - dcd at 0 or 31 (5 bits since issue 16) sets qec_fail and keeps the best code; rows for
       mux4's rise/fall difference (5 ps) and the slices' own DCD (2 ps) come with the mux4 rework
     - logic bench case dcd_beyond_range; lane benches print qec_fail at every corner
     - logic: dcd_beyond_range ends in qec_fail, cause dcd at 0 or 31, at code 0, the code of the
       smallest |D| (passed; fails with the end check taken out of the RTL, by hand); CI of 695a44d (2026-12-21): the lane's training ends at dcd 10 at every corner and the qec bench's (30 ps on c1) at dcd 10, qec_fail 0 at every corner (predrv span 22.48 / 30.24 / 17.50 ps); layout, split (build/lead/split4): mux4 rise/fall difference 2.36 / 4.27 / 1.69 ps (the worse pattern) and -1.10 / -0.62 / -0.92 ps (1010) on the window-decoded layout (row mux4_dcd met; -24 to -38 ps on 1010 with the rail-first stack); drv_tran through predrv: the slices' own DCD 1.11 / 2.76 / 2.22 ps (row slice_dcd, pending)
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
     - logic bench case dcd_between_codes
     - logic: the pad's zero between codes 17 and 18 (5 bits, at the pad), both signs: the walk stops at the sign change and keeps the smaller |D|, the model's D at that code (passed)
   * - F14 the trims move the pad's edges by less than the model says
     - high
     - every trim figure on a running clock; mux4's trim bank redrawn so that a code moves the
       rising and falling out edges alike (F22); the model's trim per phase, edge and path read
       in the lane's own clock path by redges.sp (codes 0 16 32 63, PCHIP between), the pad's
       mid-level taken as the spread deck takes it, a skew passed on between phases as measured
     - lane bench at every corner: the spread deck's `ui_phase_part_ps`, the model's four UIs on
       1010 and 0101 and row model_ui_error (at most 1 ps); the trim bench (F22)
     - lane runs: phase part 2.11 / 3.71 / 3.07 ps at tt / ss_hot / ff_cold (16.7 / 20.6 / 18.0 in
       the CI of 99cf15c); model_ui_error 0.547 / 1.643 / 0.638 ps, missed at ss_hot (pending
       model_ui_error); trims 31 0 37 34, 21 0 26 25, 41 0 43 41 with 30 ps on c1, qec_fail 0
   * - F15 the DCD loop trains a path that does not reach the pad
     - high
     - in part: pad_mon drawn (cells/pad_mon.sch: input swap, NMOS pair, converter, inverter)
       with its bench, mismatch run and swap-through fault; the logic's DCD step reads the pad
       through pad_mon (psdl_sel 2, pm_swap 0 and 1, pol = one-cold XOR swap) with the main path
       driving one-hot and one-cold words, the model's counts from edges.pm_s0 and pm_s1;
       psdl's third input pm (psdl_sel3, sel 10); redges.sp reads pad_mon's out at both swaps
       at dcd 0 8 16 24 31; pad_mon redrawn twice more (attempt 4: compensated dividers ahead of
       the swap); open: pad_mon's residual (pending padmon_residual, ui_dcd_part)
     - padmon bench (`padmon_residual_ps` and the other padmon rows); fault padmon_swap_through;
       logic bench case dcd_pad_mon_offset; planned: the spread deck's DCD part within 1.1 ps
     - lane runs of issue 16's merge (build/signoff/m_lane_C, pad_mon attempt 4): DCD at the
       pad trains at tt and ff_cold (dcd 29, 19) and walks to 31 at ss_hot (dcd_fail, pending
       qec_trained); `ui_dcd_part_ps` -4.17 / -8.03 / +3.25 ps against 1.1, following pad_mon's
       residual 5.65 / 10.13 / 11.05 ps (attempt 4; attempts 1 to 3 in doc/failures.md);
       before, CI of d0b4a68: pad_mon's residual 22.72 / 62.26 / 0.23 ps (attempt 1);
       the fault reads 166.6 / 157.0 ps at tt / ff_cold (by hand) and stays listed while the row
       misses without it; lane runs: `ui_dcd_part_ps` -5.76 / -10.44 / -2.52 ps, rep_dcd_track
       11.69 / 17.14 / 6.93 ps against 2; qec-sweep: the dcd step turns the DCD part from about
       +11 to -9 ps at tt and -16 to -20 ps at ss_hot (doc/qec.md); logic: pad_mon with 20 ps of
       its own rise/fall difference and a 4 ps offset ends within one code of an ideal pad_mon
       (passed; with the swap taken out of the RTL it ends at a range end, by hand)
   * - F16 CI's cost leaves no room on a smaller machine
     - high
     - one lane bench a corner: the chain once, then the lane deck, the spread deck (30 ps on c1)
       and the model's eye at the lane's codes at once; the qec and model_check benches gone; the
       rows qec_ui_spread, its stretch row and the model rows read the lane bench
     - lane bench at every corner; CI's own time and the README's cost table
     - CI of ea407d2 (2026-12-22, clean clone, nothing else running): the lane bench at each corner ran the chain once, then the lane deck and the spread deck at once and printed every lane, spread and model figure: 0 errors in 137 bits, 361.7 / 372.0 / 360.3 mV; UI spread 24.82 / 32.46 / 20.57 ps (pending qec_ui_spread), qec_fail 0; model height error 3.79 / 4.01 / 2.91 %, width error 8.55 / 4.51 / 4.31 % at the lane's own codes (met); CI 158.5 CPU minutes and 24.3 minutes on 8 cores (324 and 47.5 for 99cf15c), about 79 minutes on 2 cores
   * - F17 the phase loop never closes at the pad
     - high
     - in the logic (issue 16): CAL after DCD stores o_k from the pad counts and runs QEC's
       passes on rep_k + o_k, up to 4 rounds while the pad's spread is above one count; o_k kept
       through power-down; the lane bench trains with it (`("qec", "dcd", "cal")`)
     - logic bench cases qec_cal_replicas_off_pad, dcd_cal_record, power_down_trained_codes;
       planned: the spread deck's phase part
     - logic: replicas 3 counts off the pad in UI 1 and 2: pad counts from 144 122 152 141 to
       138 142 142 140, within one count (passed; with o_k held at 0 the case fails, by hand);
       lane runs of issue 16's merge, with CAL: phase part 0.89 / 2.06 / 2.54 ps (2.11 / 3.71 /
       3.07 without it), o_k -2 4 0 -2 at tt with 30 ps on c1; logic on their records:
       dcd_cal_record misses at all three (DCD left 6.13 / -6.06 ps at ff_cold / tt, dcd_fail at
       ss_hot; pending logic_failures), the other 44 cases pass (build/signoff/m_logic)
   * - F18 DCD trained on isolated bits, judged on 1010 and at the picked FFE
     - medium
     - built: mux4's out and outp 20-80 % within 100 ps (output inverter, split first stage);
       DCD at the pad after the FFE write, at the FFE in use, and a write to ffe setting
       dcd_stale in STATUS until DCD runs (logic); the model's pad and pad_mon edges on 1010
       and 0101 at every dcd code (redges.sp); open: isolated bits and the FFE in the model's
       pad_mon edges (pending pm_isolated_bits, pm_ffe)
     - split bench at every corner (`mux_out_edge_ps`, row mux_out_edge); the spread deck's DCD
       part; logic bench case dcd_stale_after_ffe_write
     - split bench: out and outp 28.86 / 41.43 / 21.01 ps worst of the three instances at tt /
       ss_hot / ff_cold (111d22e; 28.86 at tt again in build/signoff/split_tt, 2026-12-22; 172 /
       112 ps in F18's case); DCD part as F15; logic: dcd_stale_after_ffe_write passed (fails
       with the mark taken out of the RTL, by hand)
   * - F19 pad_mon's level and range
     - medium
     - in part: pad_mon's bench at Vref = 0.70 x the corner's VDDQ, rows for its own rise/fall
       (<= 10 ps), offset (<= 15 mV, 3 sigma), swap RC (<= 2 ps), pad capacitance (<= 20 fF);
       the logic ranges psdl on the sixteen pad readings (PTAP) before D, and a clipped pad
       reading re-ranges and is never summed
     - padmon bench at every corner and padmon_mm (20 samples at tt); logic bench case
       dcd_clipped_pad_reading
     - pad_mon attempt 4 (wt_padmon3, build/signoff/padmon4_C): rise/fall 16.18 / 29.79 /
       28.10 ps, offset 3 sigma 53.8 mV, swap RC 30.0 / 33.9 / 27.0 ps, pad capacitance 13.4 /
       14.4 / 12.7 fF (met), the rest pending; with attempt 3 the sixteen pad readings spanned
       about 40 counts and DCD clipped at tt and ss_hot (doc/failures.md); logic: a clipped reading costs one re-range and the run ends on the code and D
       of the run without it (passed; summed, the run ends at a range end, by hand)
   * - F20 the UI-spread budget did not add up
     - high
     - built: the model within 1 ps a UI (row model_ui_error), the trims' rise/fall difference
       within 0.5 ps (row trim_edge_match); replicas calibrated at the pad (F17, CAL); a 5-bit
       dcd (span 21.07 / 27.32 / 17.36 ps, a 1 against a 0 at most 1.51 / 1.88 / 1.40 ps a
       code, row dcd_width_step)
     - the spread deck's phase and DCD parts at every corner; rows model_ui_error and
       trim_edge_match
     - lane runs of issue 16's merge: spread 8.92 / 16.77 / 8.97 ps against 12 (met at tt and
       ff_cold; pending qec_ui_spread), phase part 0.89 / 2.06 / 2.54, DCD part -4.17 / -8.03 /
       +3.25; model_ui_error 0.37 / 1.72 / 1.47 ps (before: spread 12.09 / 21.52 / 8.02);
       trim_edge_match 0.25 / 0.48 / 0.20 ps (mux4's trim bench, below)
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
   * - F22 the trim bench's first edge hides a missed locked row
     - high
     - trim.sp steps all 64 codes inside one transient on running clocks and data and times both
       out edges of a boundary; the lock's trim_range takes the smaller edge; the trim bank
       redrawn (pMOS switches on x, a buffered half of bits 3 to 5 on y, an output inverter),
       extracted and refitted for 36 ps at ff_cold
     - the trim bench on the extraction at every corner (`signoff run signoff/mux4.toml`: rows
       trim_range, trim_step, trim_monotonic, trim_edge_match); the layout fault
       mux4_k5_on_x_track
     - CI of b6d983e (2026-12-22): mux4 SIGNOFF PASS, spec 6 of 6, fault 1 of 1; range 47.78 /
       67.22 / 36.87 ps on the smaller edge at tt / ss_hot / ff_cold (third rising edge of the
       earlier bank 32.8 / 45.6 / 25.9), step at most 0.93 / 1.25 / 0.75 ps, edge match 0.25 /
       0.48 / 0.20 ps, monotonic (figures of the helper's run in the worktree wt_mux4,
       build/signoff/mux4, 111d22e); logic: the ff_cold case with 30 ps on c1 now trains (41 0 43
       41, qec_fail 0)
   * - F23 the first psdl read after an enable is never seen by the logic
     - medium
     - psdl.sp's run 1 reads the third of three pulses and its sweep follows two warm-up
       pulses, the first read printed (`psdl_warm_count_pP`); the logic's first read after
       qec_en rises is a warm-up, taken and discarded (rtl/gigdq_qec.sv); the model's first read
       after an enable loses what the bench's warm-up read lost (gm.psdl_first_count), and the
       cocotb harness answers it so
     - logic bench case qec_first_read_low (the first read 30 counts low, on a line whose
       ranging answer a low first read would move from tap 17 to 16); tests/test_model.py
     - logic (2026-12-22, 40 cases): passed, tap 17 and trims 43 0 43 41 as with no low read;
       with the warm-up read taken out of the RTL (the previous gigdq_qec.sv, by hand) the case
       fails (tap 16, trims 45 0 44 42); records: the first warm-up pulse reads 12 / 0 / 32
       (pol 0) where the sweep's first point reads 30 / 0 / 40 at tt / ss_hot / ff_cold (lane
       runs), 18 / 0 / 8 counts low
   * - I23 PRBS7 at ss, 1.14 V, -40 C with mismatch
     - high
     - phase_dly on rppd with plate switches; DLY reset 7
     - make lane-crossed: four samples at twelve crossings
     - 0 errors in 47 of 48 runs; one operating point not found (pending)
