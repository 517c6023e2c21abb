# Gigdq logic (rtl/)

Synthesisable SystemVerilog in the subset that Icarus 13 (`iverilog -g2012`) and Yosys
(`read_slang`) both read. Top `gigdq_logic`; clk125 and ld from clkdiv (c0/4 and c0/2, from
reset); rst_n asynchronous, through a synchroniser for each clock.

| file | block |
|---|---|
| gigdq_logic.sv | top: modes, clock gates, wiring |
| gigdq_regs.sv | register block (free-running clk125) |
| gigdq_zq.sv | ZQ training sequencer |
| gigdq_qec.sv | QEC, DCD (at the pad) and CAL (replica calibration) sequencer with the psdl read engine |
| gigdq_prbs_gen.sv, gigdq_prbs_chk.sv | PRBS7 generator and self-synchronising checker, 16 bits a cycle |
| gigdq_ser16.sv | 16:8 stage on ld (250 MHz) to ser8to4 |
| gigdq_icg.sv | latch-based clock gate |
| gigdq_rst_sync.sv | reset synchroniser: cleared by rst_n at once, released after two rises of its clock |

## Reset and latency

| item | cycles |
|---|---|
| rst_n release to the registers | two rises of clk125 (u_rs_clk: register block, sequencers, PRBS, ser16's word) and two of ld (u_rs_ld: ser16's ld flops) |
| rx_word, rx_valid to the checker's state and counts | 2 clk125 cycles (the word registered at the port, then 16 compares side by side and their sum) |
| a psdl read | clr 2 (6 on the pad), settle 6, therm through two flops, its count registered, take: 12 clk125 cycles (16 on the pad) |
| a job's result to the sequencer | 6 registered stages after the last read (stage 1 n_k = acc_k + o_k; 2 extremes, partial sums, abs(D); 3 spread, E_k; 4 quiet; 5 stepped codes; 6 their smallest), then the sequencer's state: 7 cycles a job |

## Ports

| group | ports |
|---|---|
| clocks | clk125, ld, rst_n |
| register port (clk125) | reg_we, reg_addr[4:0], reg_wdata[15:0], reg_rdata[15:0] (read is combinational) |
| data | tx_word[15:0] in, d[7:0] out (ld, bits 7:0 of the word first, bit 0 first on the wire; word bit i leaves in UI i mod 4); rx_word[15:0], rx_valid into the checker |
| codes | vref[5:0], ffe[2:0], dly[4:0], zq_pu[4:0], zq_pd[4:0], t0..t3[5:0], dcd[4:0], tap[4:0] (psdl's coarse tap: while QEC, DCD or CAL runs the one the read needs, else TAP) |
| enables | tx_en (DQ and DQS drivers, mux4: mission, and while DCD or CAL runs), clk_en (phase buffers), zq_en, qec_en (replicas and psdl), pm_en (pad_mon: while DCD or CAL runs) |
| ZQ | zq_side (0 PU against RZQ, 1 PD against the PU replica), zq_swap, zq_strobe out; zq_cmp in |
| QEC, DCD, CAL | rep_q[3:0] (replica data), pm_swap (pad_mon's input swap), psdl_sel[1:0] (0 A, 1 B, 2 pad_mon), psdl_pol, psdl_clr out; therm[63:0] in |
| status | busy, zq_fail, qec_fail (QEC, DCD or CAL: F9's flag), prbs_locked |

## Registers (16-bit words)

| addr | name | bits | reset |
|---|---|---|---|
| 0x00 | MODE | [1:0] mode (0 mission, 1 training, 2 or 3 power-down), [2] mission data from the PRBS7 generator | 0, 1 |
| 0x01 | CMD (write) | [0] ZQ, [1] QEC, [2] DCD, [5] CAL (one at a time, training mode only), [3] clear the checker, [4] restart the generator | |
| 0x02 | STATUS | [0] busy, [1] zq_done, [2] zq_fail, [3] failed side (0 PU, 1 PD), [4] qec_done, [5] qec_fail, [6] dcd_done, [7] dcd_fail, [10:8] cause of the last QEC, DCD or CAL fail, [11] last command refused, [12] checker locked, [13] cal_done, [14] cal_fail, [15] dcd_stale (FFE written since DCD last ran) | 0 |
| 0x03 | VREF | [5:0] | 45 |
| 0x04 | FFE | [2:0] | 0 |
| 0x05 | DLY | [4:0] launch delay | 7 |
| 0x06, 0x07 | ZQ_PU, ZQ_PD | [4:0] | 16, 16 |
| 0x08..0x0B | T0..T3 | [5:0] phase trims | 0 |
| 0x0C | DCD | [4:0] | 16 |
| 0x0D | TAP | [4:0] psdl coarse tap on the replicas | 16 |
| 0x0E, 0x0F | PRBS_ERR, PRBS_CHK | errors, bits checked (saturating) | 0 |
| 0x10 | QEC_INFO | [6:0] passes, [15:7] count spread of the codes kept (sum of 4 reads: 2 a replica) | 0 |
| 0x11 | DCD_INFO | D at the dcd code kept (signed) | 0 |
| 0x12..0x15 | O0..O3 | [9:0] o_k, signed (reads sign-extended): UI k's pad-less-replica count offset from CAL, in 4-reading sums | 0 |
| 0x16 | PTAP | [4:0] psdl coarse tap on the pad | 16 |
| 0x17 | PAD_INFO | [8:0] the pad's count spread (4 readings summed) at CAL's last pad read | 0 |

Cause codes: 1 clipped count (after 3 re-ranges), 2 pass count spent, 3 trim at 63, 4 dcd at 0
or 31, 5 dcd step count spent. While training runs, the bus writes no code and no mode, and a
command is refused; the sequencer loads its codes (t0..t3, dcd, tap, ptap, o0..o3) into the
registers as it goes. Every register is on the free-running clk125 and no mode change resets
one, so power-down keeps every code, o_k, PTAP and the status.

## Modes

| mode | tx_en | clk_en | zq_en, qec_en, pm_en | clocks inside |
|---|---|---|---|---|
| mission | 1 | 1 | 0 | running |
| training | while DCD or CAL runs | 1 | zq_en while ZQ runs; qec_en while QEC, DCD or CAL runs; pm_en while DCD or CAL runs | running |
| power-down | 0 | 0 | 0 | ld and the datapath's clk125 gated; the register block runs and keeps every code (t0..t3, dcd, tap, ptap, o0..o3 with the rest) |

tx_en is the DQ driver's enable during DCD and CAL (the DQS driver shares it); d[7:0] then
carries the sequencer's words instead of tx_word or the generator's.

## Training

| step | rule | time-out (clk125 cycles) |
|---|---|---|
| ZQ | one step per 16 cycles: code, strobe after 10, cmp through two flops at 14. A search steps towards the toggle of above = cmp XOR swap; its boundary is the lowest code reading above (PU) or below (PD). Swap 0, then swap 1 from there; code = (b0 + b1) >> 1. PU first, then PD against the calibrated PU | 64 steps a side; then zq_fail, both codes back to their start values |
| ranging | replicas (tap): the four one-hot counts through A summing nearest 128; pad (ptap): the sixteen pad readings summing nearest 512. Successive approximation for the largest tap whose sum reaches it, then that tap or the next | 7 measurements |
| QEC | trims 0, range, passes: n_k = one-hot counts of UI k summed over replicas A and B, 2 reads each, plus o_k (0 until CAL runs; kept after, so QEC alone retracks on the replicas); stop when the counts are equal, or within one count (4 summed) with every cumulative error e_k within half a count; else t_k moves one code against E_k = 4 sum_{j<k} n_j - k S where abs(E_k) > 8 (anywhere E_k != 0 when all are inside 8), then all codes drop by the smallest. A clipped count (0 or 64) re-ranges, never compares | 127 passes, 3 re-ranges; a trim at 63 fails at once. Fail keeps the codes of the smallest spread |
| DCD (at the pad) | at the FFE in use (run it after the FFE pick; an FFE write sets dcd_stale until DCD runs). The DQ driver on (tx_en), the words of a pad read through the 16:8 stage and the main path: a 1 in UI k of every nibble (one-hot, 16'h1111 << k) or its complement (one-cold); psdl on pad_mon (sel 2) at pm_swap 0 and 1, pol = one-cold XOR swap. Range on the pad, then D = sum over UIs and both swaps of one-hot minus one-cold counts. The first step goes up (down from 31); if abs(D) did not shrink and its sign held, the walk turns back. Stops where D changes sign (or is 0), keeping the code with the smaller abs(D) (F13). A clipped pad reading re-ranges the pad and the code is measured again; it is never summed (F19) | 40 measurements, 3 re-ranges; the kept code at 0 or 31, the walk at 0 or 31 with no sign change, or a clip after the re-ranges fails, keeping the code of the smallest abs(D) |
| CAL (replica calibration at the pad, F17) | after DCD. pad_k = UI k's one-hot and one-cold readings at both swaps (a pad read as in DCD, at dcd and ptap); n_k = the replicas' raw counts (a QEC pass with no o_k); o_k = round(((4 pad_k - sum pad) - (4 n_k - sum n)) / 4); QEC's passes from the present trims on n_k + o_k; then a pad read: its spread (max - min of pad_k) goes to PAD_INFO. While that spread is above 4 (one count a reading), its pad_k start another round: the trims move the pad and the replicas by different amounts (F14), so one round leaves a part of its own move | 4 rounds of 127 passes; 3 re-ranges (pad or replicas, as the read that clipped); a spent pass count, a trim at 63 or a clip after the re-ranges sets cal_fail, keeping the codes of the smallest spread |

A read: rep_q (replicas) or the pad word, sel, swap and pol set, clr for 2 cycles (6 on the pad,
so that the new word has passed the 16:8 stage, ser8to4 and the driver before psdl is released),
6 cycles of settle, therm through two flops, count = number of ones, registered before it is
added. The first read after qec_en rises (the start of a QEC, DCD or CAL command) is a warm-up,
taken and discarded: psdl's first pulse after an enable reads 8 to 20 counts low (F23). The
direction of a dcd code's effect is measured, not assumed. Training order: ZQ, then (after the
FFE pick and its write) QEC, DCD, CAL.

## Tests

| command | what |
|---|---|
| `python3 benches/logic.py` | the cocotb suite against the model (tests/logic/bench_logic.py); the command bench `logic`. `GIGDQ_LOGIC_RECORDS=DIR` takes its measured records from DIR in place of tests/logic/records |
| `python3 -m pytest -q tests/logic` | reset test in plain Icarus (no X or Z at any output after reset), Yosys read and synthesis |
| `from tests.logic.train import run_training` | the orchestrator's training entry |
