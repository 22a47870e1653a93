# Worst setup and hold slack of the routed SAR at both corners, with the
# extracted parasitics and the derate of the constraints.
set results $::env(FLOW_RESULTS)
set lib_dir $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

foreach file [list $results/6_final.odb $results/6_final.spef] {
  if { ![file exists $file] } {
    error "missing $file"
  }
}

define_corners slow fast
read_liberty -corner slow $lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib
read_liberty -corner fast $lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib
read_db $results/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# REPORTS
report_checks -path_delay max -corner slow -digits 3
report_checks -path_delay min -corner fast -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# SLACK
foreach corner {slow fast} {
  puts [format "slack %s setup %.4f" $corner [sta::worst_slack -corner $corner -max]]
  puts [format "slack %s hold %.4f" $corner [sta::worst_slack -corner $corner -min]]
}
