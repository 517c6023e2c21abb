Gigdq lane: PRBS7 at 2.0 Gb/s from the 8:4 stage through the channel into the slicers
* The bench of rows prbs_errors, prbs_bits, eye_height and eye_width (lane.*). The deck
* simulates the transistor lane and writes its waveforms to lane.dat; benches/lane_post.py runs
* the PRBS7 checker on the slicers' bits, compares them with the sent bits, and measures the eye
* at the RX pad and each slicer's sampling offset (architecture, measurement definitions).
*
* Bench settings (README, "Lane bench settings", says where each comes from):
*   zq_pu, zq_pd: the codes that put one slice at 960 ohm (chord) at tt (benches/zq_sweep.sp)
*   ffe: the FFE code that opens the tt eye most (README, FFE sweep)
*   dly: launch delay code (reset value, centres the sampling point at tt)
*   dcd: predriver DCD trim at mid-scale; QEC trims at 0
.param zq_pu=16 zq_pd=16 ffe=4 dly=18 dcd=8
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}

.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/tx_dq.spice
.include $ROOT/spice/tx_dqs.spice
.include $ROOT/spice/rx_dram.spice
.include $ROOT/spice/lane.spice
.include $ROOT/channel/chan3.spice
.include $ROOT/benches/lane_stim.inc

* ---- supplies, one source a domain (energy reads each)
vclk   vdd_clk      0 {vdd}
vtx    vdd_tx       0 {vdd}
vtxq   vddq_tx      0 {vddq}
vdqs   vdd_dqs      0 {vdd}
vdqsq  vddq_dqs     0 {vddq}
vodtq  vddq_odt_dq  0 {vddq}
vodts  vddq_odt_dqs 0 {vddq}
vrxq   vddq_rx      0 {vddq}
vrx    vdd_rx       0 {vdd}
vslc   vdd_slc      0 {vdd}
vagg   vddq_agg     0 {vddq}
vref   vref         0 {0.70*vddq}
iref   vddq_rx   iref 100u

* ---- bench phases: 500 MHz, 250 ps apart, 50 % duty, 50 ps edges; c0 crosses 50 % at 1.0 ns
vphi0 phi0 0 pulse(0 {vdd} 0.975n 50p 50p 950p 2n)
vphi1 phi1 0 pulse(0 {vdd} 1.225n 50p 50p 950p 2n)
vphi2 phi2 0 pulse(0 {vdd} 1.475n 50p 50p 950p 2n)
vphi3 phi3 0 pulse(0 {vdd} 1.725n 50p 50p 950p 2n)
vphi4 phi4 0 pulse(0 {vdd} 1.975n 50p 50p 950p 2n)
vphi5 phi5 0 pulse(0 {vdd} 2.225n 50p 50p 950p 2n)
vphi6 phi6 0 pulse(0 {vdd} 2.475n 50p 50p 950p 2n)
vphi7 phi7 0 pulse(0 {vdd} 2.725n 50p 50p 950p 2n)
* reset released at 2.5 ns, while c0 is low: the first ld rise follows c0 at 3.0 ns
vrst rst_n 0 pwl(0 0 2.475n 0 2.525n {vdd})

* ---- data words and aggressors (0/1 levels from lane_stim.inc, scaled to the supply)
ed7 d7 0 stim_d7 0 {vdd}
ed6 d6 0 stim_d6 0 {vdd}
ed5 d5 0 stim_d5 0 {vdd}
ed4 d4 0 stim_d4 0 {vdd}
ed3 d3 0 stim_d3 0 {vdd}
ed2 d2 0 stim_d2 0 {vdd}
ed1 d1 0 stim_d1 0 {vdd}
ed0 d0 0 stim_d0 0 {vdd}
eag1 agg1 0 stim_agg1 0 {vddq}
eag2 agg2 0 stim_agg2 0 {vddq}

* ---- codes
ven  en  0 {vdd}
vdl4 dly4 0 {vdd*bit(dly,4)}
vdl3 dly3 0 {vdd*bit(dly,3)}
vdl2 dly2 0 {vdd*bit(dly,2)}
vdl1 dly1 0 {vdd*bit(dly,1)}
vdl0 dly0 0 {vdd*bit(dly,0)}
vdc3 dcd3 0 {vdd*bit(dcd,3)}
vdc2 dcd2 0 {vdd*bit(dcd,2)}
vdc1 dcd1 0 {vdd*bit(dcd,1)}
vdc0 dcd0 0 {vdd*bit(dcd,0)}
vff2 ffe2 0 {vdd*bit(ffe,2)}
vff1 ffe1 0 {vdd*bit(ffe,1)}
vff0 ffe0 0 {vdd*bit(ffe,0)}
vpu4 pu4 0 {vdd*bit(zq_pu,4)}
vpu3 pu3 0 {vdd*bit(zq_pu,3)}
vpu2 pu2 0 {vdd*bit(zq_pu,2)}
vpu1 pu1 0 {vdd*bit(zq_pu,1)}
vpu0 pu0 0 {vdd*bit(zq_pu,0)}
vpd4 pd4 0 {vdd*bit(zq_pd,4)}
vpd3 pd3 0 {vdd*bit(zq_pd,3)}
vpd2 pd2 0 {vdd*bit(zq_pd,2)}
vpd1 pd1 0 {vdd*bit(zq_pd,1)}
vpd0 pd0 0 {vdd*bit(zq_pd,0)}
* QEC trims at code 0
vtrim tzero 0 0

xl phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 rst_n d7 d6 d5 d4 d3 d2 d1 d0
+ dly4 dly3 dly2 dly1 dly0
+ tzero tzero tzero tzero tzero tzero tzero tzero tzero tzero tzero tzero
+ tzero tzero tzero tzero tzero tzero tzero tzero tzero tzero tzero tzero
+ dcd3 dcd2 dcd1 dcd0 ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en
+ vref iref agg1 agg2
+ ld qr qbr qf qbf dqs_t dqs_c dq_tx dq_rx dqs_tx dqs_rx
+ vdd_clk vdd_tx vddq_tx vdd_dqs vddq_dqs vddq_odt_dq vddq_odt_dqs vddq_rx vdd_rx vdd_slc
+ vddq_agg lane

* 98 ns: reset, 22 words (176 bits) from the first ld rise at 3 ns, flight and slicing
.save v(dq_rx) v(dqs_rx) v(qr) v(qf) v(dqs_t) v(dqs_c) v(ld) v(dq_tx) v(dqs_tx) v(vref)
.tran 10p 98n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lane.dat v(dq_rx) v(dqs_rx) v(qr) v(qf) v(dqs_t) v(dqs_c) v(ld) v(dq_tx) v(dqs_tx) v(vref)
echo "lane_sim_done = 1"
.endc
.end
