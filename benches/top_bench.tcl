#!/usr/bin/env tclsh
# Whole converter on transistors at one corner, as a tester would use it: the DLL's
# lock points found by replica-only runs, the trim search and two TEST conversions at 1.2 V and 27 C with this corner's process, then
# 32 conversions of a 0.8 Vppd sine at 1249/4096 fs at the corner's own supply and
# temperature, TRIM, F0 and k frozen, and TEST conversions there from 8 LSB below the fine
# range to 5 LSB above it (the over-range on each side, and F = 0 and F = 24 beyond it).
# Figures go to stdout as 'name = value'; everything else goes to the run folder.
set here [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
source [file join $here converter.tcl]
namespace import converter::fail

proc note {message} {
    puts stderr $message
    set handle [open [file join $::folder notes.txt] a]
    puts $handle $message
    close $handle
}

lassign [converter::bench_setup] folder vdd preamble
file delete [file join $folder notes.txt]

# bench settings
set frequency [expr {1249.0 / 4096 * 20e6}]
set amplitude 0.4
set lsb [expr {1.0 / 512}]
set test_step [expr {16 * $lsb}]
set at_test [converter::at_test $preamble]
set started [clock seconds]

# ---- the DLL's lock points at test and at this corner (the lock from a cold start is
# the startup bench's); every deck starts the loop there ----
if {[catch {set locks [converter::test_locks $folder $at_test $preamble $vdd]} message]} { fail $message }
note "DLL lock points (VC): $locks"
set ic_test [converter::lock_ic [dict get $locks lock_test] xdut.xtdc]
set ic_corner [converter::lock_ic [dict get $locks lock_corner] xdut.xtdc]

# ---- trim search at 1.2 V and 27 C ----
if {[catch {
    lassign [converter::trim_search $folder $at_test [converter::lock_ic [dict get $locks lock_test] xtdc] note] trim gain
} message]} { fail $message }

# ---- TEST conversions at 1.2 V and 27 C, and the sine at the corner ----
# Each deck saves the vectors below; the taps and CT_OUT give each conversion's fine
# position between taps, the top plates the instant at which the ramp crossed.
set taps {}
for {set k 0} {$k < 24} {incr k} { lappend taps "v(xdut.xtdc.tap\[$k\])" }
set save [concat {v(xdut.sample) v(drdy) v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0)
    v(xdut.done) v(xdut.run) v(xdut.xtdc.tw[4]) v(xdut.ct_out) v(xdut.topp) v(xdut.topn)} $taps]
set columns [expr {[llength $save] + 1}]

# the tester's two TEST levels, 0 and one coarse step, after a reset period
set runs {}
if {[catch {
    set deck [converter::deck $trim [list 0 $test_step] {1 1} "" $save [file join $folder test.txt] $ic_test]
    lappend runs [list test [spice::start $folder test "TEST conversions at 1.2 V and 27 C, TRIM = $trim" "$at_test\n$deck"] {0 1} 0 0]
} message]} { fail $message }

# 32 sine conversions (2 to 33 of the sequence) as four decks at once, each after a
# warm-up conversion of its own; every deck keeps the sequence's clock, and its sine
# the phase that it has at the same conversion
set sine_start [expr {[converter::edge 1] + 20e-9}]
foreach chunk {{2 9} {10 17} {18 25} {26 33}} {
    lassign $chunk first last
    set levels {0}
    set map {-1}
    for {set n $first} {$n <= $last} {incr n} {
        lappend levels 0
        lappend map $n
    }
    # local conversion j stands for conversion n, shifted by edge(n) - edge(j)
    set shift [expr {[converter::edge $first] - [converter::edge 1]}]
    set phase [expr {fmod(360.0 * $frequency * ($shift - $sine_start), 360.0)}]
    set count [llength $levels]
    set from [converter::edge 1]
    set to [converter::edge $count]
    set extra [join [list \
        ".measure tran i_vdda avg i(vdda) from=$from to=$to" \
        ".measure tran i_vddd avg i(vddd) from=$from to=$to" \
        ".measure tran i_vref avg i(vref) from=$from to=$to" \
        $ic_corner] \n]
    set name top_$first
    if {[catch {
        set deck [converter::deck $trim $levels [lrepeat $count 0] [list $amplitude $frequency 0 $phase] \
            $save [file join $folder $name.txt] $extra]
        set channel [spice::start $folder $name "whole converter, conversions $first to $last, TRIM = $trim" "$preamble\n$deck"]
    } message]} { fail $message }
    lappend runs [list $name $channel $map $shift [expr {$to - $from}]]
}

# TEST conversions over the fine range and beyond both its ends at the corner's own
# supply and temperature, as two decks, each after a warm-up conversion: 0, 8 and 16 LSB
# for the line of the fine position, the over-range on each side to 4 LSB, and 8 LSB
# below zero and 21 above it for the clamps
set range_low {0 -2 -3 -3.5 -4 -8}
set range_high {8 16 18 19 20 21}
foreach name {range_low range_high} {
    set residues [set $name]
    set levels [concat [lindex $residues 0] $residues]
    if {[catch {
        set deck [converter::deck $trim [lmap r $levels {expr {$r * $lsb}}] [lrepeat [llength $levels] 1] "" $save \
            [file join $folder $name.txt] $ic_corner]
        lappend runs [list $name [spice::start $folder $name "TEST conversions at $residues LSB, TRIM = $trim" "$preamble\n$deck"] \
            [concat -1 [lmap r $residues {string cat test $r}]] 0 0]
    } message]} { fail $message }
}

# ---- each conversion's timing and codes ----
proc column {vector} { return [converter::column $::save $vector] }
set c_sample [column v(xdut.sample)]
set c_run [column v(xdut.run)]
# the line's start: START behind the TDC's five stages of start delay
set c_start [column {v(xdut.xtdc.tw[4])}]
set c_ct [column v(xdut.ct_out)]
set c_topp [column v(xdut.topp)]
set c_topn [column v(xdut.topn)]
set c_done [column v(xdut.done)]
set c_tap0 [column [lindex $taps 0]]

# differential top plate (P minus N) as a table of its own, for its zero crossing
proc differential {rows} {
    global c_topp c_topn
    return [lmap row $rows { list [lindex $row 0] [expr {[lindex $row $c_topp] - [lindex $row $c_topn]}] }]
}

# one conversion of a table: a dict of its instants, codes and fine position, or
# a dict with 'missing' and the reason
proc conversion {rows diff j} {
    global vdd c_sample c_run c_start c_ct c_done c_tap0
    set half [expr {$vdd / 2}]
    set edge [converter::edge $j]
    set next [converter::edge [expr {$j + 1}]]
    set sampled [converter::crossing $rows $c_sample $half fall $edge [expr {$edge + 5e-9}]]
    if {$sampled eq ""} {
        # the previous conversion ran into this period, so this one never started
        return [dict create missing "SAMPLE did not fall within 5 ns of its clock edge"]
    }
    # the differential top plate at SAMPLE's fall: the value the conversion holds
    set result [dict create sampled $sampled held [converter::value_at $diff 1 $sampled]]
    set ended [converter::crossing $rows $c_sample $half rise $sampled [expr {$next + 20e-9}]]
    if {$ended ne ""} {
        dict set result converting [expr {$ended - $sampled}]
        dict set result tracking [expr {$next - $ended}]
    }
    set run [converter::crossing $rows $c_run $half rise $sampled $next]
    set start [converter::crossing $rows $c_start $half rise $sampled $next]
    if {$run ne "" && $start ne ""} {
        dict set result start_lag [expr {$start - $run}]
        if {[lindex [converter::row_at $rows $start] $c_done] > $half} { dict set result done_at_start 1 }
        # the ramp's crossing of the differential zero and CT_OUT's rise after it
        set cross [converter::crossing $diff 1 0.0 fall $run $next]
        set stop [converter::crossing $rows $c_ct $half rise $run $next]
        if {$cross ne "" && $stop ne ""} {
            dict set result ct_delay [expr {$stop - $cross}]
        }
        if {$stop ne ""} {
            set instants {}
            for {set k 0} {$k < 24} {incr k} {
                set tap [converter::crossing $rows [expr {$c_tap0 + $k}] $half rise $start $next]
                if {$tap eq ""} break
                lappend instants $tap
            }
            if {[llength $instants] == 24 && ![catch {codes::fine_position $stop $instants} position]} {
                dict set result position $position
            }
        }
    }
    set row [converter::row_at $rows [expr {$next - 0.5e-9}]]
    if {[catch {
        set ready [codes::word [list [lindex $row 2]] $vdd]
        set coarse [codes::word [lrange $row 3 7] $vdd]
        set fine [codes::word [lrange $row 8 12] $vdd]
    } message]} {
        dict set result missing $message
        return $result
    }
    dict set result coarse $coarse
    dict set result fine $fine
    dict set result ready $ready
    if {!$ready} {
        dict set result missing "DRDY low at the end of its period"
    } elseif {$fine < 1 || $fine > 23} {
        dict set result missing "fine code $fine outside 1 to 23"
    }
    return $result
}

set results [dict create]
set power_sum 0.0
set power_time 0.0
set shares {vdda 0.0 vddd 0.0 vref 0.0}
foreach run $runs {
    lassign $run name channel map shift span
    if {[catch {
        set log [spice::finish $folder $name $channel]
        set rows [converter::table [file join $folder $name.txt] $columns]
    } message]} { fail $message }
    set diff [differential $rows]
    for {set j 0} {$j < [llength $map]} {incr j} {
        set n [lindex $map $j]
        if {$n eq "-1"} continue
        set result [conversion $rows $diff $j]
        if {[dict exists $result sampled]} { dict set result sampled [expr {[dict get $result sampled] + $shift}] }
        dict set results $n $result
        set line "conversion $n:"
        if {[dict exists $result coarse]} {
            append line [format " sampled at %.3f ns, top plates %+.2f mV, C = %2d, F = %2d, position %s" \
                [expr {[dict get $result sampled] * 1e9}] [expr {[dict get $result held] * 1e3}] \
                [dict get $result coarse] [dict get $result fine] \
                [expr {[dict exists $result position] ? [format %.3f [dict get $result position]] : "none"}]]
        }
        if {[dict exists $result missing]} { append line ", missing: [dict get $result missing]" }
        note $line
    }
    if {$name ni {test range_low range_high}} {
        if {[catch {set values [spice::values $log {i_vdda i_vddd i_vref}]} message]} { fail $message }
        set parts [dict create \
            vdda [expr {-$vdd * [dict get $values i_vdda]}] \
            vddd [expr {-$vdd * [dict get $values i_vddd]}] \
            vref [expr {-$converter::vref * [dict get $values i_vref]}]]
        dict for {supply part} $parts {
            dict set shares $supply [expr {[dict get $shares $supply] + $part * $span}]
            set power_sum [expr {$power_sum + $part * $span}]
        }
        set power_time [expr {$power_time + $span}]
    }
}
note "whole-circuit runs: [expr {[clock seconds] - $started}] s from the bench's start"

# ---- F0 and k to a fraction of a code, from the TEST conversions at test ----
set fractions {}
foreach n {0 1} {
    set result [dict get $results $n]
    if {![dict exists $result position]} { fail "TEST conversion $n at 1.2 V and 27 C gave no fine position" }
    lappend fractions [dict get $result position]
}
lassign $fractions f0 f1
set k [expr {$f1 - $f0}]
if {$k <= 0} { fail "TEST conversions gave F0 = $f0 and F1 = $f1" }
note [format "TEST at 1.2 V and 27 C: F0 = %.3f, F1 = %.3f, k = %.3f (codes %d and %d)" $f0 $f1 $k \
    [dict get $results 0 fine] [dict get $results 1 fine]]

# ---- codes of the sine, corrected with the frozen F0 and k ----
set missing 0
set codes {}
set instants {}
set order {}
set longest 0.0
set track 1.0
set done_at_start 0
set positions {}
set ct_start {}
set held {}
for {set n 0} {$n < 34} {incr n} {
    set result [dict get $results $n]
    if {[dict exists $result missing]} { incr missing }
    if {[dict exists $result converting]} {
        set longest [expr {max($longest, [dict get $result converting])}]
        set track [expr {min($track, [dict get $result tracking])}]
    }
    if {[dict exists $result done_at_start]} { incr done_at_start }
    if {$n < 2} continue
    if {[dict exists $result ct_delay]} {
        lappend ct_start [expr {[dict get $result ct_delay] - [dict get $result start_lag]}]
    }
    if {[dict exists $result position]} { lappend positions [dict get $result position] }
    if {![dict exists $result coarse]} continue
    lappend codes [codes::corrected [dict get $result coarse] [dict get $result fine] $f0 $k]
    lappend instants [dict get $result sampled]
    lappend held [dict get $result held]
    lappend order $n
}
if {[llength $codes] < 16} { fail "only [llength $codes] sine conversions gave a code" }
lassign [codes::fit_sine $codes $instants $amplitude $frequency $sine_start] delay mean worst errors
note "codes: $codes"
note "errors after offset removal: [lmap e $errors {format %.2f $e}]"

# each code against the ideal code of the value its top plates held at SAMPLE's fall,
# which the sine fit above cannot tell from the sampling itself; the mean is removed
lassign [codes::spread $codes [lmap value $held {codes::ideal $value}]] held_mean held_worst held_errors
foreach n $order code $codes value $held error $held_errors {
    set result [dict get $results $n]
    note [format "conversion %2d: C = %2d, F = %2d, D = %3d, top plates %+8.2f mV (ideal code %6.2f), D - ideal %+6.2f LSB" \
        $n [dict get $result coarse] [dict get $result fine] $code [expr {$value * 1e3}] [codes::ideal $value] $error]
}

# three-parameter sine fits of the held values and of the codes; harmonics from a fit
# with both of them
if {[catch {
    set held_fit [codes::sine_fit $held $instants $frequency]
    set code_fit [codes::sine_fit $codes $instants $frequency]
} message]} { fail $message }
note [format "held values: amplitude %.3f mV, rms residual %.3f LSB, H2 %.3f LSB, H3 %.3f LSB" \
    [expr {[dict get $held_fit amplitude] * 1e3}] [expr {[dict get $held_fit rms] / $lsb}] \
    [expr {[dict get $held_fit h2] / $lsb}] [expr {[dict get $held_fit h3] / $lsb}]]
note [format "codes: amplitude %.2f LSB, rms residual %.3f LSB, H2 %.3f LSB, H3 %.3f LSB" \
    [dict get $code_fit amplitude] [dict get $code_fit rms] [dict get $code_fit h2] [dict get $code_fit h3]]

# mean code of even conversions minus odd ones
set sums {0 0.0 1 0.0}
set counts {0 0 1 0}
foreach n $order error $errors {
    dict set sums [expr {$n % 2}] [expr {[dict get $sums [expr {$n % 2}]] + $error}]
    dict incr counts [expr {$n % 2}]
}
# (when every other conversion is lost there is no such difference: said in the notes,
# and the figure, which no row judges, is not printed)
if {[dict get $counts 0] == 0 || [dict get $counts 1] == 0} {
    set parity ""
    note "even-odd difference: not measured, since no even or no odd sine conversion gave a code"
} else {
    set parity [expr {[dict get $sums 0] / [dict get $counts 0] - [dict get $sums 1] / [dict get $counts 1]}]
}

# CT delay minus the line's start behind RUN, at the corner against the TEST conversions
if {$ct_start eq ""} { fail "no sine conversion gave a CT delay" }
set test_ct {}
foreach n {0 1} {
    set result [dict get $results $n]
    if {[dict exists $result ct_delay]} { lappend test_ct [expr {[dict get $result ct_delay] - [dict get $result start_lag]}] }
}
if {$test_ct eq ""} { fail "no TEST conversion gave a CT delay" }
set ct_corner [expr {[tcl::mathop::+ {*}$ct_start] / [llength $ct_start]}]
set ct_test [expr {[tcl::mathop::+ {*}$test_ct] / [llength $test_ct]}]

set power [expr {$power_sum / $power_time * 1e3}]
note "bench: [expr {[clock seconds] - $started}] s"

# ---- TEST conversions at the corner: the line of the fine position through 0, 8 and
# 16 LSB, each code beyond the range against it, and the clamps at -8 and +21 LSB. The
# latches take the code a little after CT_OUT rises, so the line is moved by the capture's
# lag, found from every conversion at this corner that gave a position and a code inside
# the range (sine and TEST): codes::capture_lag. The codes are printed against the
# top-plate value held at SAMPLE's fall. ----
set tested [dict create]
foreach residue [concat $range_low $range_high] {
    set result [dict get $results test$residue]
    if {![dict exists $result ready] || ![dict get $result ready]} { fail "the TEST conversion at $residue LSB did not finish" }
    dict set tested $residue $result
}
set inside {}
set inside_positions {}
foreach residue {0 8 16} {
    set result [dict get $tested $residue]
    if {![dict exists $result position]} { fail "the TEST conversion at $residue LSB gave no fine position" }
    lappend inside $residue
    lappend inside_positions [dict get $result position]
}
set lag_positions {}
set lag_codes {}
dict for {n result} $results {
    if {$n in {0 1} || ![dict exists $result position] || [dict exists $result missing]} continue
    lappend lag_positions [dict get $result position]
    lappend lag_codes [dict get $result fine]
}
if {[catch {
    lassign [codes::capture_lag $lag_positions $lag_codes] lag lag_spread
    lassign [codes::position_line $inside $inside_positions] intercept slope
    set intercept [expr {$intercept + $lag}]
    set line [list $intercept $slope]
    foreach side {below above} edge {0 16} residues [list [lrange $range_low 1 end-1] [lrange $range_high 2 end-1]] {
        set codes_beyond [lmap r $residues {dict get $tested $r fine}]
        set overrange($side) [codes::overrange $line $residues $codes_beyond 0.75 $edge $side]
    }
} message]} { fail $message }
note [format "capture lag: %.3f code (F - position spread %.3f over %d conversions at this corner)" \
    $lag $lag_spread [llength $lag_codes]]
foreach residue [lsort -real [dict keys $tested]] {
    set result [dict get $tested $residue]
    set expected [expr {$intercept + $slope * $residue}]
    note [format "TEST at %+5.1f LSB: top plates %+7.2f mV (%+6.2f LSB) at SAMPLE's fall, F = %2d, position %s, line %6.2f, F off the line %+5.2f" \
        $residue [expr {[dict get $result held] * 1e3}] [expr {[dict get $result held] / $lsb}] [dict get $result fine] \
        [expr {[dict exists $result position] ? [format %6.3f [dict get $result position]] : "  none"}] \
        $expected [expr {[dict get $result fine] - $expected}]]
}
note [format "line of the code: %.3f + %.4f r; over-range %.1f LSB below 0 and %.1f LSB above 16" \
    $intercept $slope $overrange(below) $overrange(above)]
set range_codes [list [dict get $tested -8 fine] [dict get $tested 21 fine]]

puts [format "trim_code = %d" $trim]
puts [format "gain_g = %.4f" $gain]
puts [format "f0 = %.3f" $f0]
puts [format "k = %.3f" $k]
puts [format "aperture_ns = %.3f" [expr {$delay * 1e9}]]
puts [format "offset_lsb = %.2f" $mean]
puts [format "error_lsb = %.3f" $worst]
puts [format "held_error_lsb = %.3f" $held_worst]
puts [format "held_gain_pct = %.3f" [expr {([dict get $held_fit amplitude] / $amplitude - 1) * 100}]]
puts [format "held_rms_lsb = %.3f" [expr {[dict get $held_fit rms] / $lsb}]]
puts [format "held_h2_lsb = %.3f" [expr {[dict get $held_fit h2] / $lsb}]]
puts [format "held_h3_lsb = %.3f" [expr {[dict get $held_fit h3] / $lsb}]]
puts [format "codes_rms_lsb = %.3f" [dict get $code_fit rms]]
puts [format "codes_sinad_db = %.2f" [expr {20 * log10([dict get $code_fit amplitude] / sqrt(2) / [dict get $code_fit rms])}]]
puts [format "codes_h2_lsb = %.3f" [dict get $code_fit h2]]
puts [format "codes_h3_lsb = %.3f" [dict get $code_fit h3]]
puts [format "missing = %d" $missing]
puts [format "power_mw = %.4f" $power]
dict for {supply part} $shares {
    puts [format "power_%s_mw = %.4f" $supply [expr {$part / $power_time * 1e3}]]
}
puts [format "conversion_ns = %.2f" [expr {$longest * 1e9}]]
puts [format "track_ns = %.2f" [expr {$track * 1e9}]]
puts [format "done_at_start = %d" $done_at_start]
puts [format "ct_minus_start_ns = %.3f" [expr {$ct_corner * 1e9}]]
puts [format "ct_minus_start_drift_ns = %.3f" [expr {($ct_corner - $ct_test) * 1e9}]]
if {$positions ne ""} {
    # margins of the line's position x = fine position - 1/2 to both ends of the fine
    # range (x = 0 and x = 23), in LSB
    set lowest [expr {[tcl::mathfunc::min {*}$positions] - 0.5}]
    set highest [expr {[tcl::mathfunc::max {*}$positions] - 0.5}]
    puts [format "margin_low_lsb = %.2f" [expr {$lowest * 16 / $k}]]
    puts [format "margin_high_lsb = %.2f" [expr {(23 - $highest) * 16 / $k}]]
} else {
    note "residue margins: not measured, since no sine conversion gave a fine position"
}
if {$parity ne ""} { puts [format "parity_lsb = %.3f" $parity] }
puts [format "overrange_low_lsb = %.1f" $overrange(below)]
puts [format "overrange_high_lsb = %.1f" $overrange(above)]
puts [format "corner_line_f0 = %.3f" $intercept]
puts [format "corner_line_slope = %.4f" $slope]
puts [format "capture_lag = %.3f" $lag]
puts [format "capture_lag_spread = %.3f" $lag_spread]
puts "f_under = [lindex $range_codes 0]"
puts "f_over = [lindex $range_codes 1]"
puts "vlock_test_v = [dict get $locks lock_test]"
puts "vlock_v = [dict get $locks lock_corner]"
