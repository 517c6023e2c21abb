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
machine shared with a sign-off run.
Each run folder is build/plain/BENCH/CORNER-crossed, with its crossed.txt (command, deck and
commit, start, time taken). `python3 benches/crossed.py --table` rebuilds the table from them.

The plain runs match sign-off's simulator to the last printed digit where the two can be set
alike: rx at tt (`signoff sim signoff/gigdq.toml rx --corner tt`, build/h9/so_rx_tt), rx at
ss_cold (`--corner ss_hot --at temp=-40`, build/h9/so_rx_sscold) and rx at ff_hot_low
(`--corner ff_cold --at vdd=1.14 --at vddq=1.14 --at temp=125`, build/h9/so_rx_ffhotlow), and
dly at ss_cold (`signoff sim signoff/gigdq.toml dly --corner ss_hot --at temp=-40`,
build/h9/so_dly_sscold: 367.146 / 18.76 / 57.1 ps).
`signoff sim --at` reaches ss_cold and ff_hot_low for any sign-off bench; the two passives
crossings need the plain runs.

## Figures

Bold: misses its limit. All figures are from the "crossed" runs, the locked corners included
(they differ from the README's older runs where a bench has changed since).

| block | bench | figure | limit | tt | ss_hot | ff_cold | ss_cold | ff_hot_low | ss_resbcs | ff_reswcs |
|---|---|---|---|---|---|---|---|---|---|---|
| clkdiv, ser8to4 | clk | clkdiv_ld_delay_ps | max 150 ps | 102.99 | 145.26 | 77.17 | 135.3 | 101.04 | 147.16 | 76.15 |
| clkdiv, ser8to4 | clk | ser_errors | max 0 errors | 0 | 0 | 0 | 0 | 0 | 0 | 0 |
| clkdiv, ser8to4 | clk | ser_setup_slack_ps | min 0 ps | 471.8 | 238.82 | 624.06 | 250.6 | 527.51 | 236.7 | 625.71 |
| phase_dly | dly | dly_range_ps | min 180 ps | 230.4 | 261 | 182.5 | 367.1 | **138.2** | **166.6** | 286.1 |
| phase_dly | dly | dly_step_max_ps | max 12 ps | 9.998 | 11.73 | 7.592 | **18.76** | 5.485 | 7.01 | **12.58** |
| phase_dly | dly | dly_mismatch_ps | max 3 ps | 0.6 | 0.92 | 0.3 | **57.1** (bench, below) | 0.11 | 0.1 | 2.23 |
| phase_dly | dly | dly_base_ps |  | 101.4 | 129.5 | 80.47 | 140.3 | 86.85 | 120.6 | 93.49 |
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

## What fails and why

| block, bench | figure: crossing (locked corners) | cause, as far as found |
|---|---|---|
| phase_dly, dly | launch_range 138.2 ps at ff_hot_low, 166.6 at ss_resbcs (182.5 at ff_cold); launch_step 18.76 ps at ss_cold, 12.58 at ff_reswcs (11.73 at ss_hot) | The step is rhigh times a MIM unit. rhigh's sheet is 1020 / 1360 / 1700 ohm at bcs / typ / wcs, TC1 -2300 ppm/K (about +16 % at -40 C, -20 % at 125 C); MIM is +-10 %. The locked corners pair wcs with 125 C and bcs with -40 C, so corner and temperature cancel in part (R C 1.09 and 0.79 of typ); the crossings add them (1.60 at wcs and -40 C, 0.54 at bcs and 125 C). ss at 1.14 V adds 1.5 times on top (ss_cold against ff_reswcs). Range over 32 codes runs 138 to 367 ps. No unit size meets both limits with this resistor and a 5-bit code: 180 ps at ff_hot_low needs the unit 1.30 times larger, and 12 ps at ss_cold needs it 0.64 times smaller. |
| phase_dly, dly | launch_mismatch 57.1 ps, dly_step_min -6.0 ps, dly_duty_err 3.9 % at ss_cold | The bench, not the cells. The deck sets code n+1 at 4n + 5.97 ns. At ss_cold the delay reaches 520 ps, so c3o's rise at codes 16 and up, and c1o's fall at code 31, land after the next code is set. Phases 0 to 2 agree within 2 ps at every code. From the deck's own vectors (scratch copy, build/h9/scr_dly): d3 reads 465 ps at code 31 against 522 ps for the other phases. At ff_reswcs the 2.23 ps appears only at codes 16, 24 and 28, where phases 2 and 3 (read 1 ns later in the period) read up to 2.2 ps less than phases 0 and 1 (build/h9/scr_dly_ff_reswcs). This is probably settling after a code change rather than cell mismatch; the cause is not confirmed. The ss_cold range (367.1 ps) carries phase 3's misread too: the other phases give about 382 ps. |
| clkdiv, clk | clkdiv_ld_delay 152.7 ps at ss_resbcs (150.7 at ss_hot), met since clkdiv's slave gate went to 3.2u / 4u: 147.16 ps | phase_dly's rhigh is lowest at bcs and 125 C, so c0 charges more of the code's MIM units through it and c0's edge slows; clkbuf's own delay is the same as at ss_hot (121.2 ps). |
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

- phase_dly: rppd in place of rhigh. rppd's TC1 is +170 ppm/K and its sheet +-10 %, so R C
  spreads about 1.5 times over the corners against 3.0 times now, and mismatch also falls
  (zq_cmp's note: rhigh's sheet mismatch is three times rppd's). Then re-centre the unit. If
  ss_cold's MOS share still leaves range and step apart, add a sixth code bit. The same change
  takes most of the ss_resbcs share off clkdiv's c0 edge. Keep ss_cold and ff_hot_low (and
  ff_reswcs for the step) as dly rows.
- dly bench: set each code later, or give a code 6 ns, so that a 520 ps delay is read before
  the next code; read the mismatch at a code held for several periods.
- dqs_rx: the open redesign already has to fix the falling-current diode node; ss_cold
  (duty 4.9 %) and ff_hot_low (output-stage skew 7.4 ps) should be rows for it.
- Misses whose cause is already pending (split skew, slicer, dqs_rx delay, DCD span at
  ff_reswcs): list the crossed figures in those rows' reasons.

## Not run

- trim at tt, ss_hot, ff_cold, ss_resbcs and ff_reswcs: the bench is long, so it was run only
  at ss_cold and ff_hot_low. mux4, trimph, clkbuf, predrv and the trim fixture hold no kit
  resistor or capacitor, so ss_resbcs and ff_reswcs are ss_hot and ff_cold for it; split and
  predrv, which carry the same blocks, read identically at those pairs.
- The other benches: lane, ffe, drv_tran, zq (the loop), latency, rx_offset, rx_aperture,
  edges, pulses and xtalk. dqs_mux has no bench of its own. drv_tran and the driver were left
  to their rework.
- Other crossings: ss at 1.26 V, ff at 1.26 V and 125 C, tt at the range's ends. The kit's sf
  and fs MOS corners are outside the specification's process list. hbt and dio corners were not
  run because no cell holds an HBT or a diode.
- The dly bench's mismatch at ss_cold was not rerun with a longer code period (the deck is
  another bench's, left as committed).
