#!/usr/bin/env tclsh
# Coarse steps on transistors: the whole converter, comparator and logic in the loop,
# converts inputs just past coarse thresholds, and the residue left on the top plates
# when PRE rises is held to its ideal [0, 16) LSB. Two decks run at once: inputs
# 1 mV past the MSB threshold, each after a 16-LSB step; and inputs 0.5 and
# 5 mV past the B2 and B3 thresholds on the side that the preamp must recover
# towards after the MSB and 4C steps (design review V1).
set here [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
source [file join $here converter.tcl]
namespace import converter::fail

lassign [converter::bench_setup] folder vdd preamble

set lsb [expr {1.0 / 512}]
set step [expr {16 * $lsb}]

# the residue does not depend on the trim; TRIM 22 is the ramp's nominal code
set trim 22
set decks [dict create]
set levels {0.0}
set past 1e-3
lappend levels [expr {$past + $step}] $past [expr {-$past - $step}] [expr {-$past}]
dict set decks msb $levels
# B2 threshold at +128 LSB: after the MSB step the preamp comes from a large positive
# difference, so the hard inputs lie just below it; B3 at +64 LSB: after the 4C step
# on the N side it comes from a negative one, so they lie just above
set b2 [expr {128 * $lsb}]
set b3 [expr {64 * $lsb}]
dict set decks b23 [list 0.0 [expr {$b2 - 0.5e-3}] [expr {$b2 - 5e-3}] [expr {$b3 + 0.5e-3}] [expr {$b3 + 5e-3}]]

set save {v(xdut.sample) v(xdut.pre) v(xdut.topp) v(xdut.topn) v(vref) v(xdut.latch_clk) v(xdut.xdp.b3) v(xdut.xdn.b3)}
if {[catch {
    # the DLL's lock point at this corner, where every deck starts its loop
    set locks [converter::locks $folder [list [list lock_corner $preamble "at this corner"]]]
    set ic [converter::lock_ic [dict get $locks lock_corner] xdut.xtdc]
    set channels {}
    dict for {name levels} $decks {
        set deck [converter::deck $trim $levels [lrepeat [llength $levels] 0] "" $save [file join $folder $name.txt] $ic]
        dict set channels $name [spice::start $folder $name "coarse steps with comparator and logic in the loop, $name" "$preamble\n$deck"]
    }
    set tables {}
    dict for {name channel} $channels {
        spice::finish $folder $name $channel
        dict set tables $name [converter::table [file join $folder $name.txt] 9]
    }
} message]} { fail $message }

# residue of each conversion against its ideal, in LSB
set worst 0.0
set droop 0.0
set settle 0.0
dict for {name levels} $decks {
    set rows [dict get $tables $name]
    for {set n 1} {$n < [llength $levels]} {incr n} {
        set edge [converter::edge $n]
        set next [converter::edge [expr {$n + 1}]]
        set level [lindex $levels $n]
        set sampled [converter::crossing $rows 1 [expr {$vdd / 2}] fall $edge [expr {$edge + 5e-9}]]
        set pre [converter::crossing $rows 2 [expr {$vdd / 2}] rise $edge $next]
        if {$sampled eq "" || $pre eq ""} { fail "$name conversion $n: no SAMPLE fall or PRE rise" }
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
        puts stderr [format "%s conversion %2d: input %+8.3f mV, residue %6.2f LSB" $name $n [expr {$level * 1e3}] $residue]
    }
}

puts [format "coarse_step_error_mv = %.3f" [expr {$worst * $lsb * 1e3}]]
puts [format "vref_droop_mv = %.3f" [expr {$droop * 1e3}]]
puts [format "bottom_settle_mv = %.3f" [expr {$settle * 1e3}]]
