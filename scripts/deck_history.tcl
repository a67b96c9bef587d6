#!/usr/bin/env tclsh
# Conversion-to-conversion memory: a whole-circuit deck of the given conversions
# (60 ns of reset first, as in every whole-circuit deck), written by converter::deck.
# Prints each conversion's codes and fine position, read as the top bench reads
# them, and the nodes that can carry state from one conversion into the next, at
# SAMPLE's fall and just before PRE: the ramp's outputs, its caps and reset level,
# its bias, VREF, the top plates.
#
#   tclsh scripts/deck_history.tcl NAME TRIM LEVELS TESTS
#
# LEVELS are the differential inputs (V), TESTS the TEST pin of each conversion, both
# Tcl lists; run in a run folder set up as for a command bench (SIGNOFF_DIR,
# SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST). With HISTORY_VLOCK set to a lock point
# (V) the TDC's loop starts there, as in the top and range benches; with HISTORY_REREAD=1
# in the environment the run's table is read again and nothing is run.
set here [file dirname [file normalize [info script]]]
source [file join $here converter.tcl]
namespace import converter::fail

if {[llength $argv] != 4} { fail "usage: deck_history.tcl NAME TRIM LEVELS TESTS" }
lassign $argv name trim levels tests
lassign [converter::bench_setup] folder vdd preamble

set taps {}
for {set k 0} {$k < 24} {incr k} { lappend taps "v(xdut.xtdc.tap\[$k\])" }
# candidate nodes, each printed at SAMPLE's fall and just before PRE
set nodes {v(xdut.rampp) v(xdut.rampn) v(xdut.xramp.cp) v(xdut.xramp.cn) v(xdut.xramp.vrn)
    v(xdut.xramp.dp) v(xdut.xramp.dn) v(vref) v(xdut.xramp.nb) v(xdut.xramp.pg) v(xdut.xramp.vcp)
    v(xdut.xramp.vcn) v(xdut.ib_tdc) v(xdut.ib_cmp)}
set save [concat {v(xdut.sample) v(drdy) v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0)
    v(xdut.done) v(xdut.run) v(xdut.start) v(xdut.ct_out) v(xdut.topp) v(xdut.topn) v(xdut.pre)} $taps $nodes]
set table [file join $folder $name.txt]
set extra ""
if {[info exists ::env(HISTORY_VLOCK)]} { set extra [converter::lock_ic $::env(HISTORY_VLOCK) xdut.xtdc] }
if {[catch {
    set deck [converter::deck $trim $levels $tests "" $save $table $extra]
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    if {[info exists ::env(HISTORY_REREAD)] && $::env(HISTORY_REREAD)} {
        set status 0
        set message ""
    } else {
        set handle [open $path w]
        puts $handle "* history deck $name, TRIM = $trim\n$preamble\n$deck\n.end"
        close $handle
        set status [catch {exec /usr/bin/time -f "cpu_user %U cpu_sys %S wall %e" -o [file join $folder $name.time] \
            ngspice -b $path >& $log} message]
    }
    spice::check $log $name $status $message
} message]} { fail $message }

set handle [open [file join $folder $name.time]]
regexp {cpu_user (\S+) cpu_sys (\S+) wall (\S+)} [read $handle] -> user sys wall
close $handle
puts [format "%s: CPU %.1f s (wall %.1f)" $name [expr {$user + $sys}] $wall]

set rows [converter::table $table [expr {[llength $save] + 1}]]
set half [expr {$vdd / 2}]
set c_sample [converter::column $save v(xdut.sample)]
set c_ct [converter::column $save v(xdut.ct_out)]
set c_run [converter::column $save v(xdut.run)]
set c_pre [converter::column $save v(xdut.pre)]
set c_start [converter::column $save v(xdut.start)]
set c_tap0 [converter::column $save [lindex $taps 0]]
set c_topp [converter::column $save v(xdut.topp)]
set c_topn [converter::column $save v(xdut.topn)]
for {set n 0} {$n < [llength $levels]} {incr n} {
    set edge [converter::edge $n]
    set next [converter::edge [expr {$n + 1}]]
    set fall [converter::crossing $rows $c_sample $half fall $edge [expr {$edge + 5e-9}]]
    set row [converter::row_at $rows [expr {$next - 0.5e-9}]]
    if {[catch {
        set ready [codes::word [list [lindex $row 2]] $vdd]
        set coarse [codes::word [lrange $row 3 7] $vdd]
        set fine [codes::word [lrange $row 8 12] $vdd]
    }]} { set ready "?"; set coarse "?"; set fine "?" }
    set position none
    set pre [converter::crossing $rows $c_pre $half rise $edge $next]
    set run [converter::crossing $rows $c_run $half rise $edge $next]
    set start [expr {$run eq "" ? "" : [converter::crossing $rows $c_start $half rise $run $next]}]
    set stop [expr {$run eq "" ? "" : [converter::crossing $rows $c_ct $half rise $run $next]}]
    if {$start ne "" && $stop ne ""} {
        set instants {}
        for {set k 0} {$k < 24} {incr k} {
            set tap [converter::crossing $rows [expr {$c_tap0 + $k}] $half rise $start $next]
            if {$tap eq ""} break
            lappend instants $tap
        }
        if {[llength $instants] == 24 && ![catch {codes::fine_position $stop $instants} value]} {
            set position [format %.3f $value]
        }
    }
    # the previous conversion's end: SAMPLE's rise before this edge
    set back [converter::crossing $rows $c_sample $half rise [expr {$edge - $converter::period}] $edge]
    puts [format "%s: conversion %d: input %+.5f V TEST %d, tracked %s ns, sampled %s, PRE %s, RUN %s, DRDY %s, C = %s, F = %s, position %s" \
        $name $n [lindex $levels $n] [lindex $tests $n] \
        [expr {$back eq "" || $fall eq "" ? "?" : [format %.2f [expr {($fall - $back) * 1e9}]]}] \
        [expr {$fall eq "" ? "none" : [format %.3f [expr {$fall * 1e9}]]}] \
        [expr {$pre eq "" ? "none" : [format %.3f [expr {$pre * 1e9}]]}] \
        [expr {$run eq "" ? "none" : [format %.3f [expr {$run * 1e9}]]}] \
        $ready $coarse $fine $position]
    if {$fall eq "" || $pre eq "" || $run eq ""} continue
    set at_fall [converter::row_at $rows $fall]
    set at_pre [converter::row_at $rows [expr {$pre - 0.1e-9}]]
    set at_run [converter::row_at $rows [expr {$run - 0.1e-9}]]
    puts [format "%s:   top plates (mV): at SAMPLE's fall %.3f, before PRE %.3f, before RUN %.3f differential; CM before RUN %.2f" $name \
        [expr {1e3 * ([lindex $at_fall $c_topp] - [lindex $at_fall $c_topn])}] \
        [expr {1e3 * ([lindex $at_pre $c_topp] - [lindex $at_pre $c_topn])}] \
        [expr {1e3 * ([lindex $at_run $c_topp] - [lindex $at_run $c_topn])}] \
        [expr {500 * ([lindex $at_run $c_topp] + [lindex $at_run $c_topn])}]]
    set line {}
    foreach node $nodes {
        set c [converter::column $save $node]
        lappend line [format "%s %.2f/%.2f" [string range $node 2 end-1] [expr {1e3 * [lindex $at_fall $c]}] [expr {1e3 * [lindex $at_pre $c]}]]
    }
    puts "$name:   nodes (mV) at SAMPLE's fall / before PRE: [join $line {, }]"
}
