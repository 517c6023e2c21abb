Design review table
===================

One line a finding of the design review: the first round (F1 to F7), the second round's cases
(R1 to R4) and the third round (F8 to F13). Severity: high, a lane row fails or the loop cannot
converge; medium, a row's margin or a check's power is spent; low, a figure is mis-stated.
"CI" is `make test` on a clean clone (`signoff run signoff/gigdq.toml`), RUN_DATE; each figure
names its bench, read from that run unless another run is named.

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
     - F1_RESULT
   * - F2 psdl range and span
     - high
     - 32 coarse taps, 64 fine stages, ranging on the mean of the four counts, a clipped count
       re-ranges (logic built; the psdl cell comes with the drawn mux)
     - logic bench: ranging and clipped-count cases; psdl bench with the psdl cell
     - F2_RESULT
   * - F3 QEC convergence
     - high
     - every UI read through both replicas, each phase stepped against its cumulative error,
       codes shifted to a smallest of 0, stop at equal counts
     - logic bench: 30 ps on each phase, both signs, replica offsets
     - F3_RESULT
   * - F4 ZQ chord against slope
     - high
     - rppd fingers carrying >= 80 % of the drop; zq_cmp swaps its inputs and the logic averages
       the two codes; zq rows measure the chord, ffe rows the slope
     - slice bench (own rows); zq bench (chord and slope); ffe bench
     - F4_RESULT
   * - F5 DCD outside the loop
     - high
     - matched true/complement split per phase in mux4; DCD trim in predrv; one-hot and one-cold
       pulses compared by the logic
     - split bench (own row split_skew); logic bench DCD cases
     - F5_RESULT
   * - F6 post bit on its own edge
     - medium
     - ser8to4 makes p_k on the same clock as q_k; mux4 serialises p through the same trimmed
       windows; slice paths matched
     - split bench (`post_skew_ps`); drv_tran bench (`drv_post_skew_ps`)
     - F6_RESULT
   * - F7 trim range against step
     - high
     - 6-bit binary switched-MOS trims; qec_fail at code 63
     - trim bench (own rows trim_range, trim_step, trim_monotonic)
     - F7_RESULT
   * - R1 checker stuck at 0
     - high
     - the checkers (lane post-processing and RTL) lock only on a non-zero state and count a run
       of seven zeros; the lane also compares with the sent bits after alignment
     - tests/test_prbs.py; logic bench PRBS cases (flipped bit, receiver stuck at 0)
     - R1_RESULT
   * - R2 fine psdl span at ff_cold
     - medium
     - rule: the fine line spans 60 ps plus one coarse tap plus margin at every corner
     - psdl bench, with the psdl cell (next issue)
     - not built yet (psdl, signoff/pending)
   * - R3 QEC stop rule
     - high
     - stop on equal counts, or one apart with every cumulative error within half a count; at the
       pass limit keep the smallest spread and set qec_fail
     - logic bench QEC cases
     - R3_RESULT
   * - R4 UI-spread bench polarity
     - medium
     - rule: the qec bench runs 1010 and 0101 from the same codes and reports the larger spread
     - qec bench, with the replicas (next issue)
     - not built yet (qec bench, signoff/pending)
   * - F8 the model cannot see DCD
     - high
     - the model builds UI widths from each phase's measured rise and fall delays, main and
       replica path, every dcd code, never from superposition
     - tests/test_model.py (hot minus cold width = 2 x rise/fall difference); logic bench DCD case
       with 12.5 ps
     - F8_RESULT
   * - F9 DCD trim shorter than the DCD
     - high
     - dcd at 0 or 15 sets qec_fail and keeps the best code; rows for mux4's rise/fall difference
       (5 ps) and the slices' own DCD (2 ps) come with the mux4 rework
     - logic bench case beyond the dcd range; lane benches print qec_fail at every corner
     - F9_RESULT
   * - F10 trained codes never reach ffe and latency
     - high
     - ffe and latency are command benches of the one script, ZQ trained on the model first
     - rows deemphasis_pull_up, _pull_down and latency at every corner
     - F10_RESULT
   * - F11 CI cannot finish on two cores
     - high
     - the lane at most 3 CPU s a bit, 18 words; each bench measures only what its figures need;
       a measured table of CPU minutes per bench (README)
     - lane bench (`lane_cpu_s_per_bit`); CI's time
     - F11_RESULT
   * - F12 pulses at stale ZQ codes
     - medium
     - each run measures slice curves and comparator, trains ZQ, then takes pulses and edges at
       those codes, then QEC, DCD and the FFE pick, then the deck
     - model_check at every corner (the run prints each step with its codes)
     - F12_RESULT
   * - F13 DCD stop rule can cycle
     - medium
     - stop where the sign of the one-hot minus one-cold difference changes; keep the code with
       the smaller difference
     - logic bench case with the zero between two codes
     - F13_RESULT
