# Gigdq

Gigdq is the write-data slice of a DDR4-style memory-controller PHY, built at transistor level
on the open SG13G2 kit (1.2 V thin-oxide CMOS): one single-ended DQ bit and its DQS strobe at
2.0 Gb/s a pin. Eight-bit words from the controller's logic pass an 8:4 flop stage and a
quarter-rate 4:1 mux clocked by four phases at 500 MHz (with 6-bit trims a phase for the
quadrature-error-correction loop to come), a predriver with a duty-cycle trim, and a 40 ohm
source-series-terminated driver of 24 slices of 960 ohm with a two-segment FFE and ZQ codes; a
modelled board channel with two PRBS7 aggressors carries it to a DRAM-side receiver with 60 ohm
ODT, a DQS receiver against Vref and two StrongARM slicers, one on each strobe edge.

```
 d[7:0] --> ser8to4 --q[3:0],p[3:0]--> mux4 --out--> predrv --> sst_drv (24 x 960 ohm) --> DQ pad
 ld <-- clkdiv <-- c0          c0..c3 --> phase_dly (launch) --> trims --^   outp --> predrv --^
 phi0..7 (bench) --> clkbuf --> c0..c3, s0..s3                                   |
 s0..s3 --> dqs_mux --> predrv --> sst_drv --> DQS pad                   chan3 (victim + 2 PRBS7 aggressors)
                                                  |                              |
                                   chan3 copy (aggressors quiet)          DQ RX pad --- odt60
                                                  |                              |
                                      DQS RX pad --- odt60              sa_slicer r (dqs_t), f (dqs_c)
                                      dqs_rx (vs Vref) --> dqs_t, dqs_c --^
```

## Results

RESULTS_TABLE

## Set-up: the two commands

```
make lane    # the lane at tt through signoff's simulator, then docs/plots/eye_tt.png
make test    # what CI runs: netlists, channel check, unit tests, signoff run, pending list
```

Both need the machine's tools: ngspice 45, xschem, the SG13G2 kit under `$PDK_ROOT`
(default /opt/pdk), Python 3 with numpy, scipy, scikit-rf, matplotlib and pytest (`.ci/run`
installs these), and **`signoff`**, the project's sign-off tool, which judges every row of the
specification over the three corners. The last line of `signoff run signoff/gigdq.toml` is the
verdict: only **SIGNOFF PASS** is signed off. SIGNOFF OPEN means every miss is on the pending
list `signoff/pending` (printed by `make test`), which also lists every row, cell and fault of
the specification not built yet.

Other targets: `make netlist` (xschem leaf cells to build/netlist), `make channel` (check the
channel view against its scikit-rf reference), `make channel-fit` (regenerate it),
`make lane-mix BEHAV="mux4 predrv"` (a lane with some blocks behavioural, plain ngspice, never
signed off).

## Layout of the project

| folder | what |
|---|---|
| `cells/` | leaf blocks as xschem schematics, one block a file; `cells/gen/` holds the scripts that write the generated ones (each .sch says so on its first line) |
| `behav/` | a behavioural view of each leaf, same ports (B-sources, switches, XSPICE with delays in ps) |
| `spice/` | levels above: `sst_drv`, `tx_dq`, `tx_dqs`, `rx_dram`, `lane` |
| `channel/` | the channel's scikit-rf reference and fit (`fit_channel.py`), the generated SPICE view `chan3.spice`, its check |
| `benches/` | ngspice decks, the lane's stimulus generator, PRBS7 checker and post-processing |
| `signoff/` | `gigdq.toml` (cells, benches, the project's own rows), `gigdq.limits.toml` (copy of the locked limits), `pending` |
| `tests/` | unit tests of the bench's PRBS7 checker; `run.sh`, what `make test` runs |
| `docs/` | `failures.md` (design failures: what, cause, fix), `review.md` (review findings and their tests), `plots/` |

Buses are written out MSB first as scalar ports (`d7 .. d0`, `t0_5 .. t0_0`). A slice's weight
w is its instance multiplier (m = w); every device inside sst_slice keeps m = 1, because ngspice
puts an X line's m in place of the kit devices' own (docs/failures.md).

BODY_SECTIONS
