#!/usr/bin/env tclsh
# Where a conversion's time goes: a whole-circuit deck of the given conversions
# (60 ns of reset first, as in every whole-circuit deck), written by converter::deck
# with the loop started at its lock point VLOCK. For each conversion it prints, from
# SAMPLE's fall: each decision's wait before LATCH_CLK rises, the latch's time to
# VALID, VALID's rise to the C-DAC's move and to LATCH_CLK's fall, the latch's reset
# to VALID's fall, VALID's fall to the next LATCH_CLK rise, the C-DAC's move to the
# next latch (the settling that the design review's V1 asks >= 1.3 ns of after the
# MSB and 4C steps), then PRE, RUN, START, DONE and SAMPLE's rise (the end of the
# conversion, after DONE's capture), all at mid-supply.
#
#   tclsh scripts/deck_timing.tcl NAME TRIM LEVELS TESTS VLOCK
#
# LEVELS are the differential inputs (V), TESTS the TEST pin of each conversion, both
# Tcl lists; run in a run folder set up as for a command bench (SIGNOFF_DIR,
# SIGNOFF_VDD, SIGNOFF_HEADER, SIGNOFF_NETLIST). With TIMING_REREAD=1 in the
# environment the run's table is read again and nothing is run.
set here [file dirname [file normalize [info script]]]
source [file join $here converter.tcl]
namespace import converter::fail

if {[llength $argv] != 5} { fail "usage: deck_timing.tcl NAME TRIM LEVELS TESTS VLOCK" }
lassign $argv name trim levels tests vlock
lassign [converter::bench_setup] folder vdd preamble

set dacs {v(xdut.dp[3]) v(xdut.dp[2]) v(xdut.dp[1]) v(xdut.dp[0]) v(xdut.dn[3]) v(xdut.dn[2])
    v(xdut.dn[1]) v(xdut.dn[0]) v(xdut.flip)}
set save [concat {v(xdut.sample) v(drdy) v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0)
    v(xdut.latch_clk) v(xdut.valid) v(xdut.pre) v(xdut.run) v(xdut.start) v(xdut.done)
    v(xdut.topp) v(xdut.topn)} $dacs]
set table [file join $folder $name.txt]
if {[catch {
    set deck [converter::deck $trim $levels $tests "" $save $table [converter::lock_ic $vlock xdut.xtdc]]
    set path [file join $folder $name.sp]
    set log [file join $folder $name.log]
    if {[info exists ::env(TIMING_REREAD)] && $::env(TIMING_REREAD)} {
        set status 0
        set message ""
    } else {
        set handle [open $path w]
        puts $handle "* timing deck $name, TRIM = $trim\n$preamble\n$deck\n.end"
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
foreach node {sample latch_clk valid pre run start done} {
    set c($node) [converter::column $save v(xdut.$node)]
}
set ns {apply {{t} {format %.3f [expr {$t * 1e9}]}}}
set longest 0.0
for {set n 0} {$n < [llength $levels]} {incr n} {
    set edge [converter::edge $n]
    set next [converter::edge [expr {$n + 1}]]
    set fall [converter::crossing $rows $c(sample) $half fall $edge [expr {$edge + 5e-9}]]
    if {$fall eq ""} {
        puts "$name: conversion $n: input [lindex $levels $n] V: SAMPLE did not fall after the edge (conversion lost)"
        continue
    }
    set rise [converter::crossing $rows $c(sample) $half rise $fall [converter::edge [expr {$n + 2}]]]
    set row [converter::row_at $rows [expr {$next - 0.5e-9}]]
    if {[catch {
        set coarse [codes::word [lrange $row 3 7] $vdd]
        set fine [codes::word [lrange $row 8 12] $vdd]
    }]} { set coarse "?"; set fine "?" }
    set end [expr {$rise eq "" ? [converter::edge [expr {$n + 2}]] : $rise}]
    set pre [converter::crossing $rows $c(pre) $half rise $fall $end]
    set run [converter::crossing $rows $c(run) $half rise $fall $end]
    set start [converter::crossing $rows $c(start) $half rise $fall $end]
    set done [converter::crossing $rows $c(done) $half rise $fall $end]
    set total [expr {$rise eq "" ? "none" : [{*}$ns [expr {$rise - $fall}]]}]
    if {$rise ne "" && $rise - $fall > $longest} { set longest [expr {$rise - $fall}] }
    puts "$name: conversion $n: input [format %+.5f [lindex $levels $n]] V TEST [lindex $tests $n], C = $coarse, F = $fine,\
 SAMPLE fall [{*}$ns $fall] ns, converting $total ns (SAMPLE fall to rise)"
    # the decisions: LATCH_CLK rises, VALID answers, the C-DAC moves
    set t $fall
    set k 0
    set last_valid ""
    set last_dac ""
    while {$pre eq "" || $t < $pre} {
        set lr [converter::crossing $rows $c(latch_clk) $half rise $t $end]
        if {$lr eq "" || ($pre ne "" && $lr > $pre)} break
        incr k
        set vr [converter::crossing $rows $c(valid) $half rise $lr $end]
        set lf [converter::crossing $rows $c(latch_clk) $half fall $lr $end]
        if {$vr eq "" || $lf eq ""} { puts "$name:   decision $k: no VALID rise or LATCH_CLK fall"; break }
        set vf [converter::crossing $rows $c(valid) $half fall $lf $end]
        # the C-DAC's move: the first control bit that changes after VALID's rise
        set move ""
        foreach vector $dacs {
            set column [converter::column $save $vector]
            foreach direction {rise fall} {
                set x [converter::crossing $rows $column $half $direction $vr $lf]
                if {$x ne "" && ($move eq "" || $x < $move)} { set move $x }
            }
        }
        set from [expr {$k == 1 ? "SAMPLE fall" : "VALID fall"}]
        set wait [expr {$k == 1 ? $lr - $fall : ($last_valid eq "" ? "" : $lr - $last_valid)}]
        set settle [expr {$last_dac eq "" ? "-" : [{*}$ns [expr {$lr - $last_dac}]]}]
        puts [format "%s:   decision %d: LATCH_CLK rise %s ns (%s to it %s ns; C-DAC move to it %s ns), latch to VALID %s ns,\
 VALID rise to C-DAC move %s ns, to LATCH_CLK fall %s ns, LATCH_CLK fall to VALID fall %s ns" $name $k \
            [{*}$ns $lr] $from [expr {$wait eq "" ? "?" : [{*}$ns $wait]}] $settle [{*}$ns [expr {$vr - $lr}]] \
            [expr {$move eq "" ? "none" : [{*}$ns [expr {$move - $vr}]]}] [{*}$ns [expr {$lf - $vr}]] \
            [expr {$vf eq "" ? "?" : [{*}$ns [expr {$vf - $lf}]]}]]
        set last_valid $vf
        set last_dac $move
        set last_rise $vr
        set t $lf
    }
    set mark {}
    if {$k > 0 && $pre ne ""} { lappend mark "SAR (SAMPLE fall to PRE) [{*}$ns [expr {$pre - $fall}]] ns, last VALID rise to PRE [{*}$ns [expr {$pre - $last_rise}]] ns" }
    if {$pre ne "" && $run ne ""} { lappend mark "PRE to RUN [{*}$ns [expr {$run - $pre}]] ns" }
    if {$run ne "" && $start ne ""} { lappend mark "RUN to START [{*}$ns [expr {$start - $run}]] ns" }
    if {$start ne "" && $done ne ""} { lappend mark "START to DONE [{*}$ns [expr {$done - $start}]] ns" }
    if {$done ne "" && $rise ne ""} { lappend mark "DONE to SAMPLE rise [{*}$ns [expr {$rise - $done}]] ns" }
    puts "$name:   [join $mark {, }]"
}
puts [format "%s: longest conversion %.3f ns" $name [expr {$longest * 1e9}]]
