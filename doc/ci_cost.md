# CI cost beside the lane-type command benches

Children's user + sys CPU (os.wait4) of each item run alone with `-j 1`, in the worktree of
wt_blocks, 2026-12-22, on the shared machine (load 5 to 7 of 8 cores): figures run high against
an idle clean clone (known-traps, Machine) and repeat within about 0.1 CPU min a run. Block
benches: `signoff sim signoff/gigdq.toml BENCH --corner C`; mismatch benches: `--samples N`
(tt); mux4: `signoff run signoff/mux4.toml`. Run folders under build/m/ unless named.

| item | corners or samples | CPU min before | after | wall min before | run folders (before; after) |
|---|---|---|---|---|---|
| channel check (`make channel`) | - | 0.11 | 0.11 | 0.11 | build/channel |
| pytest (tests/) | - | 0.43 | 0.43 | 0.41 | - |
| stimulus check | - | 0.00 | 0.00 | 0.00 | build/stim |
| layout (`make layout`) | - | 0.01 | 0.01 | 0.01 | build/layout |
| rx | tt, ss_hot, ff_cold | 0.20, 0.22, 0.21 | same | 0.62 | s.rx.C |
| slice | three | 0.04, 0.04, 0.04 | same | 0.09 | s.slice.C |
| clk | three | 0.75, 0.70, 0.71 | same | 2.21 | s.clk.C |
| rx_aperture | three | 0.19, 0.21, 0.18 | same | 0.59 | s.rx_aperture.C |
| split | three | 0.73, 0.77, 0.78 | same | 2.28 | s.split.C |
| predrv | three | 0.57, 0.54, 0.58 | 0.44, 0.40, 0.43 | 1.67 | s.predrv.C; x.predrv.tt, a.predrv.C |
| drv_tran | three | 0.31, 0.16, 0.17 | same | 0.62 | s.drv_tran.C |
| dly | three | 1.90, 1.83, 2.15 | same | 5.86 | s.dly.C |
| rx_offset | 30 at tt | 3.66 | 1.98 | 3.67 | s.rx_offset; x.rx_offset |
| zq_cmp_mc | 20 at tt | 1.52 | same | 1.52 | s.zq_cmp_mc |
| rep_mm | 12 at tt | 2.52 | same | 2.52 | s.rep_mm |
| dly_mm | 15 at tt | 2.43 | 2.20 | 2.43 | s.dly_mm; x.dly_mm |
| logic (cocotb) | one | 0.50 | same | 0.49 | s.logic |
| flow (OpenROAD) | one | 34.4 | same | 24.8 | not run here: the CI run of 695a44d (README) |
| fault zq_cmp_pair_swapped (zq at three corners) | three | 3.2 | same | 3.2 | f.gigdq/faults/zq_cmp_pair_swapped |
| fault logic_qec_step_sign (logic) | one | 0.53 | same | 0.53 | f.gigdq/faults/logic_qec_step_sign |
| fault model_post_select (ffe at three corners) | three | 1.19 | same | 1.18 | fcopy/build/f |
| mux4's configuration (trim at three corners, DRC, LVS, extraction, its fault) | three | 11.12 | 7.82 | 11.19 | mux4_cfg.out; build/signoff/mux4 |
| total | | 75.6 | 70.0 | | |

The two zq and logic fault figures are the ngspice and Icarus CPU their benches print (`CPU s by
deck`, `CPU s in Icarus and cocotb`) and the wall of their spec step, taken from a `signoff run
--only faults`, which was stopped: run alone, that check first re-runs every row on a clean copy
(faults/clean-spec), which a whole run does not need. The DRC step of mux4 takes 160 to 240 s of
wall but about 12 CPU s (klayout.bin, polled from /proc).

Without the flow: 41.2 CPU min before, 35.6 after.

## After the periodic trim benches (issue 15)

The benches whose decks changed, run again alone at b6d983e (`signoff sim signoff/gigdq.toml
BENCH -j 1 --corner tt,ss_hot,ff_cold`, four at once beside one helper's runs; `signoff run
signoff/mux4.toml` alone), children's user + sys CPU by os.wait4, 2026-12-22; run folders
build/m/s.BENCH and build/signoff/mux4. rx_aperture is left out: no row uses it, so CI does not
run it.

| item | CPU min, three corners | before | change |
|---|---|---|---|
| split | 7.58 | 2.28 | both replicas on the phases, out edges, tran 4.6 ns |
| clk | 3.01 | 2.16 | edges on a running clock |
| predrv | 1.80 | 1.27 | codes stepped on a running 1010 din, read on the second period |
| drv_tran | 0.90 | 0.64 | a running input, the third period timed |
| rx, slice, dly | 0.63, 0.12, 5.88 | same | not run again |
| block benches, total | 19.9 | 13.6 (with rx_aperture) | |
| mux4's configuration | 9.36 | 7.82 | trim.sp: 64 codes in one transient on a running clock, both out edges |
