#!/usr/bin/env tclsh
# Held differential top-plate voltage of the sampler bench, one value a period, and its SFDR
# reads $SIGNOFF_DIR/held.txt (time, TOPP - TOPN) written by the bench
source [file join [file dirname [file dirname [file normalize [info script]]]] scripts spectrum.tcl]

# record as set up in benches/sampler.sp
set period 50e-9
set first 130e-9
set count 64
set bin 19

set folder [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "."}]
if {[catch {
    set rows [spectrum::read_table [file join $folder held.txt] 2]
    set times {}
    for {set k 0} {$k < $count} {incr k} { lappend times [expr {$first + $k * $period}] }
    set held [spectrum::interpolate $rows $times]
    set sfdr [spectrum::sfdr_db $held $bin]
} message]} {
    puts stderr "sampler_sfdr: $message"
    exit 1
}
puts [format "sfdr_db = %.2f" $sfdr]
