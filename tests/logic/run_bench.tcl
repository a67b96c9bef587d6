#!/usr/bin/env tclsh
# Control logic around the real-number model in Icarus: prints failures = N

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set run build/logic/bench
file mkdir $run

set sources [concat \
  [lmap block {codes sampler cdac comparator ramp tdc model} {file join model thrumel_$block.sv}] \
  rtl/thrumel_ctrl.sv tests/logic/thrumel_tb.sv]

if {[catch {exec iverilog -g2012 -o $run/thrumel_tb.vvp {*}$sources 2>@ stderr} message]} {
  puts stderr "compile failed: $message"
  exit 2
}
if {[catch {exec vvp -n $run/thrumel_tb.vvp 2>@ stderr} output]} {
  puts stderr "simulation failed: $output"
  exit 2
}

# exactly one figure line from the bench
set figures [lsearch -all -inline -regexp [split $output \n] {^failures = [0-9]+$}]
if {[llength $figures] != 1} {
  puts stderr "no failure count in the simulation's output"
  exit 2
}
puts [lindex $figures 0]
