# Review table

One line a finding of the design review (`design-review.md` of the project's shared brief,
first round F1..F7; second round, cases R1..R4), naming the test or run that shows its fix holds
and its latest result. "Not built yet" means the part the finding guards does not exist yet;
the finding's rule stands in the architecture and the item is on `signoff/pending`.

## First round

| finding | fix in the design | test or run | latest result |
|---|---|---|---|
| F1 strobe sampling point | DQS on its own copy of the channel (quiet aggressors); launch delay phase_dly ahead of the trims; the lane prints each slicer's sampling offset | `signoff sim signoff/gigdq.toml lane --corner C`: sample_offset_r_ps, sample_offset_f_ps; row prbs_errors at ss_hot | CI run 2026-12-20 (FFE 4, launch code 18): r +12.6 / +23.3 / +0.6 ps, f +35.0 / +42.8 / +42.0 ps at tt / ss_hot / ff_cold, inside +-50 ps; prbs_errors 0 at every corner. The f slicer trails r (dqs_rx skew and duty, pending) |
| F2 psdl range and span | not built yet (psdl) | psdl bench, to come | not built yet |
| F3 QEC convergence | not built yet (training logic) | cocotb cases on the model, to come | not built yet |
| F4 ZQ chord against slope | each finger an rppd carrying >= 80 % of its drop, MOS switch in deep triode; benches print chord and slope | `signoff sim signoff/gigdq.toml slice --corner C`: pu/pd_slope_chord_pct (own rows, max 3 %) | blocks run 2026-12-20: pu 0.64 / 1.12 / 0.35 %, pd 0.22 / 0.47 / 0.13 % at tt / ss_hot / ff_cold: met |
| F5 DCD outside the loop | matched true/complement split per phase in mux4; DCD trim in predrv | `signoff sim signoff/gigdq.toml split --corner C`: tc_skew_ps (own row, max 2 ps); predrv dcd_span_ps | blocks run 2026-12-20: tc_skew 8.7 / 9.1 / 6.4 ps at tt / ss_hot / ff_cold: missed (pending split_skew); DCD span 22.4 / 29.5 / 17.3 ps: met |
| F6 post bit on its own edge | ser8to4 makes p_k on the same clock as q_k; mux4 serialises p through the same trimmed windows (outp); slice paths matched | `split` bench: post_skew_ps (mux4 outp against out); `drv_tran` bench: drv_post_skew_ps (slice) | blocks run 2026-12-20: mux outp against out 0.8 / 1.1 / 0.6 ps; slice main against post 0.26 / 0.60 / 0.04 ps (drv_tran, driver pass) |
| F7 trim range against step | 6-bit binary switched-MOS trims a phase | `signoff sim signoff/gigdq.toml trim --corner C`: trim_range_ps (>= 36), trim_step_max_ps (<= 1.3), trim_monotonic (own rows) | blocks run 2026-12-20: range 51.3 / 71.1 / 39.6 ps, largest step 0.84 / 1.17 / 0.66 ps, monotonic at tt / ss_hot / ff_cold: met |

## Second round (cases from a second review of the plan)

| case | held for the plan? | what was done | test or run | latest result |
|---|---|---|---|---|
| R1 a self-synchronising checker reads a receiver stuck at 0 as error-free | yes: 0 XOR 0 predicts every zero | the lane's checker locks only on a non-zero state, counts a run of seven zeros as an error, and the lane also compares the slicer bits with the sent bits after alignment (errors = the larger count) | `tests/test_prbs.py` (stuck at 0, stuck at 1, flipped bit, aligned compare), run by `make test` | 7 passed (make test, CI run 2026-12-20); in the lane the checker and the aligned compare both count 0 errors (169 checked, 176 compared) at every corner |
| R2 fine psdl span too short at ff_cold | yes: 64 stages of delta/2 span 64 to 80 ps against 60 ps plus a coarse tap | rule put in the psdl description: the fine line spans at least 60 ps plus one coarse tap plus margin at every corner | psdl bench, to come (signoff/pending: psdl) | not built yet |
| R3 QEC stop rule accepts unequal UIs | yes: cumulative errors within 1 count allow counts differing by 3 | rule for the training: stop only when the four counts are equal (or differ by one where the mean falls between counts); at the pass limit keep the codes with the smallest count spread; bench the skew on each phase | cocotb cases, to come (signoff/pending: training_logic) | not built yet |
| R4 UI-spread bench with one polarity hides DCD | yes: with 1010 DCD and phase error can cancel | rule for the qec bench: run 1010 and 0101 with the same codes and report the larger spread | qec bench, to come (signoff/pending: qec_spread_bench_polarity) | not built yet |
