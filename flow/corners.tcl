# worst slacks of the routed decimator at each corner
define_corners slow fast
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(RESULTS)/6_final.sdc
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

set report [open $::env(REPORT) w]
foreach corner {slow fast} {
  foreach {check delay} {setup max hold min} {
    set worst 1e30
    foreach path [find_timing_paths -path_delay $delay -scenes $corner -group_path_count 1] {
      set worst [expr { min($worst, [get_property $path slack]) }]
    }
    puts $report "$corner $check $worst"
  }
}
close $report

# the worst paths, for the reader
foreach corner {slow fast} {
  report_checks -path_delay max -scenes $corner -format full_clock_expanded
  report_checks -path_delay min -scenes $corner -format full_clock_expanded
}
