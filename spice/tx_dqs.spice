* tx_dqs: the DQS transmitter. dqs_mux serialises 1010 on the undelayed strobe phases s0..s3
* (its edges sit half a UI after the DQ edges at the pads, less the DQ launch delay), then the
* same predriver and the DQ driver's 24 slices at FFE 0 with the same ZQ codes as DQ, so both
* pads have the same impedance and the same edge. At FFE 0 every slice of sst_drv has sel = 0
* and the same inputs, so the 24 units are one sst_slice of weight 24 (the same circuit as
* sst_drv with ffe = 0 and pin = 0: equal nodes, equal loads on the predriver).
.subckt tx_dqs s0 s1 s2 s3 dcd4 dcd3 dcd2 dcd1 dcd0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad
+ vdd vddq vss
xmux s0 s1 s2 s3 en dqs_ser vdd vss dqs_mux
xpd dqs_ser dcd4 dcd3 dcd2 dcd1 dcd0 en dmain vdd vss predrv
xdrv dmain vss vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_slice m=24
.ends tx_dqs
