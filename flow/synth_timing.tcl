# Synthesised netlist at the slow corner

foreach name {FLOW_BLOCK FLOW_NETLIST FLOW_SDC FLOW_LIBS FLOW_REPORT FLOW_PATHS} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "synth_timing: $name is not set"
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

# Write the header, then the worst setup paths with ideal clocks
set report [open $::env(FLOW_REPORT) w]
puts $report "block $::env(FLOW_BLOCK)"
puts $report "stage synthesis"
puts $report "corner slow"
puts $report "clocks ideal"
puts $report "libraries $::env(FLOW_LIBS)"
close $report

sta::redirect_file_append_begin $::env(FLOW_REPORT)
report_units
report_worst_slack -max -digits 1
report_tns -digits 1
report_checks -path_delay max -group_path_count $::env(FLOW_PATHS) -endpoint_path_count 1 \
  -fields {fanout} -digits 1
sta::redirect_file_end
