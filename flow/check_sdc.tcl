# Constraints of the synthesised rx_ctrl at one corner, before it is placed
#
# Environment: STA_LIBERTY, STA_NETLIST, STA_SDC and STA_REPORT.

foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}
read_verilog $::env(STA_NETLIST)
link_design rx_ctrl
read_sdc $::env(STA_SDC)

set report [open $::env(STA_REPORT) w]
proc record {line} {
  puts $::report $line
  puts "sta: $line"
}

record "time_unit_s [sta::time_ui_sta 1.0]"
record "clock ck750 period [get_property [get_clocks ck750] period]"
source [file join [file dirname [info script]] derate.tcl]
record_derate

close $report
