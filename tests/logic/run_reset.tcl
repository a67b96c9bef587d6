#!/usr/bin/env tclsh
# Reset test of the control logic in Icarus: prints reset_unknowns = N

set root [file normalize [file join [file dirname [info script]] .. ..]]
cd $root
set run build/logic/reset
file mkdir $run

if {[catch {exec iverilog -g2012 -o $run/thrumel_reset_tb.vvp rtl/thrumel_ctrl.sv \
              tests/logic/thrumel_reset_tb.sv 2>@ stderr} message]} {
  puts stderr "compile failed: $message"
  exit 2
}
if {[catch {exec vvp -n $run/thrumel_reset_tb.vvp 2>@ stderr} output]} {
  puts stderr "simulation failed: $output"
  exit 2
}

set figures [lsearch -all -inline -regexp [split $output \n] {^reset_unknowns = [0-9]+$}]
if {[llength $figures] != 1} {
  puts stderr "no unknown count in the simulation's output"
  exit 2
}
puts [lindex $figures 0]
