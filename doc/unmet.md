# Unmet rows and their attempts

signoff/pending (working tree over commit 695a44d) holds 18 rows: twelve sign-off rows, three
crossed-corner rows outside CI and three items of the project's own list (qec_level, qec_sweep,
ci_time). Each is set against the attempts `doc/failures.md` records for it (an attempt: a change
made or tried, aimed at the row's figure, with its result after the change; "(bench)" marks a
change of bench rather than circuit). Figures and runs are as the files give them; where they
disagree, both are given. Met since the previous version and left out: clkdiv_ld_delay and
crossed_clkdiv by clkdiv's slave gate (doc/failures.md, Clocking and the 8:4 stage, "clkdiv's
c0-to-ld 150.7 ps at ss_hot"; Crossed corners, "clkdiv c0-to-ld 152.7 ps at ss_resbcs"), dcd_span
and logic_failures by predrv's switch units (Quarter-rate mux and predriver, "The DCD span: 15.9
ps at ff_cold against 16"), flow_setup_slack, flow_hold_slack and flow_drc by the flow bench
(Logic flow, "Setup at the slow corner, 5.0 ns short, QEC pass" to "Small misses after routing";
the bench run's figures in doc/flow.md, build/s_flow), qec_trained by the psdl and model work
(Command benches, "qec_fail at ss_hot after the psdl ran one polarity a call" and "A count law
with one gain over the whole line clipped the training at ss_hot"), psdl_stage_max by the same
work (Pulse-shrinking line, "The last fine stage shrank most: 2.507 ps at ss_hot") and
rtl_rst_sync (Logic flow, "Recovery on the ld registers, 1.4 ns short"). qec_ui_spread_stretch (5
ps, a stretch row) has had no pending line since commit bfe78b2 (a stretch row gates nothing) and
reads qec_ui_spread's figures.

| row | limit | best figure (corner, run as pending or failures.md names it) | attempts recorded in doc/failures.md (count, each by its bold title, shortened) | next work |
|---|---|---|---|---|
| gigdq:spec:dqsrx_delay | rx.dqsrx_delay_ps max 120 ps (gigdq.toml) | 182.6 / 224.0 / 166.6 ps (rx bench, build/h4/fin_rx_{tt,ss,ff}, 2026-12-20; the crossed runs, build/plain/rx/CORNER-crossed, read the same and 166.3 to 227.2 ps at the four crossings). Lower only on the older bench with ideal sources: 173.2 / 207.3 / 159.1 ps (build/h4/new_rx_{tt,ss,ff}) | 4 (3 design, 1 bench). "dqs_rx redesign attempts": five variants at ss_hot (240 to 290; 191 / 222; 153 / 437; 199 / 202 ps; bleed sinks with 40 to 120 ps of skew), kept version 173.2 / 207.3 / 159.1 ps. "rx benches fed from ideal sources" (bench): first cut 178.6 / 228.4 / 154.7 ps. "dqs_rx on the new rx bench" (8u / 4u inverters, 6u / 3u pair): 182.6 / 224.0 / 166.6 ps. "Two five-transistor amplifiers": 132.9 / 113.0 ps at tt, 183.5 / 149.2 ps at ss_hot, 20 ps t/c skew, not adopted (scratch, no folder). Together these are pending's "six topologies" | failures.md: keep both diode nodes conducting with a side current that does not move the trip point, or a limiting first stage whose outputs never slew rail to rail. pending: "the launch code absorbs it" |
| gigdq:spec:dqsrx_duty | rx.dqsrx_duty_err_pct max 2 % | 1.9 / 1.1 / 2.8 % (build/h4/fin_rx_{tt,ss,ff}, 2026-12-20; crossed runs 1.927 / 1.067 / 2.831). Older bench with ideal sources: 1.4 / 1.1 / 2.0 %, met (build/h4/new_rx_{tt,ss,ff}) | 2 (1 design, 1 bench). "rx benches fed from ideal sources" (bench; duty taken against the pad's own duty): 3.5 / 3.8 / 3.1 %. "dqs_rx on the new rx bench": 1.9 / 1.1 / 2.8 %; a stronger output NMOS tried for ff_cold skews t against c by 13 to 19 ps at tt. Not counted (aimed at delay, duty reported): "redesign attempts" 1.4 / 1.1 / 2.0 %, "five-transistor amplifiers" 2.0 / 3.4 % | None named. The one lever recorded (stronger output NMOS) brings back the t/c skew |
| gigdq:spec:slicer_resolve | rx.slicer_resolve_ps max 150 ps | 148.6 / 214.7 / 108.4 ps (build/h4/fin_rx_{tt,ss,ff}, 2026-12-20, preamp redesign); crossed 204.1 at ss_cold, 212.8 at ss_resbcs. Older bench with ideal sources: 126.6 / 192.0 / 89.9 ps (build/h4/new_rx_{tt,ss,ff}) | 3 (2 design, 1 bench). "StrongARM regeneration slow at ss_hot": larger latch PMOS slower, tails 16u to 32u 10 to 20 ps each, kept 126.6 / 192.0 / 89.9 ps (first cut 205 / 296 / 150). "rx benches fed from ideal sources" (bench): first cut 218.7 / 322.2 / 156.7 ps. "32u slicer pair lost a 20 mV decision to kickback" (preamp), result in "Slicer on the new rx bench": 148.6 / 214.7 / 108.4 ps. Not counted (no figure after the fix): "NAND SR latch cost 90 to 140 ps", "high-threshold sp inverter" | None named. Cause stated: the latch's about 0.1 V of overdrive a device near mid-rail at 1.14 V |
| crossed_phase_dly | launch_range min 180 ps, launch_step max 12 ps (gigdq.toml rows; crossings outside sign-off) | Range 138.2 ps at ff_hot_low, 166.6 at ss_resbcs; step 18.76 ps at ss_cold (`python3 benches/crossed.py dly`, build/plain/dly/CORNER-crossed, 2026-12-21; ss_cold also `signoff sim signoff/gigdq.toml dly --corner ss_hot --at temp=-40`, build/h9/so_dly_sscold). The files disagree: crossed_corners.md and failures.md also give step 12.58 ps at ff_reswcs, which pending leaves out | None recorded at the crossings. "phase_dly misses range and step at the crossings" gives the figures and cause only. Not counted (aimed at dly_mm, locked corners): "rppd for R fails range and step together" (v6, v7: range 164.3 ps at ff_cold, step 11.42 ps at ss_hot, no unit size meets both). The sizing notes "range against step" (5-bit code) and "ff_cold range against ss_hot step" (3.05 um: 183 ps, 11.75 ps) were for the locked corners | rppd in place of rhigh (TC1 +170 ppm/K), then re-centre the unit; a sixth code bit if needed (pending, crossed_corners.md, Proposed mends). failures.md ("rppd for R fails ...") keeps rppd for the crossings only with a smaller spread elsewhere (MIM, or a mixed rppd + rhigh string). For the ss_cold mismatch reading: a later code change or a longer code period in the dly bench |
| crossed_dqs_rx | dqsrx_skew max 5 ps, dqsrx_duty max 2 % | Skew 6.07 ps at ss_cold, 7.44 at ff_hot_low; duty 4.93 % at ss_cold, 2.74 at ff_reswcs (crossed runs, build/plain/rx/CORNER-crossed; ss_cold and ff_hot_low also `signoff sim ... rx --at`, build/h9/so_rx_sscold, build/h9/so_rx_ffhotlow). failures.md gives the first three only | None recorded | With the dqs_rx redesign (dqsrx_delay). crossed_corners.md: make ss_cold and ff_hot_low rows for it |
| crossed_mux4_dcd | mux4_dcd (split.mux_dcd_abs_ps) max 5 ps, F9 | 19.2 / 23.5 ps at ss_cold / ff_hot_low (crossed runs, build/plain/split/CORNER-crossed; table 19.15 / 23.52). The same runs read 11.36 / 15.53 at ss_hot / ff_cold, and their split skew 8.764 / 9.012 / 6.343 equals what pending gives for before the rework. On the window-decoded layout cd93774 at the locked corners: 2.36 / 4.27 / 1.69 ps, worse pattern (qec.md, build/lead/split4). No crossed run of it is recorded. The predriver's span it is set against: crossed_corners.md's text gives 19.8 ps at ff_hot_low; its table, rerun with the 1.1 / 0.36 um switch units (f7b9033), reads 21.93 there and 30.04 at ss_cold | None recorded at the crossings | pending: "F9 row with the mux4 rework". No further step named |
| gigdq:spec:split_skew | split.tc_skew_ps max 2 ps | 2.78 / 5.37 / 1.78 ps on extracted cd93774 (`signoff sim signoff/gigdq.toml split`, build/lead/split4, 2026-12-21; qec.md the same). failures.md's latest layout figure: 2.93 / 5.77 / 1.72 ps (layout 0900a4e, build/mux2/lay_split_C). Schematic with wire estimates: 1.47 / 0.80 / 1.36 ps (build/mux2/) | 5 (design). "T/C skew 7 to 9 ps whatever the drivers": 4x aligners and 2.7x output stages reached 7 ps; rail-first stack 2.2 to 3.1 ps (scratch). "Rail-first stack, first try": 3.0 ps at tt. "Closing device at the rail": 5.9 ps at tt. "Split skew moved 8 ps with a 4 % change" (0.6 aligners): 1.38 / 1.46 / 1.49 ps (schematic). "ct_k to cb_k coupling 6.0 to 8.4 fF" (columns 2.55 um apart): coupling 2.2 to 3.0 fF; the skew of that layout (72653ac), 2.86 / 5.70 / 1.91 ps, is only in qec.md. Not counted (no figure after): "Split skew swung from -14 to +24 ps" | A split sized for the extracted loads (pending); or equal ct and cb wiring in the layout (failures.md) |
| gigdq:spec:slice_dcd | drv_tran.drv_dcd_abs_ps max 2 ps, F9 | 1.11 / 2.76 / 2.22 ps (`signoff sim` drv_tran, build/mux/s_drv_C, 2026-12-21; failures.md signs them 1.11 / -2.76 / +2.22). With ideal 40 ps sources: 0.2 / 0.9 / 1.9 ps | 3 (2 design, 1 bench). "Series code switches doubled the pad edge": DCD 31 ps went to 171 / 163 ps rise / fall at tt. "Gate sizes set the DCD" (four-finger gates): 0.2 / 0.9 / 1.9 ps with ideal sources. "drv_tran through predrv" (bench): 1.11 / -2.76 / +2.22 ps, DCD open | Balance sst_slice's finger gating (pending). failures.md: open |
| gigdq:spec:rep_dcd_track | qec.rep_dcd_track_ps max 2 ps | Extracted window-decoded mux4: 8.22 / 4.40 ps at tt / ff_cold (qec bench chain, build/lead/qec3), and 12.67 at ss_hot (qec.md, build/lead/qec_ss; pending gives 12.7 only under qec_ui_spread). Schematic: 5.00 / 8.57 / 1.86 ps (plain runs of benches/redges.sp, build/plain/redges/C-redges2). The files disagree: failures.md gives 12.5 / 18.7 / 7.8 ps for plain redges.sp on the schematics, 2026-12-21, no folder named | 3 (design). "One-slice predriver copy read 4.9 ps more" (dummy gates on n3): within 0.55 / 0.25 / 0.43 ps of predrv. "predrv_rep 10 to 11 ps slower" (one output finger, 15 dummies): 0.19 / 0.52 / 0.18 ps. These two give predrv_rep's share only. "pform widened one-hot pulses by 42 ps" (PMOS 3.2u, output NMOS 3.8u): pa widths within 1 ps at tt; "rep_dcd_track 12.5 / 18.7 / 7.8 ps" then reads the former's first draft as 42 ps the other way | The pulse former's own rise/fall difference (failures.md: "open, in pform"; pending) |
| gigdq:spec:qec_ui_spread | qec.ui_spread_ps max 12 ps (gigdq.limits.toml) | Through signoff 26.14 / 31.86 ps at tt / ss_hot, 0101 the worse, 1010 12.28 / 16.83 (`signoff sim signoff/gigdq.toml qec`, build/q_tt2, build/q_ss2, 2026-12-21; ff_cold not run through signoff since). By hand, both psdl sweeps at one tap and the count law's gain: 28.34 / 30.97 / 20.48 ps, 1010 12.75 / 15.89 / 15.65 (psdl decks build/new_{tt,ss,ff}, Icarus build/repro/*_new, benches/qec_spread.sp build/spread_{tt,ss,ff}). Lowest at each corner: 24.31 ps at tt (clean-clone CI run of 0204099, whose ss_hot read 50.97 with qec_fail 1), 30.97 at ss_hot (by hand), 18.10 at ff_cold (build/lead/qec3, before the psdl ran one polarity a call). Untrained: the files disagree, 53.5 / 49.4 / 59.3 ps in pending, 53.64 / 49.36 / 59.47 in qec.md (build/lead/qec3, build/lead/qec_ss) | 1 (bench). "qec_spread: UIs moved by up to 2.5 ps with the time step": TMAX 20 ps against 5 ps, TMAX 5 ps kept. Not counted (aimed at qec_fail, spread reported): "qec_fail at ss_hot after the psdl ran one polarity a call" (pol 1's sweep at pol 0's tap, the count law's gain): 30.97 ps at ss_hot against 50.97 in the CI run of 0204099. No design note. The step from the rail-first to the window-decoded mux4 (75.2 / 37.2 to 27.13 / 18.10 ps at tt / ff_cold) is only in qec.md | No step named. pending's causes: the 0101 spread is DCD (even minus odd +22.3 / +23.0 / +15.7 ps after the dcd code); the driver's own DCD outside the replicas (dmain to pad 6.8 / 6.7 / 5.3 ps in pending, 6.81 / 6.69 / 5.57 in qec.md; slice_dcd), the replica path's DCD against the main path's (8.2 / 12.7 / 4.4 ps, rep_dcd_track), and the model's 1010 spread at the same codes (22.2 / 24.3 / 7.9 ps) |
| gigdq:spec:psdl_monotonic | qec.psdl_monotonic min 1 flag | 0 at ff_cold, one bubble a polarity (pol 0's 43: therm 42 clear, 43 set; pol 1's 41; by hand, build/new_ff, 2026-12-21; the CI run of 0204099 failed on the same bubble); 1 at tt and ss_hot (by hand, build/new_tt, build/new_ss; through signoff, build/q_tt2, build/q_ss2). qec.md's earlier plain runs (build/psdl/proto, build/psdl2) read 0 / 1 / 0 | 3 (1 design, 2 bench). "Stage-B latches never cleared at tt" (clr buffer 4u / 2u): 319 bubbles at tt went to all 64 latches reading 0 (scratch deck). "First pulse after the operating point, cause narrowed" (bench: warm-up pulse, scratch deck build/psdl2/new/tt): later pulses within 1.5 ps of the wide-pulse tap loss. "The warm-up pulse in benches/psdl.sp" (bench: the same pulse in the committed deck): first sweep points 32 / 0 / 40 against 12 / 0 / 32 (the note names build/new_ss and build/q_ss0). Not counted (cause only): "first pulse after the operating point reads low", "psdl_monotonic 0 at ff_cold is a bubble, not the first pulse" | Latch A's set threshold against stage B's (pending, failures.md). The first pulse still reads low (warm-up counts 12 / 0 / 32 at tt / ss_hot / ff_cold); the node between pa and f[0] that loses it is open (failures.md) |
| gigdq:spec:psdl_missing | qec.psdl_missing max 0 counts | 5 / 18 at tt / ss_hot through signoff (build/q_tt2 at tap 7, build/q_ss2, 2026-12-21); 6 / 18 / 3 by hand, nine points 1 ps apart after the warm-up pulse (build/new_tt, build/new_ss, build/new_ff); 40 / 16 / 21 in the clean-clone CI run of 0204099, whose first points read low. The files disagree: failures.md gives 2 at tt (sweep at tap 8, old and new deck, no folder named); qec.md's earlier plain runs about 20 / 20 / 19 (build/psdl/proto, build/psdl2) | None recorded. "Odd counts missing at tt" and "Narrow pulses lose more in the coarse line" give cause only; "qec_fail at ss_hot after the psdl ran one polarity a call" gives ss_hot's (narrow pulses lose 80 to 27 ps more at f[0]) under a fix aimed at qec_fail. "The warm-up pulse in benches/psdl.sp" gives no missing count | pending: open in the coarse units' narrow-pulse loss and the fine stages. failures.md: the A and B stages' shrink for the last, narrow pulses, or the A latch's set threshold |
| gigdq:spec:lane_cost | lane.lane_cpu_s_per_bit max 3 s | 10.1 CPU s a checked bit at tt with both replicas and the extracted mux4 three times (1380 CPU s for 137 bits, energy bench at ffe 0, `signoff sim`, build/prof/energy_tt, 2026-12-21). pending's ci_time line gives the lane deck 10 to 11 CPU s a bit. Before the replicas: 7.85 / 7.96 / 8.00 (CI of e83fda6). The files disagree: failures.md gives 5.7 to 5.9 CPU s a bit at all three corners with 144 bits (no run named) | 3 (1 design, 1 design and bench, 1 bench). "Slices held most of the lane's simulation cost" (sst_finger): 64 MOS and 12 rppd a slice. "Lane cost 12 to 14 CPU s a bit" (TMAX 50 ps, KLU, gear, tolerances tried; the slice redesign, DQS as one slice, trtol 14, B-source phases): 5.7 to 5.9 CPU s a bit. "The lane deck with a 40 ps time-step ceiling" (bench, build/tmax): 5 % fewer steps tried, not adopted | None named. ser8to4 (590 MOS) holds about a third of the device load (pending, failures.md) |
| qec_level | No row (part not built) | Replica A's nodes read near 0 V in qec's subckt (scratch check, build/replica/qec_op*); qec_rep alone works; nothing instances qec yet | None recorded | Cause open |
| qec_sweep | No row (part not built, outside CI); qec.md reads it against qec_ui_spread's 12 ps | 16.94 to 17.76 ps, qec_fail 0, in the four cases run at tt (c0 +30, c0 -30, c1 -30, c2 +30 ps; `python3 benches/gigdq.py qec_sweep --corner tt`, build/gigdq/qec_sweep/tt, commit e992750, mux4 on its schematic, 2026-12-21; no sweep.json, figures from build/qec_sweep_tt.log) | None recorded | Run c2 -30, c3 +30, c3 -30 ps and the other corners (pending; about 15 CPU minutes a case). qec.md: what is left is the part qec_ui_spread leaves (the driver's own DCD, rep_dcd_track) |
| ci_time | 30 minutes on 8 cores (F11, as pending gives it); no sign-off row. gigdq.toml's lane_cost row gives F11 as "CI within its time on two cores" | Lowest: 78 minutes on 8 cores, about 505 core-minutes (CI of e83fda6, before the replicas; README, The verdict and Cost of the benches). Since: the landing CI of stop 11 passed in 5,994 s against its 7,200 (pending); the files disagree: failures.md ("CI ran out of its 7,200 s") has the CI of stop 11 out of time in gigdq's spec stage. A clean-clone run on this machine ended gigdq's spec stage after 7,245 s with a flow run beside it (2026-12-21; pending's qec rows name a clean-clone CI run of 0204099). About 620 core-minutes by the pieces measured, most in the lane-type chains (lane, model_check, qec, energy), and the flow bench about 40 more (2,381 CPU s, 1663 s wall on 2 threads, build/s_flow; doc/flow.md, Cost) | 10 (bench and deck). Spec-stage benches: "CI ran out of its 7,200 s": psdl one polarity a call, 524 / 525 CPU s against 1,050, and 469 saving only the nodes it reads; zq_cmp trials 27 CPU s against 75; model fault by deemphasis_zero, 88 CPU s. "redges cost 964 CPU s at tt": 618 / 714 CPU s at tt, 607 / 673 at ss_hot / ff_cold (build/redges2/v1, build/plain/redges/tt-redges2). "rx_offset took 2.3 CPU minutes a sample": 16 s against 140 s. "Bench cost, second pass" (psdl): 730 CPU s against about 1200 at tt (scratch build/psdl2/new; its one wide-pulse run for both polarities not moved into benches/psdl.sp). "Edges deck cost": about 7 CPU minutes a corner. Flow bench: "Repair that cannot finish": 192 s (-max_iterations 600), 44 CPU s with the RTL fixed. "KLayout DRC took 22 min": 380 s against 1315. "The bench's cost": 4865 to 3219 (build/flow) to 2381 CPU s (build/s_flow). "A smaller die did not route cheaper": passes 0 to 3 the same 1400 CPU s, stopped (build/s_flow_u55). "Cells packed at 0.65 in a 45 % core": PLACE_DENSITY 0.55, 2074 against 2381 CPU s (build/v3root), not yet adopted. Not counted (no figure after): "Replica path's edges cost 20 CPU minutes a corner", "Trim curve cost 7 CPU minutes a run", "Pin access, 4.5 CPU minutes, twice", "KLayout set to eight threads". Not aimed at cost: the qec_fail mend runs the two psdl decks one after the other, about 90 s more on that step's longest path at ss_hot | pending names none beyond the cuts in doc/failures.md, Command benches. failures.md and doc/flow.md: PLACE_DENSITY 0.55 into flow/config.mk with a bench run (aim 1200 CPU s for the flow bench); redges.sp's six CPU minutes not met; psdl's one wide-pulse run (pol 1 from pol 0's) not moved |
| gigdq:spec:rep_ab | rep_mm.rep_ab_ps max 1 ps, 3 sigma, 12 samples, tt | 18.15 ps (rep_mm at trims 37 0 43 41 and dcd 11, 12 samples at tt, build/mc/final_rep, 2026-12-21; failures.md 18.1). The deck now runs at the register's reset codes; pending gives no figure at them | None recorded. "QEC replicas A and B: 3 sigma 18.1 ps" is analysis only (build/mc/hand/repa) | Find the dominant stages (mm_ok = 0 outside one block); drive the replicas' windows from the main mux4's ct / cb; long-L devices in what stays separate (failures.md, pending) |
| gigdq:spec:dly_mm | dly_mm.dly_mm_ps max 3 ps, 3 sigma, 15 samples, tt | 45.31 ps (dly_mm, 15 samples at tt, build/mc/final_dly, 2026-12-21); 9.39 ps with rhigh 30 x 16.2 um and 0.25 um restores, not adopted (worktree build/dlymm) | 4 (design). "rppd for R fails range and step together" (v6, v7); "0.5 um L on the restore made it worse" (1.9 ps a cell, MOS only); "a buffer chain after a 0.5 um restore was worse still" (2.6 ps a cell); "phase_dly with rhigh 30 x 16.2 um ... not adopted": 9.39 ps, launch_mismatch 4.6 / 13.2 ps and duty 4.79 % broken | The delay over several shorter RC stages with large-area devices after each (failures.md, pending) |

Sources: signoff/pending, doc/failures.md, doc/qec.md, doc/crossed_corners.md, doc/flow.md, README.md, signoff/gigdq.toml, signoff/gigdq.limits.toml (/work/main, working tree over 695a44d). Corners are tt / ss_hot / ff_cold unless named. "No folder named" means the files name the bench and date but no run folder.

Counting rule used: a note is counted when it names a change, made or tried, aimed at the row's figure and gives a result after it. Notes that give only a cause or proposal, or a fix with no result after it, are not counted; a note aimed at another row is named as not counted where it reports this row's figure. "(bench)" marks notes that changed the bench, not the circuit. A note that holds several variants counts once; two notes on the same change in different decks count once each.

## Rows with fewer than three recorded attempts

- dqsrx_duty (2: 1 design, 1 bench).
- qec_ui_spread (1, bench only; no design note in failures.md).
- None recorded: crossed_phase_dly, crossed_dqs_rx, crossed_mux4_dcd, psdl_missing, qec_level, qec_sweep, rep_ab.
- Three only with bench notes: slicer_resolve and slice_dcd (2 design notes each), psdl_monotonic (1 design note; its two bench notes are the one warm-up pulse, scratch deck and benches/psdl.sp), lane_cost (2 design notes, one of them with bench changes).
- Three or more: dqsrx_delay (4), split_skew (5), rep_dcd_track (3; two of them give predrv_rep's share only), dly_mm (4), ci_time (10; 5 on the flow bench).
