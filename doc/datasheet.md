# Gigdq datasheet (first cut, 2026-12-20)

Write-data slice of a DDR4-style controller PHY: one DQ bit and its DQS strobe at 2.0 Gb/s,
SG13G2 thin-oxide CMOS, VDD = VDDQ = 1.2 V +- 5 %, -40 to 125 C. Figures name their runs; the
README's results tables hold the full set, and `signoff/pending` what is not met or not built.

## Interface

| pin (lane level) | function |
|---|---|
| phi0..phi7 | eight clock phases at 500 MHz, 250 ps apart (even: data, odd: strobe) |
| d7..d0 | write data, captured on the ld rise, bit 0 sent first |
| ld | 250 MHz load clock (c0/2), also the logic's clock; clk125 = c0/4 |
| rst_n | reset, active low, released while c0 is low |
| dly4..dly0 | launch delay code (phase_dly), reset value 18 |
| t0_5..t3_0 | QEC phase trims, 6 bits a phase, code 0 = least delay |
| dcd3..dcd0 | predriver rise/fall trim, code 8 = no skew |
| ffe2..ffe0 | post-cursor FFE code P: de-emphasis 20 log10(24/(24 - 2P)) dB |
| pu4..pu0, pd4..pd0 | ZQ codes, pull-up and pull-down, all 24 slices alike |
| en | enable (drivers high-Z, phases parked, dqs_rx off when low) |
| vref, iref | receiver reference (0.70 x VDDQ) and 100 uA bias |

## Codes over corners

| | tt | ss_hot | ff_cold | run |
|---|---|---|---|---|
| ZQ code pu / pd for 960 ohm a slice | 16 / 16 | 24 / 23 | 9 / 10 | `signoff sim signoff/gigdq.toml zq_sweep --corner C` |
| impedance at ffe 7 with that corner's codes (pu / pd slope) | 40.1 / 40.0 | 40.6 / 40.5 | 39.9 / 39.8 ohm | `signoff sim ... ffe --corner C --at zq_pu=N --at zq_pd=N` |
| launch delay a code (phase_dly) | 7.5 | 8.4 | 5.9 ps | blocks (dly): range / 31 |
| QEC trim a code | 0.81 | 1.13 | 0.63 ps | blocks (trim): range / 63 |
| FFE code of the lane bench | 4 | 4 | 4 | README, FFE sweep |

The ss_hot and ff_cold ZQ codes are from runs of 2026-12-20 in the driver's design pass
(`signoff sim signoff/gigdq.toml zq_sweep --corner ss_hot`, `... ff_cold`); the lane bench uses
the tt codes at every corner until the ZQ loop exists.

## Not yet given

Latency, energy per bit, the trained QEC codes and the UI spread over corners come with the
latency and energy benches, the replicas, the pulse-shrinking line and the training logic
(`signoff/pending`).
