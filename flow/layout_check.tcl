# Routed block: antennas, unrouted nets and cells

foreach name {FLOW_ODB FLOW_REPORT} {
  if { ![info exists ::env($name)] || $::env($name) eq "" } {
    puts stderr "layout_check: $name is not set"
    exit 1
  }
}

read_db $::env(FLOW_ODB)
set block [ord::get_db_block]

# Check antennas on the routed wires
set antenna_report [file rootname $::env(FLOW_REPORT)]_antennas.rpt
set antenna_nets [check_antennas -report_file $antenna_report]

# Count signal nets with two or more pins and no wire
set unrouted 0
set signal_nets 0
foreach net [$block getNets] {
  if { [$net getSigType] in {POWER GROUND} } {
    continue
  }
  set pins [expr { [llength [$net getITerms]] + [llength [$net getBTerms]] }]
  if { $pins < 2 } {
    continue
  }
  incr signal_nets
  if { [$net getWire] eq "NULL" } {
    incr unrouted
    puts "layout_check: unrouted net [$net getName]"
  }
}

# Count standard cells apart from fill, decap and tap cells
set cells 0
set fill 0
set decap 0
set tap 0
foreach inst [$block getInsts] {
  set master [$inst getMaster]
  set name [$master getName]
  set type [$master getType]
  if { [string match DECAP* $name] } {
    incr decap
  } elseif { [string match TAPCELL* $name] || $type eq "CORE_WELLTAP" || [string match ENDCAP* $type] } {
    incr tap
  } elseif { [string match FILLER* $name] || $type eq "CORE_SPACER" } {
    incr fill
  } else {
    incr cells
  }
}

set die [$block getDieArea]
set dbu [$block getDbUnitsPerMicron]
set report [open $::env(FLOW_REPORT) w]
puts $report "database = $::env(FLOW_ODB)"
puts $report "antenna_nets = $antenna_nets"
puts $report "signal_nets = $signal_nets"
puts $report "unrouted_nets = $unrouted"
puts $report "cells = $cells"
puts $report "fill_cells = $fill"
puts $report "decap_cells = $decap"
puts $report "tap_cells = $tap"
puts $report [format "die_um = %.2f %.2f" \
  [expr { double([$die dx]) / $dbu }] [expr { double([$die dy]) / $dbu }]]
close $report
