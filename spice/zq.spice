* zq: the ZQ calibration level: replica legs (cells/zq_rep.sch) and comparator (cells/zq_cmp.sch).
*   side = 0  PU: 4 slices' pull-up at code pu against the bench RZQ (pin rzq, 240 ohm to vss);
*             cmp XOR swap = 1 when v(zq) > VDDQ/2, i.e. pu too high (R_pu/4 < 240 ohm)
*   side = 1  PD: 4 slices' pull-up at the calibrated pu against 4 slices' pull-down at code pd;
*             cmp XOR swap = 1 when v(zq) > VDDQ/2, i.e. pd too low
* The logic steps the side's code one per 16 clk125 cycles with swap 0, then swap 1, and
* averages the two codes (architecture, training). en = 0: legs, divider and comparator off.
.subckt zq pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 side en strobe swap cmp rzq vdd vddq vss
xrep pu4 pu3 pu2 pu1 pu0 pd4 pd3 pd2 pd1 pd0 side en rzq zq vdd vddq vss zq_rep
xcmp zq en strobe swap cmp vddq vdd vss zq_cmp
.ends zq
