# Gigdq datasheet

Write-data slice of a DDR4-style controller PHY: one DQ bit and its DQS strobe at 2.0 Gb/s,
SG13G2 thin-oxide CMOS, VDD = VDDQ = 1.2 V +- 5 %, -40 to 125 C. "CI" is `bash .ci/run` on a
clean clone of commit 8d1212b on this machine, 2026-12-23 from 19:03 UTC (`signoff run
signoff/gigdq.toml`, build/signoff/gigdq; every figure as in the run of afbfb87); `doc/corners.md` holds every figure of that run at
each corner, written from its folder by `doc/corners.py`.

Where each figure comes from: "model" marks the Python model built from the run's own transistor
measurements; the lane, spread, pulse, latency, energy and mismatch decks take mux4 as extracted
from its drawn layout (in the lane, spread, pulse and latency decks the main mux4 whole and the
two idle replicas as their extracted load on the phases) and every other block from its xschem
schematic; the logic's figures come from its RTL in Icarus (training) and from its routed layout
(flow). `signoff/pending` holds what is not met or not built.

## Pins (lane level)

| pin | function |
|---|---|
| phi0..phi7 | eight clock phases at 500 MHz, 250 ps apart (even: data, odd: strobe) |
| d7..d0 | write data from the logic's 16:8 stage, captured on the ld rise, bit 0 sent first |
| ld | 250 MHz load clock (c0/2), the logic's ld domain; clk125 = c0/4 |
| rst_n | reset, active low, released while c0 is low |
| dly4..dly0 | launch delay code (phase_dly), reset value 7 |
| t0_5..t3_0 | QEC phase trims, 6 bits a phase, code 0 = least delay |
| dcd4..dcd0 | predriver rise/fall trim, reset value 16 |
| ffe2..ffe0 | post-cursor FFE code P: de-emphasis 20 log10(24/(24 - 2P)) dB |
| pu4..pu0, pd4..pd0 | ZQ codes, pull-up and pull-down, all 24 slices and the replicas alike |
| en | enable (drivers high-Z, phases parked, dqs_rx off when low) |
| vref, iref | receiver reference (0.70 x VDDQ) and 100 uA bias |
| rzq | the bench's 240 ohm calibration resistor to VSS (zq level) |

## Logic: ports, registers and modes

`rtl/` (top gigdq_logic) runs on clk125 (registers, training, checker) and ld (the 16:8 stage),
both from clkdiv; rtl/README.md holds the training rules.

| group | ports |
|---|---|
| clocks | clk125, ld, rst_n |
| register port (clk125) | reg_we, reg_addr[4:0], reg_wdata[15:0], reg_rdata[15:0] (read is combinational) |
| data | tx_word[15:0] in, d[7:0] out on ld (bit 0 first on the wire; the sequencer's words while DCD or CAL runs); rx_word[15:0], rx_valid into the checker |
| codes to the lane | vref[5:0], ffe[2:0], dly[4:0], zq_pu[4:0], zq_pd[4:0], t0..t3[5:0], dcd[4:0], tap[4:0] |
| enables | tx_en (DQ and DQS drivers, mux4; also while DCD or CAL runs), clk_en (phase buffers), zq_en, qec_en, pm_en (pad_mon, while DCD or CAL runs) |
| ZQ | zq_side, zq_swap, zq_strobe out; zq_cmp in |
| QEC, DCD, CAL | rep_q[3:0], pm_swap, psdl_sel[1:0] (0 A, 1 B, 2 pad_mon), psdl_pol, psdl_clr out; therm[63:0] in |
| status | busy, zq_fail, qec_fail (QEC, DCD or CAL), prbs_locked |

| addr | name | bits | reset |
|---|---|---|---|
| 0x00 | MODE | [1:0] 0 mission, 1 training, 2 or 3 power-down; [2] mission data from the PRBS7 generator | 0, 1 |
| 0x01 | CMD (write) | [0] ZQ, [1] QEC, [2] DCD, [5] CAL (training mode, one at a time), [3] clear the checker, [4] restart the generator | |
| 0x02 | STATUS | [0] busy, [1] zq_done, [2] zq_fail, [3] failed side, [4] qec_done, [5] qec_fail, [6] dcd_done, [7] dcd_fail, [10:8] cause, [11] command refused, [12] checker locked, [13] cal_done, [14] cal_fail, [15] dcd_stale | 0 |
| 0x03 | VREF | [5:0] | 45 |
| 0x04 | FFE | [2:0] | 0 |
| 0x05 | DLY | [4:0] launch delay | 7 |
| 0x06, 0x07 | ZQ_PU, ZQ_PD | [4:0] | 16, 16 |
| 0x08..0x0B | T0..T3 | [5:0] phase trims | 0 |
| 0x0C | DCD | [4:0] | 16 |
| 0x0D | TAP | [4:0] psdl coarse tap on the replicas | 16 |
| 0x0E, 0x0F | PRBS_ERR, PRBS_CHK | errors, bits checked (saturating) | 0 |
| 0x10 | QEC_INFO | [6:0] passes, [15:7] count spread of the codes kept | 0 |
| 0x11 | DCD_INFO | D at the dcd code kept (signed) | 0 |
| 0x12..0x15 | O0..O3 | [9:0] o_k from CAL (signed, 4-reading sums) | 0 |
| 0x16 | PTAP | [4:0] psdl coarse tap on the pad | 16 |
| 0x17 | PAD_INFO | [8:0] the pad's count spread at CAL's last pad read | 0 |

Cause codes: 1 clipped count, 2 pass count spent, 3 trim at 63, 4 dcd at 0 or 31, 5 dcd step
count spent. While training runs the bus writes no code and no mode, and a command is refused.

Training order, each a CMD in training mode:

| step | after | what it trains | reads |
|---|---|---|---|
| ZQ | reset | zq_pu, zq_pd | zq_cmp at both swaps |
| (FFE write) | ZQ and the FFE pick | ffe; sets dcd_stale | |
| QEC | ZQ | t0..t3, tap, on the replicas (n_k + o_k) | replicas A and B through psdl |
| DCD | the FFE write | dcd and ptap, at the pad, at the FFE in use; clears dcd_stale | pad_mon at swap 0 and 1 through psdl, the DQ driver sending one-hot and one-cold words |
| CAL | DCD | o0..o3, then t0..t3 again on n_k + o_k; PAD_INFO | the pad as in DCD and the replicas |

| mode | drivers, mux | phase buffers | ZQ, QEC | clocks in the logic | what it keeps |
|---|---|---|---|---|---|
| mission | on | on | off | running | every code as trained or written; the checker counts |
| training | on while DCD or CAL runs | on | on while a step runs (pad_mon: DCD and CAL) | running | the codes not being trained; the sequencer writes its own as it goes |
| power-down | off | off | off | ld and the datapath's clk125 gated; the register block runs | every code, o_k, PTAP and the status (logic bench: power_down_written_codes, power_down_trained_codes) |

## Latency, power and codes over corners (CI)

| figure | limit | tt | ss_hot | ff_cold | bench |
|---|---|---|---|---|---|
| latency, ld rise to the DQ pad crossing (ns; ZQ trained, QEC codes at reset) | <= 3.5 | 2.784 | 3.064 | 2.591 | latency |
| energy, lane at its trained codes and FFE (pJ/bit) | | 9.860 | 8.611 | 11.361 | lane |
| power at 2.0 Gb/s (mW) | | 19.72 | 17.22 | 22.72 | lane |

The codes the logic trained (in Icarus, against the model at the corner):

| code | tt | ss_hot | ff_cold | bench (folder spec/BENCH/CORNER) |
|---|---|---|---|---|
| ZQ pull-up / pull-down | 16 / 17 | 26 / 25 | 9 / 11 | zq |
| QEC trims t0 t1 t2 t3, no added skew | 0 8 6 5 | 0 9 6 4 | 0 6 4 3 | lane |
| DCD at the pad (5 bits), no added skew | 29 | 31 (dcd_fail) | 19 | lane |
| CAL's o0 o1 o2 o3, no added skew | -3 5 1 -1 | -4 4 2 -1 | -1 2 3 -2 | lane |
| FFE (the model's pattern eye) | 2 | 2 | 2 | lane |
| launch delay (register reset value) | 7 | 7 | 7 | lane |
| QEC trims t0 t1 t2 t3 with 30 ps on c1 | 32 0 38 36 | 21 0 27 25 | 42 0 47 45 | lane |
| DCD, psdl tap (replicas, pad) with 30 ps on c1 | 29, 7, 7 | 31, 5, 5 | 19, 8, 8 | lane |
| CAL's o0 o1 o2 o3, pad count spread after CAL, with 30 ps on c1 | -6 5 3 -3, 4 | -3 2 4 -2, 3 | -3 2 5 -2, 3 | lane |
| qec_fail (30 ps on c1) | 0 | **1** (dcd at 31) | 0 | lane |

## Figures over corners (CI)

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| PRBS7 errors / bits checked (lane) | 0 / >= 127 | 0 / 137 | 0 / 137 | 0 / 137 |
| eye at the RX pad, height (mV) / width (UI) | >= 150 / >= 0.55 | 361.1 / 0.910 | 368.7 / 0.858 | 359.8 / 0.878 |
| pull-up / pull-down chord after ZQ (ohm) | 36..44 | 39.82 / 39.16 | 39.51 / 39.08 | 39.55 / 38.95 |
| slope at ffe 7, pull-up / pull-down (ohm) | 36..44 | 39.79 / 39.46 | 39.75 / 39.43 | 39.46 / 39.18 |
| de-emphasis at ffe 7 / ffe 0 (dB) | >= 6 / <= 0.2 | 7.60 / 0 | 7.59 / 0 | 7.60 / 0 |
| UI spread after QEC, DCD at the pad and CAL, 30 ps on c1 (ps) | <= 12 | 8.69 | **17.07** | 9.10 |
| its phase part (printed) / DCD part (+-1.1) (ps) | | 1.49 / **-4.23** | 1.70 / **-8.07** | 2.06 / **+3.65** |
| the model's UIs against the pad's at those codes (ps) | <= 1 | 0.57 | **1.81** | 0.63 |
| model against the lane at the lane's codes, height / width error (%) | <= 20 | 3.94 / 8.79 | 0.86 / 4.43 | 4.30 / 5.24 |
| model: eye width at 1e-12, 5 ps rms RJ (UI), model estimate | >= 0.4 (stretch) | 0.701 | 0.669 | 0.751 |
| model: pattern-eye height at its FFE pick (mV) | >= 300 | 378.3 | 369.5 | 375.3 |
| slicer sampling offset from the eye centre, r / f (ps) | +-50 (architecture) | -19.8 / +0.3 | -13.4 / -35.0 | -23.5 / +40.7 |

Bold: missed, in `signoff/pending`. The leaf blocks' own rows are in `doc/corners.md`.

## Energy a bit (tt)

The energy bench: the lane deck with PRBS7, ffe 0 (0 dB), trained ZQ codes 16 / 17 and the QEC
codes at reset (dcd 16), each supply domain's source integrated over the 127 checked bits as they leave
the TX; the DQ's domains and one eighth of the strobe's (architecture, measurement definitions).
CI, energy bench; its lane at ffe 0: 0 errors in 137 bits, eye 339.9 mV / 0.848 UI. The psdl's line and zq_cmp are not in
the lane deck, and the two idle replicas are there as their load on the phases (qec_rep_in): their
disabled leakage is not counted (the whole replicas read within 0.1 % of it, doc/failures.md,
Lane bench).

| domain | pJ/bit | sources |
|---|---|---|
| ODT | 4.008 | DQ ODT + DQS ODT / 8 |
| drivers | 0.688 | DQ and DQS VDDQ of sst_drv (DQS / 8) |
| predrivers and mux | 2.912 | DQ TX core (ser8to4, phase_dly, mux4 x3, predrv) + DQS TX core / 8 |
| clocks | 1.099 | clock buffers of both the data and strobe phases, clkdiv |
| receiver | 0.728 | slicers + dqs_rx / 8 |
| total (row energy, <= 16) | 9.435 | |

## Mismatch (tt, fixed seeds, CI)

| row | samples, statistic | figure | limit |
|---|---|---|---|
| sa_slicer offset | 30, sigma | 4.06 mV | 5 |
| zq_cmp threshold at swap 0 | 20, 3 sigma | -4.38 / +4.45 mV | +-4.8 |
| zq_cmp swap mean | 20, 3 sigma | -1.57 / +1.39 mV | +-4.5 |
| replica A less B UI width at psdl's input | 12, 3 sigma | -4.29 / **22.78** ps | 1 |
| phase_dly, largest less smallest delay of four cells | 15, 3 sigma | -2.02 / **10.82** ps | 3 |

## Launch delay (cells/phase_dly.sch)

Ports: c0..c3 (the phases from clkbuf), dly4..dly0, c0o..c3o (to mux4 and the two replicas),
vdd, vss. Each phase: an rppd resistor (2 x 3 um, about 0.42 kohm) into an RC node carrying 31
MIM units of 3.7 x 3.7 um (about 21 fF) in binary groups, each unit switched to ground by one
0.8 um NMOS finger; an off unit's plates are joined by an NMOS and PMOS pair, so no charge from
before a code write stays on it; a 50 / 20 um restore, a 36 / 14 um output, and a small
cross-coupled pair between complementary phases for duty. rppd moves +-10 % with its corner and
+170 ppm/K, so the delay follows the MOS strobe path over corner and temperature.

| figure | limit | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|---|
| delay at code 0 (ps) | | 124.94 | 151.24 | 105.09 | CI, dly |
| range, code 31 less code 0 (ps) | >= 180 | 226.78 | 268.13 | 185.91 | CI, dly |
| largest step (ps) | <= 12 | 9.06 | 11.59 | 7.05 | CI, dly |
| largest spread of the four phases at one code (ps) | <= 3 | 0.1 | 0.5 | 0.01 | CI, dly |
| duty error (%) | | 0.81 | 1.07 | 1.00 | CI, dly |

At the crossings (`python3 benches/crossed.py dly` on afbfb87, 2026-12-23; doc/crossed_corners.md)
the range is 190.5 to 298.4 ps and the largest step 13.45 ps at ss, 1.14 V, -40 C (against 12;
the first codes, pending crossed_phase_dly). DLY's reset value 7 centres the slicers' sampling at tt.

PRBS7 with mismatch at the crossings (`make lane-crossed` on afbfb87, build/lane_crossed_run1,
and its two ss_cold crossings again after 3231f91, build/signoff/lc_sscold_fix; four fixed-seed
samples at each of the twelve crossings of tt / ss / ff MOS, -40 / 125 C and 1.14 / 1.26 V;
doc/crossed_corners.md):
0 errors in 137 bits in 47 of 48 runs. At ss, 1.26 V, -40 C sample 2 the lane's operating point
is not found, so PRBS7 is unproven there (pending lane_crossed_op). Slicer f samples up to 93.6
ps late at the ff crossings, beyond the architecture's +-50 ps (pending sampling_offset).

## Logic flow (CI)

rtl/ through OpenROAD-flow-scripts on ihp-sg13g2 (flow/, doc/flow.md), the flow bench in CI:

| figure | limit | value |
|---|---|---|
| setup slack, worse of slow (1.08 V, 125 C) and fast, 5 % derate (ns) | >= 0 | 0.305 |
| hold slack (ns) | >= 0 | 0.058 |
| DRC violations, the kit's main rules | 0 | 0 |
| CPU, wall (two threads, beside other runs) | | 1568 s, 2221 s |
| cells, area, core utilisation | | 8690, 135109 um2, 51 % |

PLACE_DENSITY 0.55 since 2026-12-22 (doc/flow.md).

## psdl's inputs and pad_mon in the lane's path (cells/psdl_sel3.sch, spice/tx_dq.spice)

psdl ports: pa pb pm sel1 sel0 pol clr tap4..tap0 therm63..therm0 en vdd vss. The input mux
psdl_sel3 (three NAND2 legs alike, a symmetric NAND3, enables from three equal NOR2s):

| sel1 sel0 | input |
|---|---|
| 00 | pa (replica A) |
| 01 | pb (replica B) |
| 10 | pm (pad_mon's out) |
| 11 | none: y low, the line at rest |

A 500 ps pulse through any leg keeps its width within 0.6 ps (1-in-0) and 1.0 ps (0-in-1) at tt
(by hand, build/psdlpm/mux/mux4.sp). psdl's rows at tt with it (lane bench, run
build/signoff/psdlpm_lane_tt): stage 1.979 to 2.312 ps, span 137.23 ps, tap step 44.68 to
47.21 ps, span margin 30.03 ps, monotonic, 6 missing codes, mid-scale tap found; main's run build/signoff/lane_tt before
it read 1.937 to 2.303, 136.92, 44.70 to 47.19, 29.73, monotonic, 7, found. A pm read against a pa
read of the same pulse on the full psdl deck is not run.

tx_dq ports gain vref pm_swap pm_en pm after pad: pad_mon sits on the DQ pad, Vref 0.70 x the
corner's VDDQ from a bench source, out into psdl's pm input (spice/qec.spice, psdl_pm: 20 fF of
route, psdl_sel3 and psdl's 2 / 1 um inverter). The lane, the spread deck and the lane's
fixtures keep it idle (pm_swap, pm_en 0); benches/redges.sp enables it and reads its out at
swap 0 and swap 1 for dcd 0 8 16 24 31 on 1010 and 0101 (record: edges.pm_s0, edges.pm_s1,
[4][32], the other codes on the cubic). Run build/signoff/psdlpm_lane_tt (redges), tt:

| dcd | pad rise less fall (ps), K = 0..3 | pad to out, swap 0 rise / fall (ps) | swap 1 rise / fall (ps) | a 1's width at out less the pad's, mean of both swaps (ps) |
|---|---|---|---|---|
| 0 | -21.97 -17.76 -17.78 -18.41 | 305.0 / 323.9 | 285.3 / 305.8 | 19.6 to 19.9 |
| 16 | -9.64 -5.44 -5.56 -6.08 | 305.4 / 324.0 | 285.6 / 305.9 | 19.3 to 19.6 |
| 31 | 1.15 5.46 5.36 4.77 | 305.7 / 323.8 | 285.8 / 305.8 | 18.9 to 19.1 |

The last column is pad_mon's residual as the lane's path sees it (pad_mon's own row reads 22.72
ps at tt; wt_padmon3 redraws it). Cost: redges read 540 CPU s at tt in that run against 287 s in
main's lane_tt run before it, on a machine loaded by three other lane runs; the two swap-1 transients
(17.5 ns each) add about a third of the deck's simulated time, near 100 to 130 CPU s a corner on
an idle machine by that share (not measured idle). Isolated-bit reads through pad_mon are not
built. The pad's edges with pad_mon enabled against idle are not read.

## The drawn mux4

| figure | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| layout | 60.69 x 110 um, 6676 um2, 290 extracted devices | | | layout/mux4.tcl; CI, `signoff run signoff/mux4.toml`, build/signoff/mux4 (DRC, LVS, pex, trim rows, layout fault: SIGNOFF PASS) |
| trim range (ps; > 30.1, >= 36), the smaller out edge on a running clock | 47.78 | 67.22 | 36.87 | same run (benches/trim.sp) |
| trim largest step (ps; <= 1.3), monotonic | 0.93, yes | 1.25, yes | 0.75, yes | same run |
| trim rise/fall edge match (ps; <= 0.5) | 0.25 | 0.48 | 0.20 | same run |
| true/complement skew (ps; <= 2) | 1.60 | 1.53 | 1.24 | CI, split bench |
| rise/fall difference, worse pattern (ps; <= 5) | 2.35 | 3.69 | 3.03 | same runs |
| out and outp 20-80 %, worst of the three mux4s (ps; <= 100) | 28.86 | 41.43 | 21.01 | same runs |
| c to out at code 0, second period (ps) | 304.0 | 435.5 | 218.1 | same runs |


## predrv (cells/predrv.sch)

Ports: din, dcd4..dcd0 (dcd4 the MSB), en, dout, vdd, vss; predrv_rep (the replicas' copy) has the
same stages 1 to 3 and trim, device for device. Stage 2's header and footer carry the DCD trim:
bases of 14 um (PMOS) and 4.2 um (NMOS) with binary bits of 1 to 16 unit fingers (PMOS 0.3 / 0.3
um on at dcd[k] = 0, NMOS 0.3 / 1.3 um on at dcd[k] = 1); a higher code moves dout's rise later
and its fall earlier. Code 16 is the reset code. Bench `predrv` (benches/predrv.sp): din from a
data driver with mux4 out's slow edge, dout into sst_drv at ZQ 16/16, the code counted 0..31 on
a running 1010 din, each code read on the second edges after it changes. Runs: `signoff sim
signoff/gigdq.toml predrv --corner C --out build/signoff/predrv5_C` (worktree wt_predrv5,
2026-12-22).

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| DCD span, skew at code 31 less code 0 (ps) | >= 16 | 21.07 | 27.32 | 17.36 |
| largest / smallest skew step a code (ps) | <= 1, > 0 | 0.755 / 0.643 | 0.938 / 0.853 | 0.699 / 0.503 |
| a 1's width against a 0's, largest a code (ps) | <= 2 | 1.51 | 1.88 | 1.40 |
| skew at code 16, rise less fall delay (ps) | | 11.12 | 6.60 | 5.65 |
| delay at code 16, mean of rise and fall (ps) | | 260.6 | 361.7 | 190.2 |
| dout 20-80 %, worse edge, into sst_drv (ps) | <= 60 at ss_hot | 27.41 | 37.14 | 20.67 |
| din capacitance (fF) | <= 15 | 13.60 | 11.86 | 14.39 |
| dout at en = 0, din toggling (mV) | 0 | 0.007 | 0.006 | 0.009 |

Skew and step over the 32 codes, same runs: doc/plots/predrv_dcd.png.

Against the 4-bit trim (CI of d0b4a68): span 22.48 / 30.59 / 17.50 ps with steps up to 1.78 /
2.48 / 1.37 ps; delay 13 / 18 / 10 ps longer now (the smaller base header and footer). On the
same netlists at tt: drv_tran's slice_dcd 0.946 ps (build/signoff/predrv5_drv_tran_tt), split's
tc_skew 1.595 ps and mux4_dcd 2.345 ps (build/signoff/predrv5_split_tt), padmon's figures as in
its section (build/signoff/predrv5_padmon_tt), mux4's trim range 47.74 ps and edge match 0.28 ps
on the extracted mux4 (`signoff sim signoff/mux4.toml trim`, build/signoff/predrv5_trim_tt), and
latency 2.846 ns against the CI's 2.831 (build/signoff/predrv5_lat_tt; the logic still sends its
4-bit reset code 8, the deck runs dcd 16).

## pad_mon (cells/pad_mon.sch)

Ports: pad, vref (0.70 x VDDQ), swap, en, out (full swing, to psdl's pm), vdd, vss. out follows
the pad at swap 0 and is its inverse at swap 1; en = 0 turns the dividers off and ties pd to the
pad and vd to vref, opens the swap switches, pulls a and b to vss, turns bias and tails off and
parks out low. Pad and vref each pass a compensated divider to vdd (rhigh 100 kohm, cmim 17 and
9 fF: pd = (pad + vdd) / 2 at every frequency), then the swap switches (PMOS 1 um), an NMOS pair
(4 / 0.13 um) on rppd loads (1.1 kohm), a second pair (8 / 0.13 um) on rppd loads (1.2 kohm), a
5-transistor converter to one node y and one inverter; three tails of about 320 uA. Bench
`padmon` (benches/padmon.sp): the pad from mdrv, predrv and sst_drv at ffe 0 into 250 fF and 60
ohm to VDDQ, out into psdl_sel's first level and 20 fF, both swaps in one transient.
Runs: `signoff sim signoff/gigdq.toml padmon --corner C --out build/signoff/padmon4_C` and
`signoff sim signoff/gigdq.toml padmon_mm --corner tt --samples 20 --out build/signoff/padmon4_mm_tt`
(worktree wt_padmon3, 2026-12-22, attempt 4).

| figure | limit | tt | ss_hot | ff_cold |
|---|---|---|---|---|
| residual after the swap, DCD part (ps) | <= 0.5 | **5.65** | **10.13** | **11.05** |
| rise less fall delay, swap 0 / swap 1 (ps) | <= 10 | **16.18** / 8.38 | **-29.79** / 1.85 | **28.10** / 6.12 |
| delay, pad mid-level to out 50 %, slowest edge (ps) | | 207.4 | 290.9 | 177.2 |
| settling, pad mid-level to out within 10 % of rail (ps) | < 500 (one UI) | 271.2 | 376.3 | 221.3 |
| isolated bit against 1010, delay (ps) | | 9.98 | 10.40 | 15.09 |
| pad at Vref to the inputs crossing, a = b (ps) | <= 2 | **30.01** | **33.92** | **27.01** |
| capacitance on the pad, en = 1 (fF) | <= 20 | 13.37 | 14.37 | 12.68 |
| current at en = 0, 3 to 4 ns after en falls (uA) | <= 0.1 | **0.515** | **1.199** | **0.377** |
| out at en = 0 (V) | 0 | 0.000 | 0.000 | 0.000 |
| current at en = 1 (uA) | | 1320 | 1030 | 1676 |
| pad levels low / high, Vref (V) | | 0.479 / 1.199, 0.840 | 0.490 / 1.138, 0.798 | 0.470 / 1.260, 0.882 |

The CI of d933c41 (the bench's predrv at its 5-bit reset code 16) reads: residual 5.62 / 10.62 /
10.98 ps, worse-swap rise less fall 16.09 / 30.14 / 27.91 ps, inputs crossing 30.00 / 33.91 /
27.03 ps, pad capacitance 13.38 / 14.37 / 12.68 fF, current at en = 0 0.515 / 1.198 / 0.377 uA;
its padmon_mm run reads no offset (samples 7 and 9 unswitched), so the row is not measured there.

Offset at tt (padmon_mm, 20 samples): 18 of 20 samples read; sigma 17.9 mV at swap 0, mean -14.0
mV (3 sigma about the mean **53.8** mV against 15); samples 7 and 9 did not switch within the
ramp's 50 mV; the swap mean's sigma 3.1 mV (the dividers sit ahead of the swap). Bold: missed,
in `signoff/pending`; attempts in doc/failures.md (pad_mon).
