* clkbuf, behavioural view: non-inverting phase buffer from the lane VDD, as the transistor view at tt
* into 200 fF (benches/clk.sp): 89 ps delay, 34 ps 20-80 % edges (a 57 ps ramp, mid-point at 28 ps).
.subckt clkbuf a y vdd vss
.model clkbuf_adc adc_bridge (in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model clkbuf_dac dac_bridge (out_low=0 out_high=1 t_rise=57p t_fall=57p)
.model clkbuf_buf d_buffer (rise_delay=61p fall_delay=61p)
Ban an 0 v = (v(a)-v(vss))/(v(vdd)-v(vss))
Aadc [an] [da] clkbuf_adc
Abuf da dy clkbuf_buf
Adac [dy] [yn] clkbuf_dac
By y vss v = (v(vdd)-v(vss))*v(yn)
.ends clkbuf
