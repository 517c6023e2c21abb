* lane: the whole write-data slice on one die pair, as the lane bench runs it.
*   bench phases phi0..phi7 -> clkbuf (lane VDD) -> c0..c3 (data), s0..s3 (strobe)
*   c0 -> clkdiv -> ld (8:4 load clock), clk125
*   tx_dq  -> DQ pad  -> chan3 (victim, between two PRBS7 aggressors) -> DQ RX pad
*   tx_dqs -> DQS pad -> chan3 copy (aggressors quiet)                 -> DQS RX pad
*   rx_dram: 60 ohm ODT on each RX pad, dqs_rx, StrongARM slicers r (dqs_t) and f (dqs_c)
* Every supply domain has its own port, so the bench can give each its own source and read its
* energy: clocks (clock buffers and clkdiv), DQ TX core and I/O, DQS TX core and I/O, each ODT,
* dqs_rx core and I/O, slicers, and the aggressors' far-end terminations.
.subckt lane phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 rst_n d7 d6 d5 d4 d3 d2 d1 d0
+ dly4 dly3 dly2 dly1 dly0
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en
+ vref vref_tx iref agg1 agg2
+ ld qr qbr qf qbf dqs_t dqs_c dq_tx dq_rx dqs_tx dqs_rx
+ vdd_clk vdd_tx vddq_tx vdd_dqs vddq_dqs vddq_odt_dq vddq_odt_dqs vddq_rx vdd_rx vdd_slc
+ vddq_agg
* clock buffers: ideal bench phases in, lane-powered edges out
xcb0 phi0 c0 vdd_clk 0 clkbuf
xcb1 phi2 c1 vdd_clk 0 clkbuf
xcb2 phi4 c2 vdd_clk 0 clkbuf
xcb3 phi6 c3 vdd_clk 0 clkbuf
xcs0 phi1 s0 vdd_clk 0 clkbuf
xcs1 phi3 s1 vdd_clk 0 clkbuf
xcs2 phi5 s2 vdd_clk 0 clkbuf
xcs3 phi7 s3 vdd_clk 0 clkbuf
xdiv c0 rst_n ld clk125 vdd_clk 0 clkdiv
* transmitters
xtxq d7 d6 d5 d4 d3 d2 d1 d0 ld c0 c1 c2 c3 rst_n dly4 dly3 dly2 dly1 dly0
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en dq_tx
+ vref_tx 0 0 pm cd0 cd1 cd2 cd3 vdd_tx vddq_tx 0 tx_dq
* pad_mon idle (pm_swap, pm_en 0, mission), its out into psdl's pm input (sel 00)
xpmi pm 0 vdd_tx 0 psdl_pm
* the QEC replicas on the delayed phases, idle in mission mode (en 0): their load on the phases,
* as the phases see it (qec_rep_in); the rest of each replica and psdl_sel3 sit behind static nodes
xqra cd0 cd1 cd2 cd3 0 vdd_tx 0 qec_rep_in
xqrb cd0 cd1 cd2 cd3 0 vdd_tx 0 qec_rep_in
xtxs s0 s1 s2 s3 dcd4 dcd3 dcd2 dcd1 dcd0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en dqs_tx
+ vdd_dqs vddq_dqs 0 tx_dqs
* channels: DQ on the victim between two PRBS7 aggressors (40 ohm sources, 60 ohm far ends);
* DQS on its own copy of the line, whose aggressors idle at 1 (40 ohm to VDDQ, 60 ohm ODT).
ra1 agg1 a1n 40
ra2 agg2 a2n 40
xchq a1n dq_tx a2n a1f dq_rx a2f chan3
xta1 a1f vddq_agg odt60
xta2 a2f vddq_agg odt60
rb1 vddq_agg b1n 40
rb2 vddq_agg b2n 40
xchs b1n dqs_tx b2n b1f dqs_rx b2f chan3
xtb1 b1f vddq_agg odt60
xtb2 b2f vddq_agg odt60
* DRAM side
xrx dq_rx dqs_rx vref iref en qr qbr qf qbf dqs_t dqs_c vddq_odt_dq vddq_odt_dqs vddq_rx
+ vdd_rx vdd_slc 0 rx_dram
.ends lane
