# Routed block at one Liberty corner

foreach name {FLOW_BLOCK FLOW_NETLIST FLOW_SDC FLOW_SPEF FLOW_LIBS FLOW_CORNER FLOW_REPORT FLOW_PATHS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "final_timing: $name is not set"
    exit 1
  }
}

# Silence the kit's Liberty warning on timing groups of output ports
suppress_msg 1212

foreach lib $::env(FLOW_LIBS) {
  read_liberty $lib
}
read_verilog $::env(FLOW_NETLIST)
link_design $::env(FLOW_BLOCK)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# Write the header, then setup and hold paths
set report [open $::env(FLOW_REPORT) w]
puts $report "block $::env(FLOW_BLOCK)"
puts $report "stage routed"
puts $report "corner $::env(FLOW_CORNER)"
puts $report "clocks propagated"
puts $report "parasitics $::env(FLOW_SPEF)"
puts $report "libraries $::env(FLOW_LIBS)"
close $report

sta::redirect_file_append_begin $::env(FLOW_REPORT)
report_units
puts "== setup"
report_checks -path_delay max -group_path_count $::env(FLOW_PATHS) -endpoint_path_count 1 -digits 1
puts "== hold"
report_checks -path_delay min -group_path_count $::env(FLOW_PATHS) -endpoint_path_count 1 -digits 1
puts "== end"
sta::redirect_file_end

# Log what the paths above leave out
check_setup -verbose
report_clock_properties
