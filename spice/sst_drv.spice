* sst_drv: the 40 ohm SST DQ (and DQS) driver with a two-segment FFE, 24 slices of 960 ohm.
*
* Every slice is the same sst_slice cell (960 ohm at VDDQ/2 at the ZQ code); a weight-w segment
* is one instance with m=w. ngspice puts the X-line m in place of the m of every kit device
* inside (it does not multiply an inner m), so sst_slice keeps m=1 on all its devices and on its
* sst_finger instances (sizes by w and ng, the fingers' sizes by their unit count u); then w
* slices read 960/w ohm (benches/ffe.sp).
*   main segment  : weight 17, sel tied 0, always drives din
*   post segments : weights 1, 2, 4 with sel = ffe0, ffe1, ffe2: a segment with sel = 1 drives
*                   pin as it is; pin arrives already inverted (the mux serialises NOT p_k, the
*                   post-cursor bit, in lock with din, F6). In the slice din and pin pass equal
*                   transmission gates, so main and post paths match (benches/drv_tran.sp).
* All 24 units are always enabled, so the output impedance is 960/24 = 40 ohm at every FFE code
* P = 4*ffe2 + 2*ffe1 + ffe0 (0..7). Against a load Rt to VDDQ the level after a transition,
* (24 - P) units up and P down, and the held level, 24 up, give the de-emphasis
*   DE = 20 log10( 24 / (24 - 2P) ) = 0, 0.76, 1.58, 2.50, 3.52, 4.68, 6.02, 7.60 dB,
* measured on the swing below VDDQ (the far end is 60 ohm to VDDQ): P = 7 gives 7.6 dB, above
* the 6 dB row with margin for the driver's finite slope.
* The ZQ codes pu4..pu0 / pd4..pd0 and en go to every slice alike (one code word sets all 24).
* Loads presented (tt, benches/drv_tran.sp): din and pin each 24 x 25.0 fF = ~600 fF at every
* ffe code (each slice loads its unselected input with a dummy equal to the selected one, so
* the out and outp predrivers see the same load); the main segment's pin is wired for that.
.subckt sst_drv din pin ffe2 ffe1 ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss
* main segment: 17 units, main bit only
xmain din pin vss   pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=17
* post segments: 1, 2, 4 units; each drives the main bit (sel = 0) or the inverted post bit
xpost0 din pin ffe0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=1
xpost1 din pin ffe1 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=2
xpost2 din pin ffe2 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=4
.ends sst_drv
