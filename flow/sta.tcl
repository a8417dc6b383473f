# Sign-off timing of the routed rx_ctrl at one corner
#
# Environment: STA_CORNER (a name), STA_LIBERTY (that corner's Liberty files), STA_ODB,
# STA_SPEF, STA_SDC, STA_REPORT (the figures) and STA_PATHS (the paths behind them).

# Routed block on one corner's Liberty
foreach library $::env(STA_LIBERTY) {
  read_liberty $library
}
read_db $::env(STA_ODB)

# Constraints with the built tree, and the flow's own extraction
set ::clock_tree_built 1
read_sdc $::env(STA_SDC)
read_spef $::env(STA_SPEF)

set report [open $::env(STA_REPORT) w]
proc record {line} {
  puts $::report $line
  puts "sta: $line"
}

record "corner $::env(STA_CORNER)"
record "time_unit_s [sta::time_ui_sta 1.0]"

# Clock as the engine holds it
set clock [get_clocks ck750]
record "clock ck750 period [get_property $clock period] propagated [get_property $clock is_propagated]"

# Drivers the extraction left out, apart from outputs that drive nothing (the clock tree's
# dummy loads)
report_parasitic_annotation -report_unannotated > $::env(STA_REPORT).annotation
set annotation [open $::env(STA_REPORT).annotation]
set unannotated 0
set floating 0
set partial ""
foreach line [split [read $annotation] "\n"] {
  if {[regexp {^Found (\d+) partially unannotated drivers} $line -> count]} {
    set partial $count
  } elseif {$partial eq "" && [regexp {^ (\S+)$} $line -> name]} {
    set net [get_nets -quiet -of_objects [get_pins $name]]
    if {$net eq "" || [llength [get_pins -quiet -of_objects $net]] + [llength [get_ports -quiet -of_objects $net]] < 2} {
      incr floating
    } else {
      incr unannotated
    }
  }
}
close $annotation
file delete $::env(STA_REPORT).annotation
record "unannotated drivers $unannotated"
record "partially_unannotated drivers $partial"
record "floating drivers $floating"

# Worst slacks, every check and path group
record "worst setup slack [worst_slack -max]"
record "worst hold slack [worst_slack -min]"
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 2 > $::env(STA_PATHS)
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 2 >> $::env(STA_PATHS)
report_check_types -max_slew -max_capacitance -violators >> $::env(STA_PATHS)

source [file join [file dirname [info script]] derate.tcl]
record_derate

close $report
