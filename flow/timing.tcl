source [file join [file dirname [info script]] load_design.tcl]

set report [open $::env(REPORT) w]
puts $report "corner = $::env(CORNER)"
puts $report "liberty = [file tail $::env(LIB)]"

# worst setup and hold
foreach {kind delay} {setup max hold min} {
  set paths [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
  if { [llength $paths] == 0 } {
    puts "no $kind path found"
    exit 1
  }
  puts $report "${kind}_slack_ns = [format %.4f [get_property [lindex $paths 0] slack]]"
  report_checks -path_delay $delay -fields {slew cap fanout} -digits 3
}
report_checks -path_delay max -through [all_registers -fall_clock clk -edge_triggered -data_pins] -digits 3

# clock-to-output delay of each output, from the clk pin's edge that launches it;
# outputs that the design ties off have no path
set slowest -1
set slowest_port ""
set timed 0
foreach port [get_ports -filter "direction == output"] {
  set name [get_full_name $port]
  sta::redirect_string_begin
  report_checks -to $port -path_delay max -format full -digits 4
  set text [sta::redirect_string_end]
  if { ![regexp {([-0-9.]+)\s+clock clk \((rise|fall) edge\)} $text -> launch edge] } {
    continue
  }
  if { ![regexp {([-0-9.]+)\s+data arrival time} $text -> arrival] } {
    puts "no arrival time for $name"
    exit 1
  }
  incr timed
  set delay [expr {$arrival - $launch}]
  if { $delay > $slowest } {
    set slowest $delay
    set slowest_port $name
  }
}
if { $timed == 0 } {
  puts "no output has a timed path"
  exit 1
}
puts $report "timed_outputs = $timed"
puts $report "output_delay_ns = [format %.4f $slowest]"
puts $report "output_delay_port = $slowest_port"

# registers by their capturing edge
puts $report "falling_edge_registers = [llength [all_registers -fall_clock clk -edge_triggered]]"
puts $report "rising_edge_registers = [llength [all_registers -rise_clock clk -edge_triggered]]"
puts $report "registers = [llength [all_registers]]"

# electrical limits
set checks [file rootname $::env(REPORT)]_limits.rpt
foreach {name option} {slew -max_slew capacitance -max_capacitance fanout -max_fanout} {
  report_check_types $option -violators -verbose > $checks
  set stream [open $checks r]
  set count [regexp -all {VIOLATED} [read $stream]]
  close $stream
  puts $report "max_${name}_violations = $count"
}
report_check_types -max_slew -max_capacitance -max_fanout -verbose -max_count 3

# constraint gaps: unconstrained endpoints, unclocked registers, ports without delays, loops
set gaps 0
foreach error [sta::check_timing_cmd 1 1 1 1 1 1 1] {
  puts "check: [lindex $error 0]"
  foreach item [lrange $error 1 end] {
    puts "  [get_full_name $item]"
    incr gaps
  }
}
puts $report "constraint_gaps = $gaps"

# antenna rule on the routed nets
puts $report "antenna_violations = [check_antennas]"
puts $report "complete = 1"
close $report
