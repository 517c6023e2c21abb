* tx_dqs: the DQS transmitter. dqs_mux serialises 1010 on the undelayed strobe phases s0..s3
* (its edges sit half a UI after the DQ edges at the pads, less the DQ launch delay), then the
* same predriver and a full sst_drv at FFE 0 with the same ZQ codes as DQ, so both pads have the
* same impedance and the same edge. The post input is unused at FFE 0 and held low.
.subckt tx_dqs s0 s1 s2 s3 dcd3 dcd2 dcd1 dcd0 pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad
+ vdd vddq vss
xmux s0 s1 s2 s3 en dqs_ser vdd vss dqs_mux
xpd dqs_ser dcd3 dcd2 dcd1 dcd0 en dmain vdd vss predrv
xdrv dmain vss vss vss vss pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 en pad vdd vddq vss sst_drv
.ends tx_dqs
