#!/usr/bin/env tclsh
# thrumel_ctrl through the kit's stock OpenROAD flow in build/flow, then its route and slack figures

set root [file normalize [file join [file dirname [info script]] ..]]
set flow_home $::env(FLOW_HOME)
set work [file join $root build flow]
set base [file join $work results ihp-sg13g2 thrumel_ctrl base]
set reports [file join $work reports ihp-sg13g2 thrumel_ctrl base]

# fresh run folder
file mkdir $work
foreach dir {logs objects reports results} {
  file delete -force [file join $work $dir]
}
cd $work

set make [list make -f $flow_home/Makefile DESIGN_CONFIG=$root/flow/config.mk WORK_HOME=$work NUM_CORES=2]
if {[catch {exec {*}$make >& [file join $work flow.log]} message]} {
  puts stderr "flow failed, see [file join $work flow.log]"
  exit 2
}

set env(THRUMEL_RESULTS) $base
set env(THRUMEL_REPORTS) $reports
set env(THRUMEL_SDC) [file join $root flow constraint.sdc]
if {[catch {exec openroad -exit -no_init [file join $root flow report.tcl] 2>@ stderr} output]} {
  puts stderr "report failed: $output"
  exit 2
}

set figures [lsearch -all -inline -regexp [split $output \n] {^(route_violations|worst_slack_ns) = }]
if {[llength $figures] != 2} {
  puts stderr "flow figures missing"
  exit 2
}
puts [join $figures \n]
