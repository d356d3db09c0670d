# routed design, both corners, the project's own SDC

define_corners {*}$::env(CORNERS)
foreach corner $::env(CORNERS) {
  foreach lib $::env([string toupper $corner]_LIB_FILES) {
    read_liberty -corner $corner $lib
  }
}
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]
foreach corner $::env(CORNERS) {
  read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

proc ns {time} {
  return [sta::format_time $time 4]
}

proc worst_slack {min_max} {
  set worst ""
  foreach corner $::env(CORNERS) {
    set path_ends [find_timing_paths -path_delay $min_max -corner $corner -sort_by_slack]
    if {[llength $path_ends] == 0} {
      error "no $min_max paths at corner $corner"
    }
    set slack [ns [[lindex $path_ends 0] slack]]
    puts "worst $min_max slack at $corner: $slack ns"
    if {$worst eq "" || $slack < $worst} {
      set worst $slack
    }
  }
  return $worst
}

# clock to output, from the launching CLKD edge
proc output_arrival {min_max corner} {
  set path_ends [find_timing_paths -path_delay $min_max -corner $corner \
    -to [all_outputs] -group_path_count 1000 -endpoint_path_count 4]
  if {[llength $path_ends] == 0} {
    error "no output paths at corner $corner"
  }
  set extreme ""
  foreach path_end $path_ends {
    set arrival [ns [$path_end data_arrival_time]]
    if {$extreme eq ""
        || ($min_max eq "max" && $arrival > $extreme)
        || ($min_max eq "min" && $arrival < $extreme)} {
      set extreme $arrival
      set port [get_full_name [$path_end pin]]
    }
  }
  puts "$min_max clock to output at $corner: $extreme ns at $port"
  return $extreme
}

report_checks -path_delay max -format full_clock_expanded -group_path_count 3
report_checks -path_delay min -format full_clock_expanded -group_path_count 3
check_setup -verbose

set figures [dict create]
dict set figures setup_slack_ns [worst_slack max]
dict set figures hold_slack_ns [worst_slack min]

set unconstrained 0
foreach problem [sta::check_timing_cmd 0 0 0 0 1 0 0] {
  incr unconstrained [expr {[llength $problem] - 1}]
}
dict set figures unconstrained_endpoints $unconstrained

dict set figures clk_to_out_ns [output_arrival max slow]
dict set figures clk_to_out_min_ns [output_arrival min fast]

set partial $::env(ABORD_FIGURES).partial
set stream [open $partial w]
dict for {name value} $figures {
  puts $stream "$name = $value"
}
close $stream
file rename -force $partial $::env(ABORD_FIGURES)
