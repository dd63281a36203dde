set results $::env(RESULTS_DIR)
set corners $::env(CORNERS)

read_db $results/6_final.odb
define_corners {*}$corners
foreach corner $corners {
  foreach file $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $file
  }
}
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# the flow extracts one spef, at nominal rc
foreach corner $corners {
  read_spef -corner $corner $results/6_final.spef
}

# path reports
foreach corner $corners {
  puts "corner $corner"
  report_checks -path_delay max -scenes $corner -fields {slew capacitance} -digits 3
  report_checks -path_delay min -scenes $corner -fields {slew capacitance} -digits 3
}
check_setup -verbose

# a path end is freed by the next search, so read it before searching again
proc worst {corner delay args} {
  set paths [find_timing_paths -path_delay $delay -scenes $corner {*}$args]
  if { [llength $paths] == 0 } {
    error "no $delay path in corner $corner $args"
  }
  return [lindex $paths 0]
}

proc start_delay {path} {
  return [get_property [lindex [get_property $path points] 0] arrival]
}

# worst slack over the corners
set setup {}
set hold {}
foreach corner $corners {
  lappend setup [get_property [worst $corner max] slack]
  lappend hold [get_property [worst $corner min] slack]
}
puts "FIGURE setup_slack_ns [tcl::mathfunc::min {*}$setup]"
puts "FIGURE hold_slack_ns [tcl::mathfunc::min {*}$hold]"

# level window at the shaper's clk pin
set period [get_property [get_clocks clk] period]
set level_setup {}
set level_hold {}
foreach corner $corners {
  set path [worst $corner max -from [get_ports {level[*]}]]
  lappend level_setup [expr {$period - [start_delay $path] - [get_property $path slack]}]
  set path [worst $corner min -from [get_ports {level[*]}]]
  lappend level_hold [expr {[start_delay $path] - [get_property $path slack]}]
}
puts "FIGURE level_setup_ns [tcl::mathfunc::max {*}$level_setup]"
puts "FIGURE level_hold_ns [tcl::mathfunc::max {*}$level_hold]"
