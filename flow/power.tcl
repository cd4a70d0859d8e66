source [file join [file dirname [info script]] load_design.tcl]

read_vcd -scope power_tb/dut $::env(VCD)
report_activity_annotation
report_power -digits 6

# design_power gives internal, switching, leakage and total, in W
set power [lrange [sta::design_power [sta::cmd_scene]] 0 3]
set report [open $::env(REPORT) w]
puts $report "liberty = [file tail $::env(LIB)]"
puts $report "vcd = [file tail $::env(VCD)]"
foreach name {internal switching leakage total} value $power {
  puts $report "${name}_power_w = [format %.6e $value]"
}
puts $report "complete = 1"
close $report
