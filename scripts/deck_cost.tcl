#!/usr/bin/env tclsh
# Cost of a short whole-circuit deck under given simulator settings: 60 ns of reset,
# a TEST conversion at 0, conversions at +0.2 V and -0.13 V and a TEST conversion at
# one coarse step, written by converter::deck with the top bench's saved vectors.
# Prints the CPU seconds, the timepoints and where the small steps fall, and each
# conversion's codes and fine position, for comparing settings at each corner.
#
#   tclsh scripts/deck_cost.tcl NAME TRIM OPTIONS MAX_STEP
#
# in a run folder set up as for a command bench (SIGNOFF_DIR, SIGNOFF_VDD,
# SIGNOFF_HEADER, SIGNOFF_NETLIST); MAX_STEP "" keeps ngspice's default. With
# COST_REREAD=1 in the environment the run's files are read again and nothing is run.
set here [file dirname [file normalize [info script]]]
source [file join $here converter.tcl]
namespace import converter::fail

if {[llength $argv] != 4} { fail "usage: deck_cost.tcl NAME TRIM OPTIONS MAX_STEP" }
lassign $argv name trim options max_step
lassign [converter::bench_setup] folder vdd preamble
set converter::options $options
set converter::max_step $max_step

set lsb [expr {1.0 / 512}]
set levels [list 0.0 0.2 -0.13 [expr {16 * $lsb}]]
set tests {1 0 0 1}
set taps {}
for {set k 0} {$k < 24} {incr k} { lappend taps "v(xdut.xtdc.tap\[$k\])" }
set save [concat {v(xdut.sample) v(drdy) v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0)
    v(xdut.done) v(xdut.run) v(xdut.start) v(xdut.ct_out) v(xdut.topp) v(xdut.topn)} $taps]
set table [file join $folder $name.txt]
set steps [file join $folder $name.steps]
if {[catch {
    set deck [converter::deck $trim $levels $tests "" $save $table ""]
    # every accepted timepoint, before linearize puts the vectors on the output grid
    set deck [string map [list "\nrusage all\n" "\nrusage all\nwrdata $steps v(xdut.sample)\n"] $deck]
    set body "$preamble\n$deck"
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    if {[info exists ::env(COST_REREAD)] && $::env(COST_REREAD)} {
        set status 0
        set message ""
    } else {
        set handle [open $path w]
        puts $handle "* short deck $name, TRIM = $trim\n$body\n.end"
        close $handle
        set status [catch {exec /usr/bin/time -f "cpu_user %U cpu_sys %S wall %e" -o [file join $folder $name.time] \
            ngspice -b $path >& $log} message]
    }
    set handle [open $log]
    set text [read $handle]
    close $handle
    spice::check $log $name $status $message
} message]} { fail $message }

# run statistics
set handle [open [file join $folder $name.time]]
set timing [read $handle]
close $handle
regexp {cpu_user (\S+) cpu_sys (\S+) wall (\S+)} $timing -> user sys wall
set stats [dict create]
foreach key {{Transient timepoints} {Accepted timepoints} {Rejected timepoints} {Transient iterations}
        {Transient analysis time} {Transient load time} {Transient factor time} {Transient solve time}
        {Transient trunc time} {Circuit Equations}} {
    if {![regexp -line "^\\s*$key\\s*=\\s*(\\S+)" $text -> value]} { fail "$name: no '$key' in $log" }
    dict set stats $key $value
}

# step sizes: where they are smallest, against the edges of the PWL and pulse sources
set handle [open $steps]
set times {}
foreach line [split [read $handle] \n] {
    if {[string trim $line] ne ""} { lappend times [lindex $line 0] }
}
close $handle
set bins {1e-12 0 1e-11 0 5e-11 0 0.099e-9 0 0.101e-9 0 1 0}
set counts [dict create]
set sizes {}
set previous ""
foreach time $times {
    if {$previous ne ""} {
        set dt [expr {$time - $previous}]
        lappend sizes [list $previous $dt]
        foreach {limit count} $bins {
            if {$dt < $limit} { dict incr counts $limit; break }
        }
    }
    set previous $time
}
# breakpoints of the sources: clock edges, reset, TEST and level changes
set breaks {30e-9}
for {set n 0} {$n <= [llength $levels]} {incr n} {
    set edge [converter::edge $n]
    lappend breaks [expr {$edge - 0.05e-9}] [expr {$edge + 0.05e-9}] [expr {$edge + 24.95e-9}] [expr {$edge + 25.05e-9}]
    lappend breaks [expr {$edge + 20e-9}] [expr {$edge - 2e-9}]
}
set near 0
foreach pair $sizes {
    lassign $pair time dt
    foreach b $breaks {
        if {$time >= $b && $time < $b + 0.3e-9} { incr near; break }
    }
}
# points in each conversion's active span (SAMPLE low) and in tracking
set table_rows [converter::table $table [expr {[llength $save] + 1}]]
set active 0
set spans {}
for {set n 0} {$n < [llength $levels]} {incr n} {
    set edge [converter::edge $n]
    set fall [converter::crossing $table_rows 1 [expr {$vdd / 2}] fall $edge [expr {$edge + 5e-9}]]
    if {$fall eq ""} continue
    set rise [converter::crossing $table_rows 1 [expr {$vdd / 2}] rise $fall [converter::edge [expr {$n + 2}]]]
    if {$rise eq ""} { set rise [converter::edge [expr {$n + 1}]] }
    lappend spans $fall $rise
}
foreach time $times {
    foreach {from to} $spans {
        if {$time >= $from && $time < $to} { incr active; break }
    }
}

puts [format "%s: CPU %.1f s (user %.1f, sys %.1f, wall %.1f), analysis %.1f s, points %d, rejected %d, iterations %d (%.2f a point), equations %s" \
    $name [expr {$user + $sys}] $user $sys $wall [dict get $stats {Transient analysis time}] \
    [dict get $stats {Accepted timepoints}] [dict get $stats {Rejected timepoints}] [dict get $stats {Transient iterations}] \
    [expr {double([dict get $stats {Transient iterations}]) / [dict get $stats {Transient timepoints}]}] [dict get $stats {Circuit Equations}]]
puts [format "%s: load %.1f s, factor %.1f s, solve %.1f s, truncation %.1f s; %.1f ms a point" $name \
    [dict get $stats {Transient load time}] [dict get $stats {Transient factor time}] \
    [dict get $stats {Transient solve time}] [dict get $stats {Transient trunc time}] \
    [expr {1e3 * [dict get $stats {Transient analysis time}] / [dict get $stats {Transient timepoints}]}]]
puts "$name: steps < 1 ps [dict get [dict merge {1e-12 0} $counts] 1e-12], < 10 ps [dict get [dict merge {1e-11 0} $counts] 1e-11],\
 < 50 ps [dict get [dict merge {5e-11 0} $counts] 5e-11], < 99 ps [dict get [dict merge {0.099e-9 0} $counts] 0.099e-9],\
 0.1 ns [dict get [dict merge {0.101e-9 0} $counts] 0.101e-9], longer [dict get [dict merge {1 0} $counts] 1];\
 within 0.3 ns after a source edge $near; in conversions (SAMPLE low) $active of [llength $times]"

# codes and fine positions, read as the top bench reads them
set c_ct [converter::column $save v(xdut.ct_out)]
set c_run [converter::column $save v(xdut.run)]
set c_start [converter::column $save v(xdut.start)]
set c_tap0 [converter::column $save [lindex $taps 0]]
set half [expr {$vdd / 2}]
for {set n 0} {$n < [llength $levels]} {incr n} {
    set edge [converter::edge $n]
    set next [converter::edge [expr {$n + 1}]]
    set fall [converter::crossing $table_rows 1 $half fall $edge [expr {$edge + 5e-9}]]
    set row [converter::row_at $table_rows [expr {$next - 0.5e-9}]]
    if {[catch {
        set ready [codes::word [list [lindex $row 2]] $vdd]
        set coarse [codes::word [lrange $row 3 7] $vdd]
        set fine [codes::word [lrange $row 8 12] $vdd]
    } message]} {
        set ready "?"; set coarse "?"; set fine "?"
    }
    set position none
    # CT_OUT also moves during the SAR decisions: its rise is searched from RUN's
    set run [converter::crossing $table_rows $c_run $half rise $edge $next]
    set start [expr {$run eq "" ? "" : [converter::crossing $table_rows $c_start $half rise $run $next]}]
    set stop [expr {$run eq "" ? "" : [converter::crossing $table_rows $c_ct $half rise $run $next]}]
    if {$start ne "" && $stop ne ""} {
        set instants {}
        for {set k 0} {$k < 24} {incr k} {
            set tap [converter::crossing $table_rows [expr {$c_tap0 + $k}] $half rise $start $next]
            if {$tap eq ""} break
            lappend instants $tap
        }
        if {[llength $instants] == 24 && ![catch {codes::fine_position $stop $instants} value]} {
            set position [format %.3f $value]
        }
    }
    puts [format "%s: conversion %d: input %+.5f V TEST %d, sampled %s, DRDY %s, C = %s, F = %s, position %s" $name $n \
        [lindex $levels $n] [lindex $tests $n] [expr {$fall eq "" ? "none" : [format %.3f [expr {$fall * 1e9}]]}] \
        $ready $coarse $fine $position]
}
