* TX fixture of the pulse and latency decks: bench phases and d[7:0] through kit-device
* buffers, clkdiv, tx_dq at the codes of codes.inc, the DQ channel with quiet aggressors, 60 ohm
* ODT at every far end. The deck includes a stimulus (stim_d7..stim_d0) and sets the .params.

vclk   vdd_clk   0 {vdd}
vtx    vdd_tx    0 {vdd}
vtxq   vddq_tx   0 {vddq}
vodtq  vddq_odt  0 {vddq}
vffe2  ffe2 0 0
vffe1  ffe1 0 0
vffe0  ffe0 0 0

* bench phases through the lane's clock buffers; c0 crosses 50 % at 1.0 ns
vphi0 phi0 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
vphi2 phi2 0 pulse(0 {vdd} 1.475n 50p 50p 950p 2n)
vphi4 phi4 0 pulse(0 {vdd} 1.975n 50p 50p 950p 2n)
vphi6 phi6 0 pulse(0 {vdd} 2.475n 50p 50p 950p 2n)
xcb0 phi0 c0 vdd_clk 0 clkbuf
xcb1 phi2 c1 vdd_clk 0 clkbuf
xcb2 phi4 c2 vdd_clk 0 clkbuf
xcb3 phi6 c3 vdd_clk 0 clkbuf
vrst rst_n 0 pwl(0 0 2.475n 0 2.525n {vdd})
xdiv c0 rst_n ld clk125 vdd_clk 0 clkdiv

* d[7:0] from the stimulus through kit-device buffers on the logic's supply
ed7 s7 0 stim_d7 0 {vdd}
ed6 s6 0 stim_d6 0 {vdd}
ed5 s5 0 stim_d5 0 {vdd}
ed4 s4 0 stim_d4 0 {vdd}
ed3 s3 0 stim_d3 0 {vdd}
ed2 s2 0 stim_d2 0 {vdd}
ed1 s1 0 stim_d1 0 {vdd}
ed0 s0 0 stim_d0 0 {vdd}
xb7 s7 d7 vdd_clk 0 clkbuf
xb6 s6 d6 vdd_clk 0 clkbuf
xb5 s5 d5 vdd_clk 0 clkbuf
xb4 s4 d4 vdd_clk 0 clkbuf
xb3 s3 d3 vdd_clk 0 clkbuf
xb2 s2 d2 vdd_clk 0 clkbuf
xb1 s1 d1 vdd_clk 0 clkbuf
xb0 s0 d0 vdd_clk 0 clkbuf

xtxq d7 d6 d5 d4 d3 d2 d1 d0 ld c0 c1 c2 c3 rst_n dly4 dly3 dly2 dly1 dly0
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en dq_tx
+ vref_tx 0 0 pm cd0 cd1 cd2 cd3 vdd_tx vddq_tx 0 tx_dq
* pad_mon idle (mission), Vref 0.70 x VDDQ, its out into psdl's pm input, as in the lane
vreft vref_tx 0 {0.70*vddq}
xpmi pm 0 vdd_tx 0 psdl_pm
* the QEC replicas on the delayed phases, idle in mission mode (en 0): their load on the phases,
* as the phases see it (qec_rep_in), as in the lane
xqra cd0 cd1 cd2 cd3 0 vdd_tx 0 qec_rep_in
xqrb cd0 cd1 cd2 cd3 0 vdd_tx 0 qec_rep_in
ra1 a1n 0 40
ra2 a2n 0 40
xch a1n dq_tx a2n a1f dq_rx a2f chan3
xt1 a1f vddq_odt odt60
xt2 a2f vddq_odt odt60
xodt dq_rx vddq_odt odt60

