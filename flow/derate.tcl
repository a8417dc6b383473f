# Derate in effect on the worst ck750 setup path

# Delay of the data pins of one path, from its first point to its last
proc segment {path_end} {
  set points [get_property $path_end points]
  set first [get_property [lindex $points 0] arrival]
  set last [get_property [lindex $points end] arrival]
  return [expr {$last - $first}]
}

# The same pins timed again, early or late
proc retime {pins min_max} {
  set through {}
  foreach pin [lrange $pins 0 end-1] {
    lappend through -through $pin
  }
  set found [find_timing_paths -path_delay $min_max {*}$through -to [lindex $pins end]]
  if {[llength $found] != 1} {
    error "the path through [llength $pins] pins was not found again"
  }
  return [segment [lindex $found 0]]
}

# Derate in effect: the worst ck750 setup path's data delay, late and early, with the
# constraints' derates and with none
proc record_derate {} {
  set worst [lindex [find_timing_paths -path_delay max -path_group ck750] 0]
  set pins {}
  foreach point [get_property $worst points] {
    lappend pins [get_property $point pin]
  }
  set late [retime $pins max]
  set early [retime $pins min]
  unset_timing_derate
  set late_bare [retime $pins max]
  set early_bare [retime $pins min]
  record "derate path [get_full_name [lindex $pins 0]] to [get_full_name [lindex $pins end]] points [llength $pins]"
  record "derate late [expr {$late / $late_bare}] early [expr {$early / $early_bare}]"
}
