# Route and timing figures of the routed thrumel_ctrl (openroad -exit), from the flow's results

set results $::env(THRUMEL_RESULTS)
set reports $::env(THRUMEL_REPORTS)
set lib_dir $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

foreach needed [list $results/6_final.odb $results/6_final.spef $reports/5_route_drc.rpt] {
  if {![file exists $needed]} {
    puts stderr "missing $needed"
    exit 2
  }
}

# routing DRC: one 'violation type' entry a marker
set drc 0
set stream [open $reports/5_route_drc.rpt]
foreach line [split [read $stream] \n] {
  if {[string match "*violation type*" $line]} { incr drc }
}
close $stream

read_db $results/6_final.odb
define_corners slow fast
read_liberty -corner slow $lib_dir/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $lib_dir/sg13g2_stdcell_fast_1p32V_m40C.lib
read_sdc $::env(THRUMEL_SDC)
read_spef -corner slow $results/6_final.spef
read_spef -corner fast $results/6_final.spef
set_propagated_clock [all_clocks]

set antenna_nets [check_antennas]

# every endpoint must be timed
check_setup -unconstrained_endpoints -multiple_clock -no_clock -loops

# worst of setup and hold at both corners
set worst 1e30
foreach corner {slow fast} {
  foreach kind {max min} {
    set slack [worst_slack -corner $corner -$kind]
    puts stderr [format "%s %s slack %.3f ns" $corner [expr {$kind eq "max" ? "setup" : "hold"}] $slack]
    if {$slack < $worst} { set worst $slack }
  }
}
report_checks -path_delay max -corner slow -format full_clock_expanded -digits 3 > $reports/thrumel_slow_setup.rpt
report_checks -path_delay min -corner fast -format full_clock_expanded -digits 3 > $reports/thrumel_fast_hold.rpt

puts "route_violations = [expr {$drc + $antenna_nets}]"
puts [format "worst_slack_ns = %.3f" $worst]
