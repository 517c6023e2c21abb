# Crossed corners

The specification's ranges (supply 1.2 V within 5 %, VDD and VDDQ together; -40 to 125 C; MOS
tt/ss/ff; resistors and capacitors typ/wcs/bcs) allow more than the three locked corners. Each
block's shortest bench was run once at four crossings, outside sign-off and CI; the locked
corners stay as they are.

| corner | MOS | res, cap | temp | VDD = VDDQ |
|---|---|---|---|---|
| tt, ss_hot, ff_cold (locked) | tt, ss, ff | typ, wcs, bcs | 27, 125, -40 C | 1.20, 1.14, 1.26 V |
| ss_cold | ss | wcs | -40 C | 1.14 V |
| ff_hot_low | ff | bcs | 125 C | 1.14 V |
| ss_resbcs | ss | bcs | 125 C | 1.14 V |
| ff_reswcs | ff | wcs | -40 C | 1.26 V |

## Runs

"crossed": `python3 benches/crossed.py BENCH` (each bench at its corners in turn) on
2026-12-21 from 00:48 to 01:54 UTC: plain ngspice 45 through `benches/plain_run.py` (which holds
the corner table), the kit's corner libraries, the transistor netlists of `make netlist`
(build/netlist, written at 00:00 and unchanged through the runs), the decks as committed (HEAD
7e7601d to 441270f; zq_cmp.sp as committed at 96b2e3a; no other bench or cell used here changed
in between but a comment in slice.sp).
The clk rows were run again on 2026-12-21 from 17:46 to 18:05 UTC (`python3 benches/crossed.py
clk`, all seven corners) with clkdiv's slave gate at 3.2u / 4u (commit b538446), and the predrv
rows from 18:22 to 18:58 UTC with its switch units at 1.1 / 0.36 um (commit f7b9033), the
machine shared with a sign-off run. The dly and clk rows were run again on 2026-12-23 from 16:29
to 18:05 UTC (`python3 benches/crossed.py dly` then `clk`, all seven corners each, niced) with
phase_dly on rppd with plate switches (commit afbfb87), the machine shared with CI and `make
lane-crossed`.
Each run folder is build/plain/BENCH/CORNER-crossed, with its crossed.txt (command, deck and
commit, start, time taken). `python3 benches/crossed.py --table` rebuilds the table from them.

The plain runs match sign-off's simulator to the last printed digit where the two can be set
alike: rx at tt (`signoff sim signoff/gigdq.toml rx --corner tt`, build/h9/so_rx_tt), rx at
ss_cold (`--corner ss_hot --at temp=-40`, build/h9/so_rx_sscold) and rx at ff_hot_low
(`--corner ff_cold --at vdd=1.14 --at vddq=1.14 --at temp=125`, build/h9/so_rx_ffhotlow), and
dly at ss_cold on the earlier rhigh cell (`signoff sim signoff/gigdq.toml dly --corner ss_hot --at temp=-40`,
build/h9/so_dly_sscold: 367.146 / 18.76 / 57.1 ps).
`signoff sim --at` reaches ss_cold and ff_hot_low for any sign-off bench; the two passives
crossings need the plain runs.

## Figures

Bold: misses its limit. All figures are from the "crossed" runs, the locked corners included
(they differ from the README's older runs where a bench has changed since).

| block | bench | figure | limit | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_resbcs | ff_reswcs |
|---|---|---|---|---|---|---|---|---|---|---|
| clkdiv, ser8to4 | clk | clkdiv_ld_delay_ps | max 150 ps | 103.5 | 144.7 | 77.57 | 137.5 | 100.5 | 145.7 | 77.05 |
| clkdiv, ser8to4 | clk | ser_errors | max 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| clkdiv, ser8to4 | clk | ser_setup_slack_ps | min 0 ps | 471.6 | 240.5 | 623.7 | 247.7 | 528.9 | 239.2 | 624.5 |
| phase_dly | dly | dly_range_ps | min 180 ps | 226.8 | 268.2 | 185.9 | 298.4 (bench, below) | 190.5 | 211.2 | 241.1 |
| phase_dly | dly | dly_step_max_ps | max 12 ps | 9.061 | 11.59 | 7.057 | **13.45** | 7.23 | 8.25 | 10.01 |
| phase_dly | dly | dly_mismatch_ps | max 3 ps | 0 | 0.4 | 0 | 14.2 (bench, below) | 0.01 | 0.1 | 0.1 |
| phase_dly | dly | dly_base_ps |  | 125.2 | 151.5 | 105.3 | 156.9 | 114.4 | 138.7 | 117.7 |
| mux4 | split | tc_skew_ps (split_skew) | max 2 ps | **8.764** | **9.012** | **6.343** | **11.5** | **7.2** | **9.012** | **6.343** |
| mux4 | split | mux_delay_ps |  | 244.5 | 339.1 | 168.9 | 304.2 | 222.1 | 339.1 | 168.9 |
| mux4 | split | mux_dcd_ps |  | 1.723 | 11.36 | 15.53 | 19.15 | 23.52 | 11.36 | 15.53 |
| mux4 | trim | trim_range_ps | min 36 ps | not run | not run | not run | 68.88 | 52.34 | not run | not run |
| mux4 | trim | trim_step_max_ps | max 1.3 ps | not run | not run | not run | 1.122 | 0.8566 | not run | not run |
| mux4 | trim | trim_monotonic | min 1 flag | not run | not run | not run | 1 | 1 | not run | not run |
| mux4 | trim | trim_delay0_ps |  | not run | not run | not run | 311.7 | 226.2 | not run | not run |
| predrv | predrv | dcd_span_ps | min 16 ps | 22.48 | 30.24 | 17.5 | 30.04 | 21.93 | 30.24 | 17.5 |
| predrv | predrv | predrv_delay_ps |  | 247.5 | 344.4 | 180.5 | 343.4 | 224.7 | 344.3 | 180.5 |
| predrv | predrv | predrv_edge_ps |  | 26.44 | 36.05 | 20.08 | 29.58 | 27.67 | 36.05 | 20.07 |
| sst_slice | slice | pu_slope_chord_pct | max 3 % | 0.5207 | 1.207 | 0.2661 | 0.754 | 0.5604 | 1.812 | 0.1781 |
| sst_slice | slice | pd_slope_chord_pct | max 3 % | 0.1538 | 0.3165 | 0.09659 | 0.2489 | 0.1603 | 0.4834 | 0.06546 |
| sst_slice | slice | pu_range_lo_pct | min 25 % | 27.6 | 27.6 | 27.6 | 27.6 | 27.59 | 27.6 | 27.6 |
| sst_slice | slice | pu_range_hi_pct | min 25 % | 25.88 | 25.76 | 26.01 | 25.86 | 25.86 | 25.87 | 25.86 |
| sst_slice | slice | pd_range_lo_pct | min 25 % | 27.6 | 27.6 | 27.6 | 27.6 | 27.6 | 27.6 | 27.6 |
| sst_slice | slice | pd_range_hi_pct | min 25 % | 25.88 | 25.75 | 26.01 | 25.86 | 25.87 | 25.87 | 25.86 |
| sst_slice | slice | pu_step_max_pct | max 2.5 % | 2.383 | 2.366 | 2.4 | 2.381 | 2.38 | 2.382 | 2.381 |
| sst_slice | slice | pd_step_max_pct | max 2.5 % | 2.383 | 2.366 | 2.4 | 2.381 | 2.382 | 2.382 | 2.381 |
| sst_slice | slice | r_pu_chord_ohm |  | 955.7 | 1111 | 835.3 | 1041 | 891.9 | 946.6 | 996.9 |
| sst_slice | slice | r_pd_chord_ohm |  | 956.1 | 1083 | 855 | 1041 | 896.8 | 906.8 | 1027 |
| odt60, dqs_rx, sa_slicer | rx | dqsrx_delay_ps | max 120 ps | **182.6** | **224** | **166.6** | **226.9** | **174.1** | **227.2** | **166.3** |
| odt60, dqs_rx, sa_slicer | rx | dqsrx_skew_ps | max 5 ps | 3.203 | 3.896 | 2.986 | **6.074** | **7.438** | 3.561 | 3.06 |
| odt60, dqs_rx, sa_slicer | rx | dqsrx_duty_err_pct | max 2 % | 1.927 | 1.067 | **2.831** | **4.931** | 1.187 | 1.516 | **2.742** |
| odt60, dqs_rx, sa_slicer | rx | slicer_resolve_ps | max 150 ps | 148.6 | **214.7** | 108.4 | **204.1** | 138.2 | **212.8** | 111.5 |
| odt60, dqs_rx, sa_slicer | rx | odt_ohm |  | 59.94 | 66.35 | 54.19 | 65.19 | 55 | 55 | 65.19 |
| odt60, dqs_rx, sa_slicer | rx | dqs_pad_duty_pct |  | 51.85 | 53.05 | 50.96 | 52.89 | 51.4 | 53.81 | 50.69 |
| zq_cmp | zq_cmp | zq_cmp_polarity |  | 1 | 1 | 1 | 1 | 1 | 1 | 1 |
| zq_cmp | zq_cmp | zq_cmp_polarity_s1 |  | -1 | -1 | -1 | -1 | -1 | -1 | -1 |
| zq_cmp | zq_cmp | zq_cmp_after_swap_pct |  | 0.04883 | 0.0514 | 0.03875 | 0.06853 | 0.008566 | 0.04283 | 0.00775 |
| sst_slice (chords) | zq_slice | pu_chord_0 |  | 1320 | 1535 | 1154 | 1438 | 1232 | 1307 | 1377 |
| sst_slice (chords) | zq_slice | pu_chord_31 |  | 759.2 | 883.5 | 662.9 | 827.1 | 708.7 | 752 | 792.1 |
| sst_slice (chords) | zq_slice | pu_code_960 |  | 16 | 26 | 9 | 21 | 12 | 16 | 19 |
| sst_slice (chords) | zq_slice | pd_chord_0 |  | 1321 | 1496 | 1181 | 1438 | 1239 | 1253 | 1418 |
| sst_slice (chords) | zq_slice | pd_chord_31 |  | 759.6 | 861.2 | 678.5 | 827.3 | 712.5 | 720.4 | 815.6 |
| sst_slice (chords) | zq_slice | pd_code_960 |  | 16 | 24 | 10 | 21 (from the log, below) | 13 | 13 | 21 |

## The lane with mismatch at the twelve crossings

`make lane-crossed` (`signoff run signoff/lane_crossed.toml`, outside CI): bench lane_mm runs
the lane deck (spice/lane.spice, mux4 extracted) on four fixed-seed mismatch samples at each
crossing of MOS tt / ss / ff (resistors and capacitors typ / wcs / bcs with them), -40 / 125 C
and VDD = VDDQ = 1.14 / 1.26 V, named MOS_TEMP_SUPPLY (ss_cold_low is ss, wcs, -40 C, 1.14 V).
Each sample trains ZQ through the logic on its own chords, then runs PRBS7 (137 bits checked)
at ffe 2, dly 7 (DLY's reset value), trims 0 and dcd 16. Rows: prbs_errors_mm (0) and
prbs_bits_mm (>= 127) at every crossing and sample. Offsets are each slicer's sampling point
from the eye centre (negative: early).

| corner | sample | ZQ pu | ZQ pd | errors | bits | eye (mV) | eye (UI) | offset r (ps) | offset f (ps) |
|---|---|---|---|---|---|---|---|---|---|
| tt_cold_low | 1 | 15 | 16 | 0 | 137 | 346.9 | 0.8920 | -40.2 | 22.0 |
| tt_cold_low | 2 | 15 | 16 | 0 | 137 | 346.9 | 0.8920 | -23.6 | 31.7 |
| tt_cold_low | 3 | 15 | 16 | 0 | 137 | 347.6 | 0.9140 | -50.7 | 14.5 |
| tt_cold_low | 4 | 15 | 16 | 0 | 137 | 344.2 | 0.8960 | -39.5 | 31.0 |
| tt_cold_high | 1 | 15 | 16 | 0 | 137 | 380.5 | 0.9060 | -36.0 | 23.5 |
| tt_cold_high | 2 | 14 | 15 | 0 | 137 | 377.3 | 0.9040 | -15.8 | 27.8 |
| tt_cold_high | 3 | 15 | 17 | 0 | 137 | 384.4 | 0.8960 | -40.8 | 5.0 |
| tt_cold_high | 4 | 15 | 16 | 0 | 137 | 378.3 | 0.8940 | -37.9 | 29.0 |
| tt_hot_low | 1 | 20 | 19 | 0 | 137 | 345.8 | 0.8840 | -23.5 | 33.7 |
| tt_hot_low | 2 | 18 | 17 | 0 | 137 | 337.0 | 0.8720 | -12.2 | 51.0 |
| tt_hot_low | 3 | 19 | 19 | 0 | 137 | 343.3 | 0.9080 | -31.7 | 17.2 |
| tt_hot_low | 4 | 19 | 18 | 0 | 137 | 339.6 | 0.8780 | -30.3 | 56.8 |
| tt_hot_high | 1 | 19 | 19 | 0 | 137 | 383.3 | 0.8940 | -25.6 | 25.2 |
| tt_hot_high | 2 | 17 | 17 | 0 | 137 | 372.7 | 0.8840 | -11.4 | 41.8 |
| tt_hot_high | 3 | 18 | 18 | 0 | 137 | 373.8 | 0.9000 | -35.5 | 15.4 |
| tt_hot_high | 4 | 18 | 17 | 0 | 137 | 371.5 | 0.8800 | -35.0 | 48.0 |
| ss_cold_low | 1 | 22 | 22 | 0 | 137 | 367.4 | 0.8920 | -52.7 | -27.6 |
| ss_cold_low | 2 | 21 | 21 | 0 | 137 | 364.6 | 0.8900 | -39.3 | -14.9 |
| ss_cold_low | 3 | 21 | 22 | 0 | 137 | 369.7 | 0.8880 | -61.1 | -43.4 |
| ss_cold_low | 4 | 22 | 22 | 0 | 137 | 367.0 | 0.8860 | -58.3 | -23.8 |
| ss_cold_high | 1 | 21 | 21 | 0 | 137 | 398.0 | 0.8960 | -49.8 | -26.8 |
| ss_cold_high | 2 | no figure: errors, bits_checked, eye_height_mv, eye_width_ui, sample_offset_r_ps, sample_offset_f_ps | | | | | | | |
| ss_cold_high | 3 | 20 | 21 | 0 | 137 | 394.5 | 0.8840 | -52.8 | -45.3 |
| ss_cold_high | 4 | 21 | 21 | 0 | 137 | 395.1 | 0.8940 | -48.7 | -21.7 |
| ss_hot_low | 1 | 26 | 24 | 0 | 137 | 363.9 | 0.8940 | -26.1 | 2.5 |
| ss_hot_low | 2 | 25 | 24 | 0 | 137 | 364.6 | 0.8880 | -14.0 | 8.4 |
| ss_hot_low | 3 | 26 | 25 | 0 | 137 | 368.5 | 0.8780 | -36.4 | -30.4 |
| ss_hot_low | 4 | 26 | 24 | 0 | 137 | 363.5 | 0.8840 | -32.8 | 16.7 |
| ss_hot_high | 1 | 25 | 24 | 0 | 137 | 403.9 | 0.8960 | -36.9 | -5.7 |
| ss_hot_high | 2 | 23 | 22 | 0 | 137 | 398.0 | 0.8940 | -17.1 | 4.1 |
| ss_hot_high | 3 | 24 | 24 | 0 | 137 | 399.6 | 0.8780 | -38.2 | -32.8 |
| ss_hot_high | 4 | 25 | 24 | 0 | 137 | 400.6 | 0.8940 | -39.2 | 4.6 |
| ff_cold_low | 1 | 10 | 11 | 0 | 137 | 326.7 | 0.8780 | -28.3 | 62.0 |
| ff_cold_low | 2 | 9 | 10 | 0 | 137 | 322.0 | 0.8640 | -16.0 | 76.1 |
| ff_cold_low | 3 | 9 | 10 | 0 | 137 | 322.7 | 0.8600 | -47.3 | 61.2 |
| ff_cold_low | 4 | 10 | 11 | 0 | 137 | 324.8 | 0.8640 | -34.9 | 64.6 |
| ff_cold_high | 1 | 9 | 10 | 0 | 137 | 354.1 | 0.8640 | -30.5 | 64.1 |
| ff_cold_high | 2 | 8 | 9 | 0 | 137 | 347.8 | 0.8560 | -17.3 | 73.3 |
| ff_cold_high | 3 | 9 | 11 | 0 | 137 | 356.7 | 0.8740 | -40.3 | 47.2 |
| ff_cold_high | 4 | 9 | 10 | 0 | 137 | 352.3 | 0.8520 | -39.7 | 67.8 |
| ff_hot_low | 1 | 13 | 14 | 0 | 137 | 326.3 | 0.8660 | -25.3 | 71.3 |
| ff_hot_low | 2 | 12 | 12 | 0 | 137 | 317.6 | 0.8520 | -14.8 | 84.6 |
| ff_hot_low | 3 | 12 | 13 | 0 | 137 | 320.6 | 0.8600 | -46.2 | 57.0 |
| ff_hot_low | 4 | 12 | 12 | 0 | 137 | 315.4 | 0.8420 | -39.8 | 93.6 |
| ff_hot_high | 1 | 12 | 13 | 0 | 137 | 353.9 | 0.8680 | -33.5 | 59.8 |
| ff_hot_high | 2 | 11 | 12 | 0 | 137 | 351.0 | 0.8580 | -17.5 | 74.7 |
| ff_hot_high | 3 | 12 | 13 | 0 | 137 | 352.9 | 0.8540 | -48.0 | 40.9 |
| ff_hot_high | 4 | 12 | 13 | 0 | 137 | 350.5 | 0.8540 | -46.5 | 71.4 |

Runs: `make lane-crossed` on afbfb87, 2026-12-23 from 17:10 UTC (build/lane_crossed_run1:
verdict.txt and summary.md by benches/lane_crossed.py), SIGNOFF FAIL with 43 of 48 runs
error-free and five without a figure (doc/failures.md); after 3231f91 (an operating point that
fails is sought again from gmin stepping; ngspice's notes kept out of the figures' log), the two
ss_cold crossings again: `signoff sim signoff/lane_crossed.toml lane_mm --corner
ss_cold_low,ss_cold_high` (build/signoff/lc_sscold_fix, 2026-12-23; not a sign-off): 7 of 8 runs error-free, and
ss_cold_high sample 2 without a figure, its operating point not found even from gmin stepping;
their rows above are from it. A second whole `make lane-crossed` was stopped after nine runs, each equal
to the first run's to the last digit (build/signoff/lane_crossed_run2_stopped), for time.

## What fails and why

| block, bench | figure: crossing (locked corners) | cause, as far as found |
|---|---|---|
| lane, lane_mm | prbs_errors_mm: no figure at ss_cold_high sample 2 (47 of 48 runs 0 errors) | The lane deck's operating point is not found from Newton, gmin or source stepping, nor from gmin stepping with noopiter itl1=1000; an op-only copy converges with rshunt=1e10. Pending lane_crossed_op. |
| lane, lane_mm (no row) | slicer f up to +93.6 ps late at the ff crossings, r to -61.1 ps at ss_cold, against the architecture's +-50 ps | Not yet split; dqs_rx's duty at ff (pending dqsrx_duty) moves the falling-strobe slicer, and mismatch adds. Pending sampling_offset. |
| phase_dly, dly | launch_step 13.45 ps at ss_cold (11.59 at ss_hot); met at every other crossing, and launch_range at every crossing (185.9 to 298.4 ps) | The steps are rppd times a MIM unit plus the restore's share, and the first codes carry the largest (12.9 to 13.45 ps over codes 1 to 4 at ss_cold, all four phases alike). rppd moves +-10 % with its corner and +170 ppm/K, so at ss_cold R C is near ss_hot's; what adds is ss MOS at 1.14 V and -40 C in the restore, which the switches' on-resistance joins at the low codes. |
| phase_dly, dly | launch_mismatch 14.2 ps at ss_cold, and the range there | The bench, not the cells: c3o's rise at the high codes lands within 50 ps of the next code's edge (phase 3 reads 444.7 ps at code 31 against 458.8 for the others). A scratch copy of the deck with 8 ns a code (/tmp/dlysc/b, 2026-12-23) reads mismatch 0, range 301.9 ps, step 13.45 ps, duty error 0.7 %. |
| clkdiv, clk | clkdiv_ld_delay 152.7 ps at ss_resbcs with the rhigh phase_dly (150.7 at ss_hot); met since clkdiv's slave gate went to 3.2u / 4u, 145.7 ps with the rppd cell | With rhigh, the resistor was lowest at bcs and 125 C, so c0 charged more of the code's MIM units through it; clkbuf's own delay is the same as at ss_hot (121.2 ps). |
| dqs_rx, rx | dqsrx_skew 6.07 ps at ss_cold, 7.44 at ff_hot_low (met at the locked corners); dqsrx_duty 4.93 % at ss_cold, 2.74 at ff_reswcs (2.83 at ff_cold, pending) | Internal crossings come from a scratch copy of the deck (build/h9/scr_rx/CORNER). At ss_cold the pad's falling edge runs 41 ps behind its rising edge. oa falls 114 ps after the pad (71 ps for its rise): the side whose current falls lets its PMOS diode node rise slowly, the pending cause, which is worse at -40 C with ss thresholds at 1.14 V. dqs_t then falls 127 ps after ob against 93 ps for its rise, held by the cross-coupled pair until dqs_c moves. At ff_hot_low the output stage sets the skew: on the pad's fall, dqs_t falls 90 ps after ob (4u NMOS), while dqs_c rises 82 ps after oa (8u PMOS). ff_reswcs duty equals ff_cold's cause: MOS and temperature; the resistor corner adds nothing. |
| dqs_rx, rx | dqsrx_delay 166 to 227 ps at every crossing (pending at every corner) | Pending cause; worst at ss_resbcs (227.2 ps), where the pad swings less against the lower ODT (low level 0.45 VDDQ). |
| sa_slicer, rx | slicer_resolve 204.1 ps at ss_cold, 212.8 at ss_resbcs (214.7 at ss_hot, pending) | Pending cause (latch regeneration with ss MOS at 1.14 V); no new cause. |
| mux4, split | split_skew 11.5 ps at ss_cold, 7.2 at ff_hot_low (pending at every corner) | Pending cause; ss_cold is the worst corner. |
| predrv, predrv | dcd_span 15.89 ps at ff_reswcs (= ff_cold), met since the switch units went to 1.1 / 0.36 um: 17.50 ps | The path holds no kit passive that moves it: ff_reswcs reads ff_cold's figures exactly, and ss_resbcs reads ss_hot's. |
| mux4, split (no row) | mux_dcd 19.2 ps at ss_cold, 23.5 at ff_hot_low (11.4 / 15.5 at ss_hot / ff_cold) | Against the architecture's F9 line (mux4 rise/fall difference <= 5 ps at every corner). At ff_hot_low the predriver's whole DCD span (19.8 ps) is less than the mux's 23.5 ps. |

What holds at every crossing: ser8to4 (0 errors, setup slack >= 238.7 ps); the mux4 trim at
ss_cold and ff_hot_low (range 68.9 / 52.3 ps, largest step 1.12 / 0.86 ps, monotonic); every
sst_slice row (slope against chord <= 1.81 %, range >= 25.75 % above and 27.6 % below mid, step
<= 2.40 %); the slice chords reach 960 ohm inside the code range at every corner (pull-up codes
9 to 26, pull-down 10 to 24 of 0 to 31); zq_cmp decides with the right polarity at both swaps,
and its threshold after the swap lands within 0.07 % of impedance; odt60 reads 54.2 to 66.4
ohm (untrimmed, no row; it follows the resistor corner and temperature only).

`pd_code_960` at ss_cold: in zq_slice's log an ngspice note ("Starting dynamic gmin stepping")
split the pd_chord_12 line, so the table's parser missed one chord. The log holds it
(1118.63 ohm), and code 21 is the first at or below 960 ohm (958.7).

## Proposed mends (for the lead)

- phase_dly: the low codes' step at ss_cold (13.45 ps) is the restore's MOS share; a sixth code
  bit, or the restore's share taken off the first units, would bring it under 12 ps. Keep
  ss_cold as a dly row.
- dly bench: give a code 8 ns, so that a 460 ps delay is read before the next code, as the
  scratch copy does.
- dqs_rx: the open redesign already has to fix the falling-current diode node; ss_cold
  (duty 4.9 %) and ff_hot_low (output-stage skew 7.4 ps) should be rows for it.
- Misses whose cause is already pending (split skew, slicer, dqs_rx delay, DCD span at
  ff_reswcs): list the crossed figures in those rows' reasons.

## Not run

- trim at tt, ss_hot, ff_cold, ss_resbcs and ff_reswcs: the bench is long, so it was run only
  at ss_cold and ff_hot_low. mux4, trimph, clkbuf, predrv and the trim fixture hold no kit
  resistor or capacitor, so ss_resbcs and ff_reswcs are ss_hot and ff_cold for it; split and
  predrv, which carry the same blocks, read identically at those pairs.
- The other benches: ffe, drv_tran, zq (the loop), latency, rx_offset, rx_aperture, edges,
  pulses and xtalk (the lane with ZQ trained on its sample runs at every crossing, above). dqs_mux has no bench of its own. drv_tran and the driver were left
  to their rework.
- Other crossings for the block benches: ss at 1.26 V, ff at 1.26 V and 125 C, tt at the
  range's ends (the lane runs all twelve). The kit's sf
  and fs MOS corners are outside the specification's process list. hbt and dio corners were not
  run because no cell holds an HBT or a diode.
- The dly bench as committed keeps 4 ns a code; only a scratch copy read 8 ns a code at ss_cold.
