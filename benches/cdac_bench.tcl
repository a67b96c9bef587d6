#!/usr/bin/env tclsh
# Coarse steps on transistors: the whole converter, comparator and logic in the loop,
# converts inputs 1 mV past coarse thresholds, each after a 16-LSB step, and the
# residue left on the top plates when PRE rises is held to its ideal [0, 16) LSB.
set here [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
source [file join $here spice.tcl]
source [file join $here codes.tcl]
source [file join $here converter.tcl]

proc fail {message} {
    puts stderr "cdac_bench: $message"
    exit 1
}

lassign [converter::bench_setup cdac_bench] folder vdd preamble

set lsb [expr {1.0 / 512}]
set step [expr {16 * $lsb}]
set past 1e-3

# the MSB threshold, which the largest step and the largest kicks decide
set thresholds [list 0.0]
set levels {0.0}
foreach threshold $thresholds {
    lappend levels [expr {$threshold + $past + $step}] [expr {$threshold + $past}] \
        [expr {$threshold - $past - $step}] [expr {$threshold - $past}]
}
set tests [lrepeat [llength $levels] 0]
set count [llength $levels]

set save {v(xdut.sample) v(xdut.pre) v(xdut.topp) v(xdut.topn) v(vref) v(xdut.latch_clk) v(xdut.xdp.b3) v(xdut.xdn.b3)}
if {[catch {
    set deck [converter::deck 8 $levels $tests "" $save [file join $folder steps.txt] ""]
    spice::run $folder cdac "coarse steps with comparator and logic in the loop" "$preamble\n$deck"
    set rows [converter::table [file join $folder steps.txt] 9]
} message]} { fail $message }

# residue of each conversion against its ideal, in LSB
set worst 0.0
set droop 0.0
set settle 0.0
for {set n 1} {$n < $count} {incr n} {
    set edge [converter::edge $n]
    set next [converter::edge [expr {$n + 1}]]
    set level [lindex $levels $n]
    set sampled [converter::crossing $rows 1 [expr {$vdd / 2}] fall $edge [expr {$edge + 5e-9}]]
    set pre [converter::crossing $rows 2 [expr {$vdd / 2}] rise $edge $next]
    if {$sampled eq "" || $pre eq ""} { fail "conversion $n: no SAMPLE fall or PRE rise" }
    set before [converter::row_at $rows [expr {$sampled - 0.2e-9}]]
    # bottom plates back at VREF at the end of tracking (R8)
    foreach column {7 8} {
        set error [expr {abs([lindex $before $column] - [lindex $before 5])}]
        if {$error > $settle} { set settle $error }
    }
    set row [converter::row_at $rows [expr {$pre - 0.1e-9}]]
    set residue [expr {([lindex $row 3] - [lindex $row 4]) / $lsb}]
    set excursion [expr {$residue < 0 ? -$residue : ($residue >= 16 ? $residue - 16 : 0.0)}]
    if {$excursion > $worst} { set worst $excursion }
    # reference droop during the decisions (R12)
    foreach candidate $rows {
        set time [lindex $candidate 0]
        if {$time < $sampled} continue
        if {$time > $pre} break
        set sag [expr {[lindex $before 5] - [lindex $candidate 5]}]
        if {$sag > $droop} { set droop $sag }
    }
    puts stderr [format "conversion %2d: input %+8.3f mV, residue %6.2f LSB" $n [expr {$level * 1e3}] $residue]
}

puts [format "coarse_step_error_mv = %.3f" [expr {$worst * $lsb * 1e3}]]
puts [format "vref_droop_mv = %.3f" [expr {$droop * 1e3}]]
puts [format "bottom_settle_mv = %.3f" [expr {$settle * 1e3}]]
