#!/usr/bin/env tclsh
# Fine range ends on transistors: TEST conversions 8 LSB below zero must give F = 0
# (underflow) and 21 LSB above it F = 24 (overflow), never a folded code.
set here [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
source [file join $here spice.tcl]
source [file join $here codes.tcl]
source [file join $here converter.tcl]

proc fail {message} {
    puts stderr "range_bench: $message"
    exit 1
}

lassign [converter::bench_setup range_bench] folder vdd preamble

set lsb [expr {1.0 / 512}]
set levels [list 0.0 [expr {-8 * $lsb}] [expr {21 * $lsb}]]
set save {v(drdy) v(f4) v(f3) v(f2) v(f1) v(f0)}
if {[catch {
    set deck [converter::deck 8 $levels {1 1 1} "" $save [file join $folder range.txt] ""]
    spice::run $folder range "TEST conversions beyond both ends of the fine range" "$preamble\n$deck"
    set rows [converter::table [file join $folder range.txt] 7]
    set fine {}
    for {set n 1} {$n <= 2} {incr n} {
        set row [converter::row_at $rows [expr {[converter::edge [expr {$n + 1}]] - 0.5e-9}]]
        if {![codes::word [list [lindex $row 1]] $vdd]} { fail "conversion $n did not finish" }
        lappend fine [codes::word [lrange $row 2 6] $vdd]
    }
} message]} { fail $message }

puts "f_under = [lindex $fine 0]"
puts "f_over = [lindex $fine 1]"
