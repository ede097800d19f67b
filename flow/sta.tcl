set results $::env(RESULTS_DIR)
set rules $::env(PDK_ROOT)/sky130A/libs.tech/openlane/rules.openrcx.sky130A

# LIBRARIES AND LAYOUT
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $results/6_final.odb

# PARASITICS
# Slow takes the kit's maximum RC rules and fast its minimum.
foreach {corner bound} {slow max fast min} {
  extract_parasitics -ext_model_file $rules.$bound.calibre -corner_cnt 1
  write_spef $results/6_final_$corner.spef
}
foreach corner {slow fast} {
  read_spef -corner $corner $results/6_final_$corner.spef
}

# TIMING
read_sdc $::env(PROJECT_ROOT)/flow/asdm_ctrl.sdc
set_propagated_clock [all_clocks]

foreach corner {slow fast} {
  report_checks -corner $corner -path_delay max -format full_clock_expanded -digits 3
  report_checks -corner $corner -path_delay min -format full_clock_expanded -digits 3
  set setup [sta::worst_slack -max -corner $corner]
  set hold [sta::worst_slack -min -corner $corner]
  puts [format "worst %s setup %.3f hold %.3f" $corner $setup $hold]
}
