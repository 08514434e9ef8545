proc fail {message} {
  puts "path error: $message"
  exit 1
}

foreach name {PATHS_LIBERTY PATHS_VERILOG PATHS_SLEW PATHS_LOAD} {
  if {![info exists ::env($name)] || $::env($name) eq ""} {
    fail "$name is not set"
  }
}

# design
if {[catch {read_liberty $::env(PATHS_LIBERTY)} message]} {
  fail $message
}
if {[catch {read_verilog $::env(PATHS_VERILOG)} message]} {
  fail $message
}
if {[catch {link_design chain} message]} {
  fail $message
}

# side inputs
# OpenSTA disables every conditional arc whose `when` is false under these
# constants, so a21oi_2 is timed on the arc of the held side state.
set_case_analysis 1 [get_ports one]
set_case_analysis 0 [get_ports zero]

# boundary
# the command units are those of the Liberty just read
set_input_transition [sta::time_sta_ui $::env(PATHS_SLEW)] [get_ports in]
set_load [sta::capacitance_sta_ui $::env(PATHS_LOAD)] [get_ports out]

# path delays
foreach edge {rise fall} {
  set ends [find_timing_paths -unconstrained -path_delay max \
    -${edge}_from [get_ports in] -to [get_ports out]]
  if {[llength $ends] != 1} {
    fail "[llength $ends] paths for the $edge edge from in to out"
  }
  set end [lindex $ends 0]
  puts [format "path %s %.6e" $edge [$end data_arrival_time]]
}
