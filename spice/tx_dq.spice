* tx_dq: the DQ transmitter, one level above the leaf cells.
*   ser8to4 (8:4 flops, retiming, post bits) -> mux4 (quarter-rate 4:1 on the trimmed phases,
*   main and post windows) -> two predrv (one for the main data, one for the post data, same DCD
*   code so both paths keep the same rise/fall skew) -> sst_drv (24 x 960 ohm slices, FFE).
*   phase_dly delays c0..c3 alike ahead of the trims (launch delay, common code dly[4:0]), so
*   QEC also trims its mismatch (architecture, clocking); its outputs cd0..cd3 also clock the QEC
*   replicas (spice/qec.spice). pad_mon watches the pad against vref (0.70 VDDQ, from the
*   level above) for the DCD loop; its out pm goes to psdl's pm input (spice/qec.spice, psdl_pm);
*   pm_en = 0 in mission. Buses are written out MSB first.
.subckt tx_dq d7 d6 d5 d4 d3 d2 d1 d0 ld c0 c1 c2 c3 rst_n dly4 dly3 dly2 dly1 dly0
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad
+ vref pm_swap pm_en pm cd0 cd1 cd2 cd3 vdd vddq vss
xser d7 d6 d5 d4 d3 d2 d1 d0 ld c0 c1 c2 c3 rst_n q3 q2 q1 q0 p3 p2 p1 p0 vdd vss ser8to4
xdly c0 c1 c2 c3 dly4 dly3 dly2 dly1 dly0 cd0 cd1 cd2 cd3 vdd vss phase_dly
xmux q3 q2 q1 q0 p3 p2 p1 p0 cd0 cd1 cd2 cd3
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0 en out outp vdd vss mux4
xpm out dcd4 dcd3 dcd2 dcd1 dcd0 en dmain vdd vss predrv
xpp outp dcd4 dcd3 dcd2 dcd1 dcd0 en dpost vdd vss predrv
xdrv dmain dpost ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss
+ sst_drv
xmon pad vref pm_swap pm_en pm vdd vss pad_mon
.ends tx_dq
