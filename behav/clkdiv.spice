* clkdiv, behavioural view: ld = c0/2, clk125 = ld/2, both held low while rst_n is low.
* Same name and port order as cells/clkdiv.sch. XSPICE flops, every delay in ps; outputs
* are restored to the vdd/vss rails by B-sources so they follow the corner supply.
.subckt clkdiv c0 rst_n ld clk125 vdd vss
.model clkdiv_adc adc_bridge (in_low=0.5 in_high=0.7 rise_delay=1p fall_delay=1p)
.model clkdiv_dac dac_bridge (out_low=0 out_high=1 t_rise=30p t_fall=30p)
* c0 to ld 100 ps and ld to clk125 200 ps at the outputs' mid-points, as the transistor view at
* tt (benches/clk.sp: ld 101 ps after c0, clk125 300 ps; ld 139 ps at ss_hot, budget 150 ps);
* each flop delay is that less the bridges and the ramp to the output mid-point (29 ps for ld).
.model clkdiv_ff  d_dff (clk_delay=71p reset_delay=71p rise_delay=1p fall_delay=1p)
.model clkdiv_ff2 d_dff (clk_delay=200p reset_delay=200p rise_delay=1p fall_delay=1p)
Bc0n  c0n  0 v = (v(c0)-v(vss))/(v(vdd)-v(vss))
Brstn rstn 0 v = (v(rst_n)-v(vss))/(v(vdd)-v(vss))
Aadc [c0n rstn] [dc0 drstn] clkdiv_adc
* ld toggles on every c0 rise; clk125 toggles on every ld rise
Ald  dldb dc0  null ~drstn dld  dldb clkdiv_ff
Ack  dckb dld  null ~drstn dck  dckb clkdiv_ff2
Adac [dld dck] [ldn ckn] clkdiv_dac
Bld  ld     vss v = (v(vdd)-v(vss))*v(ldn)
Bck  clk125 vss v = (v(vdd)-v(vss))*v(ckn)
.ends clkdiv
