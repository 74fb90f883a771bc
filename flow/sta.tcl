# Routed FSM timed at the slow and fast cell corners with a 5 % derate, run by flow/run.py

set results $::env(FLOW_RESULTS)
set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

define_corners slow fast
read_liberty -corner slow $platform/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $platform/sg13g2_stdcell_fast_1p32V_m40C.lib
read_db $results/6_final.odb
set ::clock_tree_built 1
read_sdc $::env(FLOW_DIR)/cal_fsm.sdc
read_spef $results/6_final.spef

# 5 % derate, early and late, on cells and nets
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# recovery and removal of the registers cleared by the synchronised reset count as setup and hold
set sta_recovery_removal_checks_enabled 1

foreach corner {slow fast} {
  set scene [sta::find_scene $corner]
  foreach {check min_max} {setup max hold min} {
    report_checks -path_delay $min_max -scenes $corner -group_path_count 5 -fields {slew capacitance fanout} \
      > sta_${corner}_${check}.rpt
    puts [format "slack %s %s %.4f" $corner $check [expr {1e9 * [sta::worst_slack_scene $scene $min_max]}]]
  }
}
# Liberty's and the SDC's slew, capacitance and fanout limits, at both corners
report_check_types -max_slew -max_capacitance -max_fanout -violators > sta_electrical.rpt
puts "electrical report written"
