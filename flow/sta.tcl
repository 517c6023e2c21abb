# openroad -exit flow/sta.tcl, with RESULTS, REPORT, PLATFORM_DIR set (flow/Makefile)
set results $::env(RESULTS)
define_corners slow fast
read_liberty -corner slow $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $::env(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
read_sdc $results/6_final.sdc
read_spef $results/6_final.spef
set_propagated_clock [all_clocks]

set out [open $::env(REPORT) w]
foreach corner {slow fast} {
  puts $out "setup_slack $corner [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $out "hold_slack $corner [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $out

report_checks -path_delay max -scenes slow -format full_clock_expanded -digits 3
report_checks -path_delay min -scenes fast -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
report_design_area
set cells 0
set fill 0
foreach inst [[ord::get_db_block] getInsts] {
  if {[[$inst getMaster] getType] eq "CORE_SPACER"} { incr fill } else { incr cells }
}
puts "cells $cells"
puts "fill $fill"
