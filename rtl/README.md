# Gigdq logic (rtl/)

Synthesisable SystemVerilog in the subset that Icarus 13 (`iverilog -g2012`) and Yosys
(`read_slang`) both read. Top `gigdq_logic`; clk125 and ld from clkdiv (c0/4 and c0/2, from
reset); rst_n asynchronous, through a synchroniser for each clock.

| file | block |
|---|---|
| gigdq_logic.sv | top: modes, clock gates, wiring |
| gigdq_regs.sv | register block (free-running clk125) |
| gigdq_zq.sv | ZQ training sequencer |
| gigdq_qec.sv | QEC and DCD training sequencer with the psdl read engine |
| gigdq_prbs_gen.sv, gigdq_prbs_chk.sv | PRBS7 generator and self-synchronising checker, 16 bits a cycle |
| gigdq_ser16.sv | 16:8 stage on ld (250 MHz) to ser8to4 |
| gigdq_icg.sv | latch-based clock gate |
| gigdq_rst_sync.sv | reset synchroniser: cleared by rst_n at once, released after two rises of its clock |

## Reset and latency

| item | cycles |
|---|---|
| rst_n release to the registers | two rises of clk125 (u_rs_clk: register block, sequencers, PRBS, ser16's word) and two of ld (u_rs_ld: ser16's ld flops) |
| rx_word, rx_valid to the checker's state and counts | 2 clk125 cycles (the word registered at the port, then 16 compares side by side and their sum) |
| a psdl read | clr 2, settle 6, therm through two flops, its count registered, take: 12 clk125 cycles |
| a job's result to the sequencer | 5 registered stages after the last read (stage 1 n_k extremes, partial sums, abs(D); 2 spread, E_k; 3 quiet; 4 stepped codes; 5 their smallest), then the sequencer's state: 6 cycles a job |

## Ports

| group | ports |
|---|---|
| clocks | clk125, ld, rst_n |
| register port (clk125) | reg_we, reg_addr[4:0], reg_wdata[15:0], reg_rdata[15:0] (read is combinational) |
| data | tx_word[15:0] in, d[7:0] out (ld, bits 7:0 of the word first, bit 0 first on the wire); rx_word[15:0], rx_valid into the checker |
| codes | vref[5:0], ffe[2:0], dly[4:0], zq_pu[4:0], zq_pd[4:0], t0..t3[5:0], dcd[3:0], tap[4:0] |
| enables | tx_en (DQ and DQS drivers, mux4), clk_en (phase buffers), zq_en, qec_en |
| ZQ | zq_side (0 PU against RZQ, 1 PD against the PU replica), zq_swap, zq_strobe out; zq_cmp in |
| QEC | rep_q[3:0] (replica data), psdl_sel (0 A, 1 B), psdl_pol, psdl_clr out; therm[63:0] in |
| status | busy, zq_fail, qec_fail (QEC or DCD), prbs_locked |

## Registers (16-bit words)

| addr | name | bits | reset |
|---|---|---|---|
| 0x00 | MODE | [1:0] mode (0 mission, 1 training, 2 or 3 power-down), [2] mission data from the PRBS7 generator | 0, 1 |
| 0x01 | CMD (write) | [0] ZQ, [1] QEC, [2] DCD (one at a time, training mode only), [3] clear the checker, [4] restart the generator | |
| 0x02 | STATUS | [0] busy, [1] zq_done, [2] zq_fail, [3] failed side (0 PU, 1 PD), [4] qec_done, [5] qec_fail, [6] dcd_done, [7] dcd_fail, [10:8] cause of the last QEC or DCD fail, [11] last command refused, [12] checker locked | 0 |
| 0x03 | VREF | [5:0] | 45 |
| 0x04 | FFE | [2:0] | 0 |
| 0x05 | DLY | [4:0] launch delay | 18 |
| 0x06, 0x07 | ZQ_PU, ZQ_PD | [4:0] | 16, 16 |
| 0x08..0x0B | T0..T3 | [5:0] phase trims | 0 |
| 0x0C | DCD | [3:0] | 8 |
| 0x0D | TAP | [4:0] psdl coarse tap | 16 |
| 0x0E, 0x0F | PRBS_ERR, PRBS_CHK | errors, bits checked (saturating) | 0 |
| 0x10 | QEC_INFO | [6:0] passes, [15:7] count spread of the codes kept (sum of 4 reads: 2 a replica) | 0 |
| 0x11 | DCD_INFO | D at the dcd code kept (signed) | 0 |

Cause codes: 1 clipped count, 2 pass count spent, 3 trim at 63, 4 dcd at 0 or 15, 5 dcd step
count spent. While training runs, the bus writes no code and no mode, and a command is refused;
the sequencer loads its codes into the registers as it goes.

## Modes

| mode | tx_en | clk_en | zq_en, qec_en | clocks inside |
|---|---|---|---|---|
| mission | 1 | 1 | 0 | running |
| training | 0 | 1 | while ZQ or QEC/DCD runs | running |
| power-down | 0 | 0 | 0 | ld and the datapath's clk125 gated; the register block runs and keeps every code |

## Training

| step | rule | time-out (clk125 cycles) |
|---|---|---|
| ZQ | one step per 16 cycles: code, strobe after 10, cmp through two flops at 14. A search steps towards the toggle of above = cmp XOR swap; its boundary is the lowest code reading above (PU) or below (PD). Swap 0, then swap 1 from there; code = (b0 + b1) >> 1. PU first, then PD against the calibrated PU | 64 steps a side; then zq_fail, both codes back to their start values |
| ranging | tap with the four one-hot counts (replica A) summing nearest 128: successive approximation for the largest tap with sum >= 128, then that tap or the next | 7 x 4 reads |
| QEC | trims 0, range, passes: n_k = one-hot counts of UI k summed over replicas A and B, 2 reads each; stop when the counts are equal, or within one count (4 summed) with every cumulative error e_k within half a count; else t_k moves one code against E_k = 4 sum_{j<k} n_j - k S where abs(E_k) > 8 (anywhere E_k != 0 when all are inside 8), then all codes drop by the smallest. A clipped count (0 or 64) re-ranges, never compares | 127 passes, 3 re-ranges; a trim at 63 fails at once. Fail keeps the codes of the smallest spread |
| DCD | range, D = sum over UIs, replicas and 2 reads of one-hot minus one-cold counts. The first step goes up (down from 15); if abs(D) did not shrink and its sign held, the walk turns back. Stops where D changes sign (or is 0), keeping the code with the smaller abs(D) | 18 measurements; the kept code at 0 or 15, or the walk at 0 or 15 with no sign change, fails |

A read: rep_q and pol set, clr for 2 cycles, 6 cycles of settle, therm through two flops, count
= number of ones, registered before it is added. The first read after qec_en rises (the start
of a QEC or DCD training) is a warm-up, taken and discarded: psdl's first pulse after an enable
reads 8 to 20 counts low (F23). The direction of a dcd code's effect is measured, not assumed.

## Tests

| command | what |
|---|---|
| `python3 benches/logic.py` | the cocotb suite against the model (tests/logic/bench_logic.py); the command bench `logic` |
| `python3 -m pytest -q tests/logic` | reset test in plain Icarus (no X or Z at any output after reset), Yosys read and synthesis |
| `from tests.logic.train import run_training` | the orchestrator's training entry |
