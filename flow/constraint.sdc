current_design gigdq_logic
source /opt/signoff/sdc.tcl

# clkdiv: ld = c0/2, clk125 = ld/2; both rise together
create_clock -name clk125 -period 8.0 -waveform {0 4} [get_ports clk125]
create_clock -name ld     -period 4.0 -waveform {0 2} [get_ports ld]
set_clock_uncertainty -setup 0.10 [all_clocks]
set_clock_uncertainty -hold  0.05 [all_clocks]
# clk125 ripples from ld in clkdiv, one flop later: up to 0.3 ns behind ld, which shortens
# clk125 to ld paths (0.10 + 0.30) and eases their hold (edges together is the hold bound)
set_clock_uncertainty -from [get_clocks clk125] -to [get_clocks ld] -setup 0.40

set_timing_derate -early 0.95
set_timing_derate -late  1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

set async_in [get_ports {zq_cmp therm[*]}]
set clk125_in [get_ports {reg_we reg_addr[*] reg_wdata[*] tx_word[*] rx_word[*] rx_valid}]
set ld_out [get_ports {d[*]}]
set clk125_out [get_ports {reg_rdata[*] vref[*] ffe[*] dly[*] zq_pu[*] zq_pd[*] t0[*] t1[*] t2[*]
  t3[*] dcd[*] tap[*] tx_en clk_en zq_en zq_side zq_swap zq_strobe qec_en rep_q[*] pm_en pm_swap
  psdl_sel[*] psdl_pol psdl_clr busy zq_fail qec_fail prbs_locked}]

# 30 % of the period outside on each side: the register bus and the mission word come from
# clk125 registers beside the block, the codes and d go to analog gates and to ser8to4's
# flops; the rest of the period is the block's, and reg_addr to reg_rdata (a combinational
# read) has 40 %
set clk125_at [at_mean_arrival clk125]
set ld_at [at_mean_arrival ld]
set_input_delay  {*}$clk125_at -max 2.4 $clk125_in
set_input_delay  {*}$clk125_at -min 0.0 $clk125_in
set_output_delay {*}$clk125_at -max 2.4 $clk125_out
set_output_delay {*}$clk125_at -min 0.0 $clk125_out
set_output_delay {*}$ld_at -max 1.2 $ld_out
set_output_delay {*}$ld_at -min 0.0 $ld_out

# rst_n clears the logic at once and is released through two flops on each clock
# (gigdq_rst_sync): no timing from the port; the synchronisers' outputs are timed as data
set_false_path -from [get_ports rst_n]

# zq_cmp and therm come from the comparator and psdl's latches, each into two flops on clk125:
# bounded to one period, no hold
set_input_delay -clock clk125 0.0 $async_in
set_max_delay -ignore_clock_latency 8.0 -from $async_in
set_false_path -hold -from $async_in
