#!/usr/bin/env tclsh
# Fine range ends on transistors: TEST conversions 8 LSB below zero must give F = 0
# (underflow) and 21 LSB above it F = 24 (overflow), never a folded code. The trim
# is the tester's, found at 1.2 V and 27 C with this corner's process as in the top
# bench, and the conversions run at the corner's own supply and temperature.
set here [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
source [file join $here converter.tcl]
namespace import converter::fail

lassign [converter::bench_setup] folder vdd preamble
set at_test [converter::at_test $preamble]

# the DLL's lock points at test and at this corner, then the trim search at test
if {[catch {
    set locks [converter::test_locks $folder $at_test $preamble $vdd]
    puts stderr "DLL lock points: $locks"
    lassign [converter::trim_search $folder $at_test [converter::lock_ic [dict get $locks lock_test] xtdc] {puts stderr}] trim gain
} message]} { fail $message }

set lsb [expr {1.0 / 512}]
set levels [list 0.0 [expr {-8 * $lsb}] [expr {21 * $lsb}]]
set save {v(drdy) v(f4) v(f3) v(f2) v(f1) v(f0)}
if {[catch {
    set deck [converter::deck $trim $levels {1 1 1} "" $save [file join $folder range.txt] \
        [converter::lock_ic [dict get $locks lock_corner] xdut.xtdc]]
    spice::run $folder range "TEST conversions beyond both ends of the fine range, TRIM = $trim" "$preamble\n$deck"
    set rows [converter::table [file join $folder range.txt] 7]
    set fine {}
    for {set n 1} {$n <= 2} {incr n} {
        set row [converter::row_at $rows [expr {[converter::edge [expr {$n + 1}]] - 0.5e-9}]]
        if {![codes::word [list [lindex $row 1]] $vdd]} { fail "conversion $n did not finish" }
        lappend fine [codes::word [lrange $row 2 6] $vdd]
    }
} message]} { fail $message }

puts "trim_code = $trim"
puts [format "gain_g = %.4f" $gain]
puts "f_under = [lindex $fine 0]"
puts "f_over = [lindex $fine 1]"
puts "vlock_test_v = [dict get $locks lock_test]"
puts "vlock_v = [dict get $locks lock_corner]"
