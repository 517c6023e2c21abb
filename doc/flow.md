# Logic flow: gigdq_logic on ihp-sg13g2

rtl/ through the stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) by
`make -f flow/Makefile` (mcp, flow, sta, drc), into build/flow; the command bench `flow`
(`python3 benches/flow.py`) runs the same from a clean folder and prints setup_slack_ns,
hold_slack_ns and drc_violations.

## What the flow is given

| item | setting | file |
|---|---|---|
| RTL | rtl/*.sv, top gigdq_logic, Yosys read_slang (SYNTH_HDL_FRONTEND = slang), flat, ABC speed script at typical | flow/config.mk |
| corners | CORNERS = slow fast: sg13g2_stdcell_slow_1p08V_125C, sg13g2_stdcell_fast_1p32V_m40C (platform lib/) | flow/config.mk |
| clocks | clk125 8 ns, ld 4 ns, rising together; uncertainty 0.10 ns setup, 0.05 ns hold; 0.30 ns more setup from clk125 to ld (clk125 ripples from ld in clkdiv) | flow/constraint.sdc |
| derate | 5 %, early 0.95 and late 1.05, cells and nets | flow/constraint.sdc |
| clock crossing | clk125 to ld is synchronous (ser16's word and toggle, taken 4 ns later); no clock groups | flow/constraint.sdc |
| ports | 30 % of the period outside: 2.4 ns on the register bus, tx_word, rx_word, rx_valid and every clk125 output; 1.2 ns on d (ld); -min 0; counted from the mean clock arrival at the registers (/opt/signoff/sdc.tcl, at_mean_arrival), read again once the tree is built | flow/constraint.sdc, flow/cts.tcl |
| driver, load | sg13g2_buf_4 on every input, 10 fF on every output, fanout 8 | flow/constraint.sdc |
| rst_n | 3.5 ns after an ld edge (released 0.5 ns before the c0 rise that starts ld, as the benches release it); no removal check (clkdiv holds both clocks while rst_n is low) | flow/constraint.sdc |
| zq_cmp, therm | into two-flop synchronisers: max delay 8 ns without clock latency, no hold | flow/constraint.sdc |
| two-cycle paths | u_qec.acc and accd to the registers that S_EVAL and S_DEVAL write (not tap, tap_acc, s0); acc and accd hold in every S_EVAL and S_DEVAL cycle, proved by k-induction | flow/constraint.sdc, flow/qec_mcp.sby |
| floorplan | CORE_UTILIZATION 45 %, PLACE_DENSITY 0.65, platform margins and grid (Metal1 rails, TopMetal1/2 ring and stripes) | flow/config.mk |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um; SKIP_CTS_REPAIR_TIMING = 1, then POST_CTS_TCL: ::clock_tree_built 1, the SDC again, repair_timing (-max_iterations 600), detailed_placement | flow/config.mk, flow/cts.tcl |
| repair margins | SETUP_SLACK_MARGIN 0.20 ns, HOLD_SLACK_MARGIN 0.10 ns | flow/config.mk |
| routing | Metal2 to Metal5; MAKE_TRACKS 0.48 um in x, 0.42 um in y on Metal1 to Metal5; layer adjustment 0.3; SKIP_INCREMENTAL_REPAIR = 1 | flow/make_tracks.tcl, flow/fastroute.tcl |
| fill | FILL_CELLS sg13g2_fill_1 sg13g2_fill_2 (no decap: M1.b) | flow/config.mk |
| threads, seed | NUM_CORES 2 in the bench, OR_SEED 1 | benches/flow.py, flow/config.mk |
| timing read-out | 6_final.odb, 6_final.sdc and the flow's 6_final.spef, both corners in one openroad session, propagated clocks | flow/sta.tcl |
| DRC | the kit's run_drc.py on 6_final.gds: main rules in one KLayout run, no density (the chip's); `make -f flow/Makefile drc_extra` adds the extra rules | flow/Makefile |
| picture | doc/plots/flow_routed.png from 6_final.gds with the kit's sg13g2.lyp | flow/plot.py (`make -f flow/Makefile png`) |

## Figures

`python3 benches/flow.py` from the project root (SIGNOFF_DIR unset), run folder build/flow,
2026-12-21, on commit 0204099 (rtl/ as committed).

| figure | value | source |
|---|---|---|
| setup slack, slow / fast (ns) | -4.195 / 0.308 | reports/.../slack.txt (flow/sta.tcl) |
| setup_slack_ns (worse of the two) | -4.195 | bench |
| hold slack, slow / fast (ns) | 0.315 / 0.097 | reports/.../slack.txt |
| hold_slack_ns | 0.097 | bench |
| drc_violations (main rules) | 0 | drc/6_final_gigdq_logic_main.lyrdb, 590 rules |
| cells after synthesis | 6571, of them 616 flip-flops and 2 latches | reports/.../synth_stat.txt |
| cells placed, routed (no fill) | 8010 | reports/.../sta.log |
| fill cells | 25086 | reports/.../sta.log |
| cell area (um2) | 107082 | report_design_area |
| utilisation of the core | 55 % | report_design_area |
| die, core (um) | 477.9 x 477.9, 442.6 x 438.5 | 6_final.odb |
| CPU, wall (2 threads) | 4865 s, 2889 s | bench (`# flow:` line) |
| of which detailed routing, global routing (pin access), clock tree and repair, DRC | 3300, 389, 339, 380 CPU s | logs/.../5_2_route.log, 5_1_grt.log, 4_1_cts.log, drc/ |

`signoff sim build/flowcfg/gigdq.toml flow --corner tt` (a scratch copy of signoff/gigdq.toml with
the bench added; build/signoff/gigdq.sim.flow, 2026-12-21) read the same three figures (setup
missed, hold and DRC met) in 4625 CPU s, 2673 s wall.

The kit's extra rules (`make -f flow/Makefile drc_extra` on the same GDS, build/flow/drc_extra):
0 violations (main and extra rules, 1644 s on one core).

![routed logic](plots/flow_routed.png)

doc/plots/flow_routed.png: Metal2 to TopMetal2 of that run's 6_final.gds (`make -f flow/Makefile png`).

## Open

Setup at the slow corner fails by these paths (same run, 6_final with its SPEF):

| from | to | endpoints | worst slack (ns) | cause |
|---|---|---|---|---|
| u_qec.acc | u_qec.tap | 5 | -4.195 | S_EVAL's choice of tap (hit63, quiet, nspread) from the pass arithmetic, about 60 gates; tap also takes rsum one cycle after jdone, so it keeps one cycle |
| rx_word | u_chk.errors | 16 | -2.544 | the checker's 16-bit loop is serial, about 8 ns at the slow corner, after 2.4 ns outside |
| rx_word | u_chk.checked | 16 | -1.152 | the same loop |
| u_qec.th2 | u_qec.accd | 6 | -0.226 | the 64-bit count and the 13-bit sum in one cycle |
| u_qec.t | u_qec.t | 16 | -0.140 | step, smallest code and subtract in S_EVAL |

The first three need the RTL: the pass result (nspread, quiet, mv, hit63) registered in a state
before S_EVAL's choice, and rx_word registered at the port with the loop's count built from 16
parallel compares. The last two are within what repair after global routing would win; that
repair is skipped (doc/failures.md, Logic flow: GRT-0116).

One run costs 4865 CPU s, two thirds of it in the detailed router: its first three passes keep
about a thousand Metal2 markers, the fourth clears them.
