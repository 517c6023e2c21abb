# Logic flow: gigdq_logic on ihp-sg13g2

rtl/ through the stock OpenROAD-flow-scripts ($FLOW_HOME, platform ihp-sg13g2) by
`make -f flow/Makefile` (flow, sta, drc), into build/flow; the command bench `flow` of
signoff/gigdq.toml (`python3 benches/flow.py`) runs the same from a clean folder and prints
setup_slack_ns, hold_slack_ns and drc_violations.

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
| rst_n | a false path into the two synchronisers (u_rs_clk on clk125, u_rs_ld on ld); their outputs reach the registers' resets as timed data (recovery, removal) | flow/constraint.sdc, rtl/gigdq_rst_sync.sv |
| zq_cmp, therm | into two-flop synchronisers: max delay 8 ns without clock latency, no hold | flow/constraint.sdc |
| multicycle paths | none: every path is one cycle (the QEC's pass result is registered in five stages) | |
| floorplan | CORE_UTILIZATION 45 %, PLACE_DENSITY 0.55, platform margins and grid (Metal1 rails, TopMetal1/2 ring and stripes) | flow/config.mk |
| clock tree | CTS_CLUSTER_SIZE 8, CTS_BUF_DISTANCE 100 um; SKIP_CTS_REPAIR_TIMING = 1, then POST_CTS_TCL: ::clock_tree_built 1, the SDC again, repair_timing (-max_iterations 600), detailed_placement | flow/config.mk, flow/cts.tcl |
| repair margins | SETUP_SLACK_MARGIN 0.20 ns, HOLD_SLACK_MARGIN 0.10 ns | flow/config.mk |
| routing | Metal2 to Metal5; MAKE_TRACKS 0.48 um in x, 0.42 um in y on Metal1 to Metal5; layer adjustment 0.6 on Metal2, 0.5 on Metal3, 0.2 on Metal4 and Metal5; SKIP_INCREMENTAL_REPAIR = 1; the detailed router takes the access points that global routing saved (DETAILED_ROUTE_ARGS with -no_pin_access, otherwise ORFS's arguments) | flow/make_tracks.tcl, flow/fastroute.tcl, flow/config.mk |
| fill | FILL_CELLS sg13g2_fill_1 sg13g2_fill_2 (no decap: M1.b) | flow/config.mk |
| threads, seed | NUM_CORES 2 in the bench, OR_SEED 1 | benches/flow.py, flow/config.mk |
| timing read-out | 6_final.odb, 6_final.sdc and the flow's 6_final.spef, both corners in one openroad session, propagated clocks | flow/sta.tcl |
| DRC | the kit's run_drc.py on 6_final.gds: main rules in one KLayout run on one thread, no density (the chip's); `make -f flow/Makefile drc_extra` adds the extra rules | flow/Makefile |
| picture | doc/plots/flow_routed.png from 6_final.gds with the kit's sg13g2.lyp | flow/plot.py (`make -f flow/Makefile png`) |

## Figures

`signoff sim signoff/gigdq.toml flow --corner tt --out build/s_flow` (the bench, run folder
build/s_flow/spec/flow/tt/flow), 2026-12-21, on commit 278da8d.

| figure | value | source |
|---|---|---|
| setup slack, slow / fast (ns) | 0.483 / 1.139 | reports/.../slack.txt (flow/sta.tcl) |
| setup_slack_ns (worse of the two) | 0.483 | bench |
| hold slack, slow / fast (ns) | 0.250 / 0.066 | reports/.../slack.txt |
| hold_slack_ns | 0.066 | bench |
| drc_violations (main rules) | 0 | drc/6_final_gigdq_logic_main.lyrdb, 590 rules |
| cells after synthesis | 6004, of them 805 flip-flops and 2 latches | reports/.../synth_stat.txt |
| cells placed, routed (no fill) | 6290 | reports/.../sta.log |
| fill cells | 27373 | reports/.../sta.log |
| cell area (um2) | 100946 | report_design_area |
| utilisation of the core | 51 % | report_design_area |
| die, core (um) | 481.0 x 481.0, 445.4 x 442.3 | 6_final.def |
| CPU, wall (2 threads) | 2381 s, 1663 s | bench (`# flow:` line) |
| of which detailed routing, global routing (pin access 269), DRC, clock tree and repair, the rest | 1431, 309, about 350, 54, about 240 CPU s | logs/.../5_2_route.log, 5_1_grt.log, drc/, 4_1_cts.log |
| detailed routing: markers after passes 0 to 4 | 1492, 337, 306, 5, 0 | logs/.../5_2_route.log |

At slow, the worst setup slack is ld's clock gate latch (u_icg_ld, half an ld period, +0.48 ns),
then reg_rdata at the port (+0.72 ns); the checker's counts hold +1.31 ns, the QEC's psdl count
+1.98 ns, the reset synchronisers' recovery +2.49 ns (openroad on the same 6_final.odb and SPEF).

The kit's extra rules (`make -f flow/Makefile drc_extra` on the GDS of commit 0204099's run,
build/flow/drc_extra): 0 violations (main and extra rules, 1644 s on one core); not run on this
layout.

![routed logic](plots/flow_routed.png)

doc/plots/flow_routed.png: Metal2 to TopMetal2 of the bench run's 6_final.gds (`make -f flow/Makefile
png FLOW_WORK=build/s_flow/spec/flow/tt/flow`).

## Cost

| run | change | CPU s (detailed routing) | wall s | markers after passes 0, 1, 2 |
|---|---|---|---|---|
| commit 0204099, build/flow by hand | before this work | 4865 (3300) | 2889 | 2296, 1098, 1031 |
| commit 9dcf4fc, `python3 benches/flow.py`, build/flow | the RTL: pipelined QEC, parallel checker, reset synchronisers | 3219 (2240) | 1998 | 2295, 934, 934 |
| commit 278da8d, the bench, build/s_flow | access points from global routing; Metal2 and Metal3 adjusted 0.6 and 0.5, Metal4 and Metal5 0.2 | 2381 (1431) | 1663 | 1492, 337, 306 |
| commit 5e3e5c5 with PLACE_DENSITY 0.55, `python3 benches/flow.py` in a scratch copy (build/v3root, run folder build/v3root/build/flow) | placement density 0.55 instead of 0.65 at 45 % of the core: the cells spread over the core instead of a blob with empty corners | 2074 (1142) | 1377 | 1209, 359, 273 |
| commit f6c6a2e, the bench, build/s_flow_u55 (stopped) | CORE_UTILIZATION 55 (die 438.4 um against 481.0) | passes 0 to 3 1400, as before; then two Metal3 spacing markers kept through pass 19 (about 250 CPU s a pass), stopped | | 1445, 381, 363 |

PLACE_DENSITY 0.55 met all three figures too (setup 0.617 ns, hold 0.057 ns, 0 DRC) and cut
the run by 13 %; the bench on it (`signoff sim signoff/gigdq.toml flow --corner tt` in the
worktree of wt_blocks, build/signoff/gigdq.sim.flow, 2026-12-22, the machine shared with other
runs) read setup 0.617 / 1.181 ns and hold 0.231 / 0.057 ns at slow / fast, 0 DRC violations,
6333 cells at 52 % of the core, 866 CPU s and 583 s wall on two threads (its `# flow:` line;
detailed routing's first pass 1209 markers), and flow/config.mk takes it. The aim,
1200 CPU s for the bench, is not met. What is left is the detailed router's first four
passes (Metal2 spacing and shorts; Metal2's minimum area of 0.144 um2 makes every Via1 landing
a patch, a likely cause not yet shown), pin access
(269 CPU s; the groups of abutting cells take most of it, and with the power grid's wires removed
it still ran over 200 s on one thread, against 276 s with them), and KLayout's
main rules (about 350 s, one thread).
