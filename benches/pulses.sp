pulses: one-UI pulses of each mux phase at the DQ RX pad, both polarities, ffe 0
* Bits from benches/pulses_stim.inc: lone 1s in a 0 background, then lone 0s in a 1 background,
* one in each phase. benches/gigdq.py cuts them out of pulses.dat (record: pulse.hot, .cold).
* Aggressors idle low (40 ohm to VSS, 60 ohm at their far ends): crosstalk comes from xtalk.sp.
.param zq_pu=16 zq_pd=16 dly=7 dcd=16 t0=0 t1=0 t2=0 t3=0
.func bit(n,k) {floor(n/pow(2,k)) - 2*floor(n/pow(2,k+1))}
.include $ROOT/spice/tx_dq.spice
.include $ROOT/spice/qec.spice
.include $ROOT/channel/chan3.spice
.include $ROOT/benches/pulses_stim.inc
.include $ROOT/benches/codes.inc
.include $ROOT/benches/tx_fixture.inc
* sst_drv at ffe 0 as in benches/latency.sp: 24 identical slices in parallel (every sel low) as
* one instance of m = 24, the same circuit at a quarter of the driver's devices
.subckt sst_drv din pin ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss
xall din pin vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=24
.ends sst_drv

.save v(dq_rx) v(dq_tx) v(ld)
.tran 10p 56n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata pulses.dat v(dq_rx) v(dq_tx) v(ld)
echo "pulses_done = 1"
.endc
.end
