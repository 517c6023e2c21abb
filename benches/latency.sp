latency: 8:4 load edge to the DQ pad crossing of a word's first bit, channel attached
* Words from benches/latency_stim.inc: 0x00 x3, 0xFF x3, 0x00 x2; words 3 and 6 follow a run of
* the opposite value (architecture, measurement definitions). ffe 0: with de-emphasis the level
* ahead of the edge sits nearer mid-level and the crossing comes earlier, so ffe 0 bounds the
* latency from above. benches/gigdq.py reads latency.dat: the ld rise that captures each word
* (50 % VDD) to the first crossing of the pad's mid-level after it.
.param zq_pu=16 zq_pd=16 dly=7 dcd=16 t0=0 t1=0 t2=0 t3=0
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.include $ROOT/spice/tx_dq.spice
.include $ROOT/spice/qec.spice
.include $ROOT/channel/chan3.spice
.include $ROOT/benches/latency_stim.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/tx_fixture.inc
* sst_drv at ffe 0 is 24 identical slices in parallel (every sel low): here one instance of
* m = 24, the same circuit as spice/sst_drv.spice at ffe 0 (ngspice puts the m on every kit device
* inside) at a quarter of the devices; tx_dq takes this definition (benches/pulses.sp does the same)
.subckt sst_drv din pin ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss
xall din pin vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=24
.ends sst_drv

.save v(dq_tx) v(ld)
.tran 10p 31.5n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata latency.dat v(dq_tx) v(ld)
echo "latency_sim_done = 1"
.endc
.end
