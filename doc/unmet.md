# Unmet rows and their attempts

One line for every row of `signoff/pending` as it stood on 2026-12-21 before the session's last
CI run, with the attempts that `doc/failures.md` records for it (an attempt: a change made or
tried, aimed at the row's figure, with its result after the change; "(bench)" marks a change of
bench rather than circuit). Figures and runs are as pending and failures.md give them; where
they disagree, both are given. zq_cmp_offset is met since commit ddbc9d4 (48 / 1.5 um pair,
doc/failures.md, Mismatch runs) and is left out; flow_setup_slack, flow_hold_slack and flow_drc are
met by the flow bench since commit 278da8d (`signoff sim signoff/gigdq.toml flow --corner tt`,
build/s_flow) and are left out.

| row | limit | best figure (corner, run as pending or failures.md names it) | attempts recorded in doc/failures.md (count, each by its bold title, shortened) | next work |
|---|---|---|---|---|
| gigdq:spec:dqsrx_delay | rx.dqsrx_delay_ps max 120 ps (gigdq.toml) | 182.6 / 224.0 / 166.6 ps (rx bench, build/h4/fin_rx_{tt,ss,ff}, 2026-12-20; the crossed runs, build/plain/rx/CORNER-crossed, read the same and 166.3 to 227.2 ps at the four crossings). Lower only on the older bench with ideal sources: 173.2 / 207.3 / 159.1 ps (build/h4/new_rx_{tt,ss,ff}) | 4 (3 design, 1 bench). "dqs_rx redesign attempts": five variants at ss_hot (240 to 290; 191 / 222; 153 / 437; 199 / 202 ps; bleed sinks with 40 to 120 ps of skew), kept version 173.2 / 207.3 / 159.1 ps. "rx benches fed from ideal sources" (bench): first cut 178.6 / 228.4 / 154.7 ps. "dqs_rx on the new rx bench" (8u / 4u inverters, 6u / 3u pair): 182.6 / 224.0 / 166.6 ps. "Two five-transistor amplifiers": 132.9 / 113.0 ps at tt, 183.5 / 149.2 ps at ss_hot, 20 ps t/c skew, not adopted (scratch, no folder). Together these are pending's "six topologies" | failures.md: keep both diode nodes conducting with a side current that does not move the trip point, or a limiting first stage whose outputs never slew rail to rail. pending: "the launch code absorbs it" |
| gigdq:spec:dqsrx_duty | rx.dqsrx_duty_err_pct max 2 % | 1.9 / 1.1 / 2.8 % (build/h4/fin_rx_{tt,ss,ff}, 2026-12-20; crossed runs 1.927 / 1.067 / 2.831). Older bench with ideal sources: 1.4 / 1.1 / 2.0 %, met (build/h4/new_rx_{tt,ss,ff}) | 2 (1 design, 1 bench). "rx benches fed from ideal sources" (bench; duty taken against the pad's own duty): 3.5 / 3.8 / 3.1 %. "dqs_rx on the new rx bench": 1.9 / 1.1 / 2.8 %; a stronger output NMOS tried for ff_cold skews t against c by 13 to 19 ps at tt. Not counted (aimed at delay, duty reported): "redesign attempts" 1.4 / 1.1 / 2.0 %, "five-transistor amplifiers" 2.0 / 3.4 % | None named. The one lever recorded (stronger output NMOS) brings back the t/c skew |
| gigdq:spec:slicer_resolve | rx.slicer_resolve_ps max 150 ps | 148.6 / 214.7 / 108.4 ps (build/h4/fin_rx_{tt,ss,ff}, 2026-12-20, preamp redesign); crossed 204.1 at ss_cold, 212.8 at ss_resbcs. Older bench with ideal sources: 126.6 / 192.0 / 89.9 ps (build/h4/new_rx_{tt,ss,ff}) | 3 (2 design, 1 bench). "StrongARM regeneration slow at ss_hot": larger latch PMOS slower, tails 16u to 32u 10 to 20 ps each, kept 126.6 / 192.0 / 89.9 ps (first cut 205 / 296 / 150). "rx benches fed from ideal sources" (bench): first cut 218.7 / 322.2 / 156.7 ps. "32u slicer pair lost a 20 mV decision to kickback" (preamp), result in "Slicer on the new rx bench": 148.6 / 214.7 / 108.4 ps. Not counted (no figure after the fix): "NAND SR latch cost 90 to 140 ps", "high-threshold sp inverter" | None named. Cause stated: the latch's about 0.1 V of overdrive a device near mid-rail at 1.14 V |
| gigdq:spec:clkdiv_ld_delay | clk.clkdiv_ld_delay_ps max 150 ps | 106.9 / 150.7 / 80.0 ps (clk bench with phase_dly as c0's load, 2026-12-21, no folder named; crossed runs build/plain/clk/CORNER-crossed: 106.9 / 150.7 / 79.98). With the old 20 fF load: 139 ps at ss_hot, 100.6 / 76.4 ps at tt / ff_cold (no folder named) | 2 (1 design, 1 bench). "c0-to-ld was 286 ps at ss_hot" (flop A on c0, wider master NAND, slave gate, ld driver): 139 ps at ss_hot. "c0-to-ld 150.7 ps at ss_hot" (bench: phase_dly as load): 106.9 / 150.7 / 80.0 ps, fix open | failures.md: open. crossed_corners.md (Proposed mends): rppd in phase_dly takes most of the ss_resbcs share off c0's edge |
| gigdq:spec:dcd_span | predrv.dcd_span_ps min 16 ps | 20.3 / 27.3 / 15.9 ps (predrv bench, mux4's slow edge on din, sst_drv as load, 2026-12-21, no folder named; crossed runs build/plain/predrv/CORNER-crossed: 20.34 / 27.28 / 15.89, 15.89 at ff_reswcs) | 1 (bench). "predrv's DCD span 15.9 ps at ff_cold": kit-device driver with mux4's edge and sst_drv load, fix open. Not counted (no figure after the retune): "DCD span fell from 23 to 17 ps" | The din pair's N:P set against a mux4-like edge (pending, failures.md) |
| gigdq:spec:logic_failures | logic.failures max 0 tests, tt (gigdq.limits.toml) | 1 of 38 cases fails, dcd_moves (logic bench, 2026-12-21, no folder named) | None recorded | Widen predrv's dcd range (dcd_span) (pending) |
| crossed_phase_dly | launch_range min 180 ps, launch_step max 12 ps (gigdq.toml rows; crossings outside sign-off) | Range 138.2 ps at ff_hot_low, 166.6 at ss_resbcs; step 18.76 ps at ss_cold (`python3 benches/crossed.py dly`, build/plain/dly/CORNER-crossed, 2026-12-21; ss_cold also `signoff sim signoff/gigdq.toml dly --corner ss_hot --at temp=-40`, build/h9/so_dly_sscold). The files disagree: crossed_corners.md and failures.md also give step 12.58 ps at ff_reswcs, which pending leaves out | None recorded at the crossings. "phase_dly misses range and step at the crossings" gives the figures and cause only. The sizing notes "range against step" (5-bit code) and "ff_cold range against ss_hot step" (3.05 um: 183 ps, 11.75 ps) were for the locked corners | rppd in place of rhigh (TC1 +170 ppm/K), then re-centre the unit; a sixth code bit if needed (failures.md, crossed_corners.md). For the ss_cold mismatch reading: a later code change or a longer code period in the dly bench |
| crossed_dqs_rx | dqsrx_skew max 5 ps, dqsrx_duty max 2 % | Skew 6.07 ps at ss_cold, 7.44 at ff_hot_low; duty 4.93 % at ss_cold, 2.74 at ff_reswcs (crossed runs, build/plain/rx/CORNER-crossed; ss_cold and ff_hot_low also `signoff sim ... rx --at`, build/h9/so_rx_sscold, build/h9/so_rx_ffhotlow). failures.md gives the first three only | None recorded | With the dqs_rx redesign (dqsrx_delay). crossed_corners.md: make ss_cold and ff_hot_low rows for it |
| crossed_clkdiv | clkdiv_ld_delay max 150 ps | 152.7 ps at ss_resbcs (crossed runs, build/plain/clk/ss_resbcs-crossed) | None recorded | phase_dly's resistor, rppd (failures.md "open, with phase_dly's resistor"; crossed_corners.md) |
| crossed_mux4_dcd | mux4_dcd (split.mux_dcd_abs_ps) max 5 ps, F9 | 19.2 / 23.5 ps at ss_cold / ff_hot_low (crossed runs, build/plain/split/CORNER-crossed; table 19.15 / 23.52). The same runs read 11.36 / 15.53 at ss_hot / ff_cold, and their split skew 8.764 / 9.012 / 6.343 equals what pending gives for before the rework. On the window-decoded layout cd93774 at the locked corners: 2.36 / 4.27 / 1.69 ps, worse pattern (qec.md, build/lead/split4). No crossed run of it is recorded | None recorded at the crossings | pending: "F9 row with the mux4 rework". No further step named |
| gigdq:spec:split_skew | split.tc_skew_ps max 2 ps | 2.78 / 5.37 / 1.78 ps on extracted cd93774 (`signoff sim signoff/gigdq.toml split`, build/lead/split4, 2026-12-21; qec.md the same). failures.md's latest layout figure: 2.93 / 5.77 / 1.72 ps (layout 0900a4e, build/mux2/lay_split_C). Schematic with wire estimates: 1.47 / 0.80 / 1.36 ps (build/mux2/) | 5 (design). "T/C skew 7 to 9 ps whatever the drivers": 4x aligners and 2.7x output stages reached 7 ps; rail-first stack 2.2 to 3.1 ps (scratch). "Rail-first stack, first try": 3.0 ps at tt. "Closing device at the rail": 5.9 ps at tt. "Split skew moved 8 ps with a 4 % change" (0.6 aligners): 1.38 / 1.46 / 1.49 ps (schematic). "ct_k to cb_k coupling 6.0 to 8.4 fF" (columns 2.55 um apart): coupling 2.2 to 3.0 fF; the skew of that layout (72653ac), 2.86 / 5.70 / 1.91 ps, is only in qec.md. Not counted (no figure after): "Split skew swung from -14 to +24 ps" | A split sized for the extracted loads (pending); or equal ct and cb wiring in the layout (failures.md) |
| gigdq:spec:slice_dcd | drv_tran.drv_dcd_abs_ps max 2 ps, F9 | 1.11 / 2.76 / 2.22 ps (`signoff sim` drv_tran, build/mux/s_drv_C, 2026-12-21; failures.md signs them 1.11 / -2.76 / +2.22). With ideal 40 ps sources: 0.2 / 0.9 / 1.9 ps | 3 (2 design, 1 bench). "Series code switches doubled the pad edge": DCD 31 ps went to 171 / 163 ps rise / fall at tt. "Gate sizes set the DCD" (four-finger gates): 0.2 / 0.9 / 1.9 ps with ideal sources. "drv_tran through predrv" (bench): 1.11 / -2.76 / +2.22 ps, DCD open | Balance sst_slice's finger gating (pending). failures.md: open |
| gigdq:spec:rep_dcd_track | qec.rep_dcd_track_ps max 2 ps | Extracted window-decoded mux4: 8.22 / 4.40 ps at tt / ff_cold (qec bench chain, build/lead/qec3), and 12.67 at ss_hot (qec.md, build/lead/qec_ss; pending gives 12.7 only under qec_ui_spread). Schematic: 5.00 / 8.57 / 1.86 ps (plain runs of benches/redges.sp, build/plain/redges/C-redges2). The files disagree: failures.md gives 12.5 / 18.7 / 7.8 ps for plain redges.sp on the schematics, 2026-12-21, no folder named | 3 (design). "One-slice predriver copy read 4.9 ps more" (dummy gates on n3): within 0.55 / 0.25 / 0.43 ps of predrv. "predrv_rep 10 to 11 ps slower" (one output finger, 15 dummies): 0.19 / 0.52 / 0.18 ps. These two give predrv_rep's share only. "pform widened one-hot pulses by 42 ps" (PMOS 3.2u, output NMOS 3.8u): pa widths within 1 ps at tt; "rep_dcd_track 12.5 / 18.7 / 7.8 ps" then reads the former's first draft as 42 ps the other way | The pulse former's own rise/fall difference (failures.md: "open, in pform"; pending) |
| gigdq:spec:qec_ui_spread | qec.ui_spread_ps max 12 ps (gigdq.limits.toml) | 27.13 / 33.94 / 18.10 ps, 0101 the worse; 1010 12.58 / 20.08 / 14.25 (`signoff sim signoff/gigdq.toml qec`, build/lead/qec3 for tt and ff_cold on 72653ac, build/lead/qec_ss for ss_hot on cd93774, 2026-12-21). Rail-first mux4: 75.2 / 37.2 ps at tt / ff_cold (`python3 benches/gigdq.py qec`, build/gigdq/qec/tt, build/gigdq/qec_resume/ff_cold). Untrained: 53.6 / 49.4 / 59.5 ps | 1 (bench). "qec_spread: UIs moved by up to 2.5 ps with the time step": TMAX 20 ps against 5 ps, TMAX 5 ps kept. No design note. The step from the rail-first to the window-decoded mux4 (75.2 / 37.2 to 27.13 / 18.10 ps) is only in pending and qec.md | No step named. pending's causes: the driver's own DCD outside the replicas (6.8 / 6.7 / 5.6 ps, slice_dcd), the replica path's DCD against the main path's (rep_dcd_track), and the model's 1010 spread (21.5 / 29.1 / 8.8 ps) |
| gigdq:spec:qec_ui_spread_stretch | qec.ui_spread_ps max 5 ps, stretch | As qec_ui_spread: 27.13 / 33.94 / 18.10 ps (build/lead/qec3, build/lead/qec_ss) | 1 (bench), as qec_ui_spread | As qec_ui_spread |
| gigdq:spec:psdl_monotonic | qec.psdl_monotonic min 1 flag | 0 at ff_cold (build/lead/qec3/spec/qec/ff_cold/psdl), 1 at tt (build/lead/qec3) and ss_hot (build/lead/qec_ss), 2026-12-21. The files disagree at tt: qec.md's plain runs (build/psdl/proto, build/psdl2) read 0 / 1 / 0 | 2 (1 design, 1 bench). "Stage-B latches never cleared at tt" (clr buffer 4u / 2u): 319 bubbles at tt went to all 64 latches reading 0 (scratch deck). "First pulse after the operating point, cause narrowed" (bench: warm-up pulse, build/psdl2/new/tt): the 47 ps lost between pa and f[0] on the first pulse; later pulses within 1.5 ps. Not counted (cause only): "first pulse after the operating point reads low" | Move the warm-up pulse into benches/psdl.sp (pending). Before the deck moves: aim pol 1's widths by its own pa width (failures.md). The circuit's node between pa and f[0] is open |
| gigdq:spec:psdl_missing | qec.psdl_missing max 0 counts | 45 / 20 / 20 (qec bench's psdl runs, build/lead/qec3, build/lead/qec_ss, 2026-12-21). The files disagree: qec.md's plain runs give about 20 / 20 / 19 (build/psdl/proto, build/psdl2); failures.md gives 2 at tt (sweep at tap 8, old and new deck, no folder named) | None recorded. "Odd counts missing at tt" and "Narrow pulses lose more in the coarse line" give cause only | The A and B stages' shrink for the last, narrow pulses, or the A latch's set threshold (failures.md). pending: "open in the fine stages" |
| gigdq:spec:lane_cost | lane.lane_cpu_s_per_bit max 3 s | 7.85 / 7.96 / 8.00 CPU s a bit (last CI, 2026-12-21, before the replicas); 8.8 s at tt with both replicas (plain run, build/plain/lane/tt-leadq). The files disagree: failures.md gives 5.7 to 5.9 CPU s a bit at all three corners with 144 bits (no run named) | 2 (design and bench). "Slices held most of the lane's simulation cost" (sst_finger): 64 MOS and 12 rppd a slice. "Lane cost 12 to 14 CPU s a bit" (TMAX 50 ps, KLU, gear, tolerances tried; the slice redesign, DQS as one slice, trtol 14, B-source phases): 5.7 to 5.9 CPU s a bit | None named. ser8to4 (590 MOS) holds about a third of the device load (pending, failures.md) |
| qec_level | No row (part not built) | Replica A's nodes read near 0 V in qec's subckt (scratch check, build/replica/qec_op*); qec_rep alone works | None recorded | Cause open |
| qec_sweep | No row (part not built) | Not run; about 7 CPU hours for three corners at present deck costs | None recorded | Run `make qec-sweep` |
| ci_time | 30 asked (F11, as pending gives it); no sign-off row | 78 minutes on 8 cores, about 505 core-minutes (last CI, 2026-12-21, commit e83fda6); about 650 core-minutes by the pieces measured since, CI not yet run on them | 5 (bench and deck). "CI ran out of its 7,200 s": psdl one polarity a call, 524 / 525 CPU s against 1,050, and 469 saving only the nodes it reads; zq_cmp trials 27 CPU s against 75; model fault by deemphasis_zero, 88 CPU s. "redges cost 964 CPU s at tt": 618 / 714 CPU s at tt, 607 / 673 at ss_hot / ff_cold (build/redges2/v1, build/plain/redges/tt-redges2). "rx_offset took 2.3 CPU minutes a sample": 16 s against 140 s. "Bench cost, second pass" (psdl): 730 CPU s against about 1200 at tt (scratch build/psdl2/new, not yet in benches/psdl.sp). "Edges deck cost": about 7 CPU minutes a corner. Not counted (no figure after): "Replica path's edges cost 20 CPU minutes a corner", "Trim curve cost 7 CPU minutes a run" | Cut psdl.sp (both polarities' wide-pulse runs, 10-point sweep) and redges.sp (a 5 ps step over 2 x 45 ns), then run CI on them (pending) |
| gigdq:spec:rep_ab | rep_mm.rep_ab_ps max 1 ps, 3 sigma, 12 samples, tt | 18.15 ps (rep_mm, 12 samples at tt, build/mc/final_rep, 2026-12-21; failures.md 18.1) | None recorded. "QEC replicas A and B: 3 sigma 18.1 ps" is analysis only (build/mc/hand/repa) | Find the dominant stages (mm_ok = 0 outside one block); drive the replicas' windows from the main mux4's ct / cb; long-L devices in what stays separate (failures.md, pending) |
| gigdq:spec:dly_mm | dly_mm.dly_mm_ps max 3 ps, 3 sigma, 15 samples, tt | 45.31 ps (dly_mm, 15 samples at tt, build/mc/final_dly, 2026-12-21); 9.39 ps with rhigh 30 x 16.2 um and 0.25 um restores, not adopted (worktree build/dlymm) | 4 (design). "rppd for R fails range and step together" (v6, v7); "0.5 um L on the restore made it worse" (1.9 ps a cell, MOS only); "a buffer chain after a 0.5 um restore was worse still" (2.6 ps a cell); "phase_dly with rhigh 30 x 16.2 um ... not adopted": 9.39 ps, launch_mismatch 4.6 / 13.2 ps and duty 4.79 % broken | The delay over several shorter RC stages with large-area devices after each (failures.md) |

Sources: signoff/pending, doc/failures.md, doc/qec.md, doc/crossed_corners.md, signoff/gigdq.toml, signoff/gigdq.limits.toml, signoff/mux4.limits.toml (/work/main, as read). Corners are tt / ss_hot / ff_cold unless named. "No folder named" means the files name the bench and date but no run folder.

Counting rule used: a note is counted when it names a change, made or tried, aimed at the row's figure and gives a result after it. Notes that give only a cause or proposal, or a fix with no result after it, are not counted. "(bench)" marks notes that changed the bench, not the circuit. A note that holds several variants counts once.

## Rows with fewer than three recorded attempts

- dqsrx_duty (2), clkdiv_ld_delay (2), dcd_span (1), psdl_monotonic (2), lane_cost (2): each has one note or more, but fewer than three.
- qec_ui_spread and qec_ui_spread_stretch (1 each, bench only; no design note in failures.md).
- None recorded: logic_failures, crossed_phase_dly, crossed_dqs_rx, crossed_clkdiv, crossed_mux4_dcd, psdl_missing, qec_level, qec_sweep, rep_ab.
- slicer_resolve and slice_dcd reach three only with one bench note each (2 design notes each).
- Three or more: dqsrx_delay (4), split_skew (5), rep_dcd_track (3; two of them give predrv_rep's share only), ci_time (5).
