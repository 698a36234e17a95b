# worst slack of each path group, by corner
proc report_group_slacks { filename } {
  set out [open $filename w]
  foreach corner $::env(CORNERS) {
    foreach delay {max min} {
      set ends [find_timing_paths -corner $corner -path_delay $delay -group_path_count 1 -endpoint_path_count 1]
      if {[llength $ends] == 0} {
        puts $out "corner $corner $delay none"
      }
      foreach end $ends {
        set slack [sta::format_time [$end slack] 4]
        puts $out "corner $corner $delay slack $slack endpoint [get_full_name [[$end path] pin]]"
      }
    }
  }
  close $out
}

# every path between the two clocks, by endpoint, and whether an exception bounds it
proc report_crossings { filename } {
  set out [open $filename w]
  foreach {from to} {clk_reg clk_upd clk_upd clk_reg} {
    foreach corner $::env(CORNERS) {
      set ends [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay max \
        -corner $corner -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint]
      set bounded 0
      set ordinary 0
      foreach end $ends {
        if {[$end is_path_delay]} {
          incr bounded
        } else {
          incr ordinary
          puts $out "ordinary $from $to $corner [get_full_name [[$end path] pin]]"
        }
      }
      set holds [find_timing_paths -from [get_clocks $from] -to [get_clocks $to] -path_delay min \
        -corner $corner -group_path_count 100000 -endpoint_path_count 1 -unique_paths_to_endpoint]
      puts $out "crossing $from $to $corner endpoints [llength $ends] bounded $bounded ordinary $ordinary hold_checks [llength $holds]"
    }
  }
  close $out

  foreach {from to} {clk_reg clk_upd clk_upd clk_reg} {
    foreach corner $::env(CORNERS) {
      report_checks -from [get_clocks $from] -to [get_clocks $to] -path_delay max -corner $corner \
        -format full_clock_expanded >> $filename
    }
  }
}

report_group_slacks $::env(REPORTS_DIR)/6_slacks.rpt
report_crossings $::env(REPORTS_DIR)/6_crossings.rpt
