proc fail {message} {
  puts "link error: $message"
  exit 1
}

foreach name {LINK_LIBERTY LINK_VERILOG LINK_TOP LINK_SLEW LINK_LOAD LINK_SDF} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}

# design
if {[catch {read_liberty $::env(LINK_LIBERTY)} message]} {
  fail $message
}
if {[catch {read_verilog $::env(LINK_VERILOG)} message]} {
  fail $message
}
if {[catch {link_design $::env(LINK_TOP)} message]} {
  fail $message
}

# boundary
# Delays are printed in ps with six decimals, finer than the SDF's last digit,
# so the comparison is limited by the SDF alone.
set_cmd_units -time ps -capacitance fF
set_input_transition [expr {$::env(LINK_SLEW) * 1e12}] [all_inputs]
set_load [expr {$::env(LINK_LOAD) * 1e15}] [all_outputs]

# worst path
set ends [find_timing_paths -unconstrained -path_delay max]
if {[llength $ends] != 1} {
  fail "[llength $ends] worst paths"
}
set end [lindex $ends 0]
set pins [[$end path] pins]
puts [format "worst %s %s %.6f ps" [get_full_name [lindex $pins end]] [get_full_name [lindex $pins 0]] \
  [expr {[$end data_arrival_time] * 1e12}]]

# compared arc
# The pins run from the endpoint back. The stage nearest the endpoint whose input
# has one timing group to its output is taken, so that the SDF holds exactly one
# IOPATH for it whatever its condition.
set edge {}
for {set index 0} {$index + 1 < [llength $pins]} {incr index} {
  set to [lindex $pins $index]
  set from [lindex $pins [expr {$index + 1}]]
  if {[$to is_top_level_port] || [$from is_top_level_port]} {
    continue
  }
  if {[get_full_name [$to instance]] ne [get_full_name [$from instance]]} {
    continue
  }
  set edges [get_timing_edges -from $from -to $to]
  if {[llength $edges] == 1} {
    set edge [lindex $edges 0]
    break
  }
}
if {$edge eq {}} {
  fail "no stage of the worst path has a single timing group"
}
puts [format "arc %s %s %s" [get_full_name [$to instance]] \
  [get_property $from lib_pin_name] [get_property $to lib_pin_name]]

proc arc_delays {word edge} {
  foreach transition {rise fall} {
    puts "$word $transition [get_property $edge delay_max_$transition] ps"
  }
}
arc_delays delay $edge

# sdf
write_sdf -no_timestamp -no_version -digits 6 $::env(LINK_SDF)
if {[catch {read_sdf $::env(LINK_SDF)} message]} {
  fail $message
}
arc_delays annotated $edge
puts "annotation begin"
report_annotated_delay
puts "annotation end"
