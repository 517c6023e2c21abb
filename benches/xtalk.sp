xtalk: the DQ victim's RX pad for a one-UI pulse on each aggressor, passive channel
* Victim held low by its driver (40 ohm to VSS after ZQ), 60 ohm ODT at every far end; the
* pulsed aggressor is a 40 ohm bench source as in the lane, the other held low. Two copies of the
* channel, one aggressor pulsed in each: v(rx1), v(rx2). A pulse starts at 1.0 ns (50 ps edges).
.include $ROOT/channel/chan3.spice
vq vddq 0 {vddq}
va a 0 pwl(0 0 0.975n 0 1.025n {vddq} 1.475n {vddq} 1.525n 0)
ra1 a a1n 40
rv1 v1n 0 40
rb1 b1n 0 40
xc1 a1n v1n b1n a1f rx1 b1f chan3
xo11 a1f vddq odt60
xo12 rx1 vddq odt60
xo13 b1f vddq odt60
rb2 a b2n 40
rv2 v2n 0 40
ra2 a2n 0 40
xc2 a2n v2n b2n a2f rx2 b2f chan3
xo21 a2f vddq odt60
xo22 rx2 vddq odt60
xo23 b2f vddq odt60
.tran 5p 8n
.control
run
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata xtalk.dat v(rx1) v(rx2)
echo "xtalk_done = 1"
.endc
.end
