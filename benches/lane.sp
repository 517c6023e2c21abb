Gigdq lane: PRBS7 at 2.0 Gb/s from the 8:4 stage through the channel into the slicers
* The bench of rows prbs_errors, prbs_bits, eye_height and eye_width (lane.*). The deck
* simulates the transistor lane and writes its waveforms to lane.dat; benches/lane_post.py runs
* the PRBS7 checker on the slicers' bits, compares them with the sent bits, and measures the eye
* at the RX pad, each slicer's aperture (probes below) and its sampling offset (architecture,
* measurement definitions).
*
* Codes, as integers; benches/gigdq.py appends the trained ones as .param lines before .end:
*   zq_pu, zq_pd  ZQ codes (reset 16 / 16)        ffe   FFE code, the model's pick
*   dly           launch delay (reset 7)           dcd   predriver DCD trim (reset 16)
*   t0 .. t3      QEC trims of c0 .. c3, 6 bits (reset 0)
.param zq_pu=16 zq_pd=16 ffe=4 dly=7 dcd=16 t0=0 t1=0 t2=0 t3=0
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}

.include $ROOT/spice/ddrv.spice
.include $ROOT/spice/sst_drv.spice
.include $ROOT/spice/tx_dq.spice
.include $ROOT/spice/qec.spice
.include $ROOT/spice/tx_dqs.spice
.include $ROOT/spice/rx_dram.spice
.include $ROOT/spice/lane.spice
.include $ROOT/channel/chan3.spice
.include $ROOT/benches/lane_stim.inc

* ---- supplies, one source a domain (energy reads each); the bench's own drivers and probes
* have theirs (vdat, vapt), outside the lane's energy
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
vdat   vdd_dat      0 {vdd}
vapt   vdd_apt      0 {vdd}
vref   vref         0 {0.70*vddq}
* pad_mon's Vref on the DQ TX side: 0.70 x the corner's VDDQ
vreft  vref_tx      0 {0.70*vddq}
iref   vddq_rx   iref 100u

* ---- bench phases: 500 MHz, 250 ps apart, 50 % duty; c0 crosses 50 % at 1.0 ns. Each edge is
* a raised cosine over 68 ps (10-90 % in 40 ps, as a 50 ps linear ramp), from a B-source that
* sets no breakpoints: pulse sources cut the step and the integration order at 32 corners a
* period (doc/failures.md, lane bench: 12 % fewer time points)
.func phase(t, t50) {(t < t50 - 34p ? 0 : (((t - t50) - 2n*floor((t - t50 + 0.5n)/2n)) < 0.5n ?
+ 0.5*(1 - cos(pi*min(1, max(0, (((t - t50) - 2n*floor((t - t50 + 0.5n)/2n)) + 34p)/68p)))) :
+ 0.5*(1 + cos(pi*min(1, max(0, (((t - t50) - 2n*floor((t - t50 + 0.5n)/2n)) - 1n + 34p)/68p))))))}
bphi0 phi0 0 v = {vdd}*phase(time, 1.0n)
bphi1 phi1 0 v = {vdd}*phase(time, 1.25n)
bphi2 phi2 0 v = {vdd}*phase(time, 1.5n)
bphi3 phi3 0 v = {vdd}*phase(time, 1.75n)
bphi4 phi4 0 v = {vdd}*phase(time, 2.0n)
bphi5 phi5 0 v = {vdd}*phase(time, 2.25n)
bphi6 phi6 0 v = {vdd}*phase(time, 2.5n)
bphi7 phi7 0 v = {vdd}*phase(time, 2.75n)
* reset released at 2.5 ns, while c0 is low: the first ld rise follows c0 at 3.0 ns
vrst rst_n 0 pwl(0 0 2.475n 0 2.525n {vdd})

* ---- data words: 0/1 levels from lane_stim.inc, scaled, through kit-device drivers (ddrv: a
* flop's output stage) on their own supply
ed7 s7 0 stim_d7 0 {vdd}
ed6 s6 0 stim_d6 0 {vdd}
ed5 s5 0 stim_d5 0 {vdd}
ed4 s4 0 stim_d4 0 {vdd}
ed3 s3 0 stim_d3 0 {vdd}
ed2 s2 0 stim_d2 0 {vdd}
ed1 s1 0 stim_d1 0 {vdd}
ed0 s0 0 stim_d0 0 {vdd}
xdd7 s7 d7 vdd_dat 0 ddrv
xdd6 s6 d6 vdd_dat 0 ddrv
xdd5 s5 d5 vdd_dat 0 ddrv
xdd4 s4 d4 vdd_dat 0 ddrv
xdd3 s3 d3 vdd_dat 0 ddrv
xdd2 s2 d2 vdd_dat 0 ddrv
xdd1 s1 d1 vdd_dat 0 ddrv
xdd0 s0 d0 vdd_dat 0 ddrv
* aggressors: bench sources, 40 ohm inside lane.spice (specification)
eag1 agg1 0 stim_agg1 0 {vddq}
eag2 agg2 0 stim_agg2 0 {vddq}

* ---- codes
ven  en  0 {vdd}
vdl4 dly4 0 {vdd*bit(dly,4)}
vdl3 dly3 0 {vdd*bit(dly,3)}
vdl2 dly2 0 {vdd*bit(dly,2)}
vdl1 dly1 0 {vdd*bit(dly,1)}
vdl0 dly0 0 {vdd*bit(dly,0)}
vdc4 dcd4 0 {vdd*bit(dcd,4)}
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
vt05 t0_5 0 {vdd*bit(t0,5)}
vt04 t0_4 0 {vdd*bit(t0,4)}
vt03 t0_3 0 {vdd*bit(t0,3)}
vt02 t0_2 0 {vdd*bit(t0,2)}
vt01 t0_1 0 {vdd*bit(t0,1)}
vt00 t0_0 0 {vdd*bit(t0,0)}
vt15 t1_5 0 {vdd*bit(t1,5)}
vt14 t1_4 0 {vdd*bit(t1,4)}
vt13 t1_3 0 {vdd*bit(t1,3)}
vt12 t1_2 0 {vdd*bit(t1,2)}
vt11 t1_1 0 {vdd*bit(t1,1)}
vt10 t1_0 0 {vdd*bit(t1,0)}
vt25 t2_5 0 {vdd*bit(t2,5)}
vt24 t2_4 0 {vdd*bit(t2,4)}
vt23 t2_3 0 {vdd*bit(t2,3)}
vt22 t2_2 0 {vdd*bit(t2,2)}
vt21 t2_1 0 {vdd*bit(t2,1)}
vt20 t2_0 0 {vdd*bit(t2,0)}
vt35 t3_5 0 {vdd*bit(t3,5)}
vt34 t3_4 0 {vdd*bit(t3,4)}
vt33 t3_3 0 {vdd*bit(t3,3)}
vt32 t3_2 0 {vdd*bit(t3,2)}
vt31 t3_1 0 {vdd*bit(t3,1)}
vt30 t3_0 0 {vdd*bit(t3,0)}

xl phi0 phi1 phi2 phi3 phi4 phi5 phi6 phi7 rst_n d7 d6 d5 d4 d3 d2 d1 d0
+ dly4 dly3 dly2 dly1 dly0
+ t0_5 t0_4 t0_3 t0_2 t0_1 t0_0 t1_5 t1_4 t1_3 t1_2 t1_1 t1_0
+ t2_5 t2_4 t2_3 t2_2 t2_1 t2_0 t3_5 t3_4 t3_3 t3_2 t3_1 t3_0
+ dcd4 dcd3 dcd2 dcd1 dcd0 ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en
+ vref vref_tx iref agg1 agg2
+ ld qr qbr qf qbf dqs_t dqs_c dq_tx dq_rx dqs_tx dqs_rx
+ vdd_clk vdd_tx vddq_tx vdd_dqs vddq_dqs vddq_odt_dq vddq_odt_dqs vddq_rx vdd_rx vdd_slc
+ vddq_agg lane

* ---- aperture probes: a copy of sa_slicer on an ideal copy of each strobe (no load on the
* lane), its input stepping from Vref - 20 mV to Vref + 20 mV at a delay after each strobe edge
* that grows over the run (the strobe through 30 ps of RC, against a threshold ramping from
* 0.1 to 0.8 VDD). lane_post.py reads each step's delay after the strobe's 50 % crossing and the
* probe's decision; the aperture is the delay where the decisions turn from 1 to 0
* (benches/rx_aperture.sp's definition, at the lane's own strobe edge).
vthr thr 0 pwl(0 {0.1*vdd} 5n {0.1*vdd} {lane_t_stop} {0.8*vdd})
eapr ckr 0 dqs_t 0 1
rapr ckr ckrd 1k
capr ckrd 0 30f
bapr inr 0 v = v(vref) + 0.02*tanh((v(ckrd) - v(thr))/0.01)
xapr inr vref ckr qar qbar vdd_apt 0 sa_slicer
eapf ckf 0 dqs_c 0 1
rapf ckf ckfd 1k
capf ckfd 0 30f
bapf inf 0 v = v(vref) + 0.02*tanh((v(ckfd) - v(thr))/0.01)
xapf inf vref ckf qaf qbaf vdd_apt 0 sa_slicer

* from reset to the read of the last bit sent (lane_stim.py: lane_t_stop). trtol 14 (default 7)
* doubles the truncation error allowed a step; with the B-source phases a whole tt run takes 14 %
* less CPU, its eye within 0.2 mV and 0.000 UI, sampling offsets within 1.5 ps (doc/failures.md)
* reltol 2e-3 (default 1e-3): 5 % fewer iterations, the eye the same, offsets within 1.2 ps
.save v(dq_rx) v(dqs_rx) v(qr) v(qf) v(dqs_t) v(dqs_c) v(ld) v(dq_tx) v(dqs_tx) v(vref)
+ v(vdd_slc) v(inr) v(qar) v(inf) v(qaf)
+ vclk#branch vtx#branch vtxq#branch vodtq#branch vslc#branch vdqs#branch vdqsq#branch
+ vodts#branch vrxq#branch vrx#branch v(vdd_clk) v(vdd_tx) v(vddq_tx) v(vddq_odt_dq) v(vdd_dqs)
+ v(vddq_dqs) v(vddq_odt_dqs) v(vddq_rx) v(vdd_rx)
.option trtol=14 reltol=2e-3
.tran 10p {lane_t_stop}
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata lane.dat v(dq_rx) v(dqs_rx) v(qr) v(qf) v(dqs_t) v(dqs_c) v(ld) v(dq_tx) v(dqs_tx) v(vref) v(vdd_slc) v(inr) v(qar) v(inf) v(qaf)
echo "lane_sim_done = 1"
* energy of each domain (pJ) over the checked bits as they leave the TX: bits 16 to 142 of
* lane_stim.py, T_LD0 + 2 ns + 16 UI = 13 ns to 127 UI later (architecture, measurement
* definitions: energy)
let pw_clk = -v(vdd_clk)*vclk#branch
meas tran e_clk integ pw_clk from=13n to=76.5n
let epj = e_clk*1e12
echo "e_clk_pj = $&epj"
let pw_tx = -v(vdd_tx)*vtx#branch
meas tran e_tx integ pw_tx from=13n to=76.5n
let epj = e_tx*1e12
echo "e_tx_pj = $&epj"
let pw_txq = -v(vddq_tx)*vtxq#branch
meas tran e_txq integ pw_txq from=13n to=76.5n
let epj = e_txq*1e12
echo "e_txq_pj = $&epj"
let pw_odtq = -v(vddq_odt_dq)*vodtq#branch
meas tran e_odtq integ pw_odtq from=13n to=76.5n
let epj = e_odtq*1e12
echo "e_odtq_pj = $&epj"
let pw_slc = -v(vdd_slc)*vslc#branch
meas tran e_slc integ pw_slc from=13n to=76.5n
let epj = e_slc*1e12
echo "e_slc_pj = $&epj"
let pw_dqs = -v(vdd_dqs)*vdqs#branch
meas tran e_dqs integ pw_dqs from=13n to=76.5n
let epj = e_dqs*1e12
echo "e_dqs_pj = $&epj"
let pw_dqsq = -v(vddq_dqs)*vdqsq#branch
meas tran e_dqsq integ pw_dqsq from=13n to=76.5n
let epj = e_dqsq*1e12
echo "e_dqsq_pj = $&epj"
let pw_odts = -v(vddq_odt_dqs)*vodts#branch
meas tran e_odts integ pw_odts from=13n to=76.5n
let epj = e_odts*1e12
echo "e_odts_pj = $&epj"
let pw_rxq = -v(vddq_rx)*vrxq#branch
meas tran e_rxq integ pw_rxq from=13n to=76.5n
let epj = e_rxq*1e12
echo "e_rxq_pj = $&epj"
let pw_rx = -v(vdd_rx)*vrx#branch
meas tran e_rx integ pw_rx from=13n to=76.5n
let epj = e_rx*1e12
echo "e_rx_pj = $&epj"
rusage time totiter traniter tranpoints accept rejected equations loadtime
.endc
.end
