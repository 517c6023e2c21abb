# Review table

One line a finding of the design review (`design-review.md` of the project's shared brief,
first round F1..F7; second round, cases R1..R4), naming the test or run that shows its fix holds
and its latest result. "Not built yet" means the part the finding guards does not exist yet;
the finding's rule stands in the architecture and the item is on `signoff/pending`.

## First round

| finding | fix in the design | test or run | latest result |
|---|---|---|---|
| F1 strobe sampling point | DQS on its own copy of the channel (quiet aggressors); launch delay phase_dly ahead of the trims; the lane prints each slicer's sampling offset | `signoff sim signoff/gigdq.toml lane --corner C`: sample_offset_r_ps, sample_offset_f_ps; row prbs_errors at ss_hot | RESULT_F1 |
| F2 psdl range and span | not built yet (psdl) | psdl bench, to come | not built yet |
| F3 QEC convergence | not built yet (training logic) | cocotb cases on the model, to come | not built yet |
| F4 ZQ chord against slope | each finger an rppd carrying >= 80 % of its drop, MOS switch in deep triode; benches print chord and slope | `signoff sim signoff/gigdq.toml slice --corner C`: pu/pd_slope_chord_pct (own rows, max 3 %) | RESULT_F4 |
| F5 DCD outside the loop | matched true/complement split per phase in mux4; DCD trim in predrv | `signoff sim signoff/gigdq.toml split --corner C`: tc_skew_ps (own row, max 2 ps); predrv dcd_span_ps | RESULT_F5 |
| F6 post bit on its own edge | ser8to4 makes p_k on the same clock as q_k; mux4 serialises p through the same trimmed windows (outp); slice paths matched | `split` bench: post_skew_ps (mux4 outp against out); `drv_tran` bench: drv_post_skew_ps (slice) | RESULT_F6 |
| F7 trim range against step | 6-bit binary switched-MOS trims a phase | `signoff sim signoff/gigdq.toml trim --corner C`: trim_range_ps (>= 36), trim_step_max_ps (<= 1.3), trim_monotonic (own rows) | RESULT_F7 |

## Second round (cases from a second review of the plan)

| case | held for the plan? | what was done | test or run | latest result |
|---|---|---|---|---|
| R1 a self-synchronising checker reads a receiver stuck at 0 as error-free | yes: 0 XOR 0 predicts every zero | the lane's checker locks only on a non-zero state, counts a run of seven zeros as an error, and the lane also compares the slicer bits with the sent bits after alignment (errors = the larger count) | `tests/test_prbs.py` (stuck at 0, stuck at 1, flipped bit, aligned compare), run by `make test` | RESULT_R1 |
| R2 fine psdl span too short at ff_cold | yes: 64 stages of delta/2 span 64 to 80 ps against 60 ps plus a coarse tap | rule put in the psdl description: the fine line spans at least 60 ps plus one coarse tap plus margin at every corner | psdl bench, to come (signoff/pending: psdl) | not built yet |
| R3 QEC stop rule accepts unequal UIs | yes: cumulative errors within 1 count allow counts differing by 3 | rule for the training: stop only when the four counts are equal (or differ by one where the mean falls between counts); at the pass limit keep the codes with the smallest count spread; bench the skew on each phase | cocotb cases, to come (signoff/pending: training_logic) | not built yet |
| R4 UI-spread bench with one polarity hides DCD | yes: with 1010 DCD and phase error can cancel | rule for the qec bench: run 1010 and 0101 with the same codes and report the larger spread | qec bench, to come (signoff/pending: qec_spread_bench_polarity) | not built yet |
