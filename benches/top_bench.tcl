#!/usr/bin/env tclsh
# Whole converter on transistors at one corner: trim search on the ramp and TDC, two
# TEST conversions, then 32 conversions of a 0.8 Vppd sine at 1249/4096 fs.
# Figures go to stdout as 'name = value'; everything else goes to the run folder.
set here [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
source [file join $here spice.tcl]
source [file join $here codes.tcl]
source [file join $here converter.tcl]

proc fail {message} {
    puts stderr "top_bench: $message"
    exit 1
}

proc note {message} {
    puts stderr $message
    set handle [open [file join $::folder notes.txt] a]
    puts $handle $message
    close $handle
}

set root [file dirname $here]
foreach name {SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
file delete [file join $folder notes.txt]

# bench settings
set conversions 34
set frequency [expr {1249.0 / 4096 * 20e6}]
set amplitude 0.4
set lsb [expr {1.0 / 512}]
set test_step [expr {16 * $lsb}]

if {[catch {set preamble [spice::preamble $root]} message]} { fail $message }

# The trim, F0 and k are found once, as on the tester, at 1.2 V and 27 C with this
# corner's process, and frozen for the corner's own supply and temperature.
set nominal [expr {$vdd == 1.2 && $env(SIGNOFF_TEMP) == 27}]
set at_test "$preamble\n.temp 27\n.param vdd=1.2"

# ---- trim search ----
# The ramp and TDC of this corner, driven as in a TEST conversion: the slope of the
# differential top plate and the stage delay give g, the fine LSB per stage.
proc trim_deck {code} {
    return [string map [list @SUPPLIES@ [converter::supplies] @TRIM@ [converter::trim_sources $code] @VCM@ $converter::vcm] {
@SUPPLIES@
vinp inp 0 @VCM@
vinn inn 0 @VCM@
rinp inp vinp_pin 100
rinn inn vinn_pin 100
vsample sample_s 0 pwl(0 {vdd} 20n {vdd} 20.1n 0)
vclr clr_s 0 pwl(0 0 20.5n 0 20.6n {vdd} 22n {vdd} 22.1n 0)
vmsb msb_s 0 pwl(0 0 21n 0 21.1n {vdd})
vpre pre_s 0 pwl(0 0 23n 0 23.1n {vdd})
vrun run_s 0 pwl(0 0 26n 0 26.1n {vdd})
vlow low_s 0 0
xb1 sample sample_s vddd 0 sg13g2_buf_2
xb2 clr clr_s vddd 0 sg13g2_buf_1
xb3 msb msb_s vddd 0 sg13g2_buf_1
xb4 pre pre_s vddd 0 sg13g2_buf_1
xb5 run run_s vddd 0 sg13g2_buf_1
xb6 low low_s vddd 0 sg13g2_buf_1
@TRIM@
xsp vinp_pin topp sample vdda 0 sampler
xsn vinn_pin topn sample vdda 0 sampler
xdp topp msb low low low low rampp vref vdda 0 cdac
xdn topn msb low low low low rampn vref vdda 0 cdac
xcmp topp topn low outp outn valid ct_out ib_cmp vdda 0 comparator
xramp vref pre run trim3 trim2 trim1 trim0 rampp rampn ib_cmp ib_tdc vdda 0 ramp
xtdc run low done clr q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ib_tdc vdda 0 vddd tdc
.options klu rshunt=1e12
.tran 0.05n 60n
.save v(topp) v(topn) v(run) v(xtdc.tap[0]) v(xtdc.tap[23])
.measure tran t_run when v(run)={vdd/2} rise=1
.measure tran vp_early find v(topp) at=29n
.measure tran vn_early find v(topn) at=29n
.measure tran vp_late find v(topp) at=41n
.measure tran vn_late find v(topn) at=41n
.measure tran t_tap0 when v(xtdc.tap[0])={vdd/2} cross=1 td=26n
.measure tran t_tap23 when v(xtdc.tap[23])={vdd/2} cross=1 td=26n
}]
}

set gains {}
foreach code {0 15} {
    if {[catch {
        set log [spice::run $folder trim_$code "trim search at 1.2 V and 27 C, TRIM = $code" "$at_test\n[trim_deck $code]"]
        set values [spice::values $log {vp_early vn_early vp_late vn_late t_tap0 t_tap23}]
    } message]} { fail $message }
    set early [expr {[dict get $values vp_early] - [dict get $values vn_early]}]
    set late [expr {[dict get $values vp_late] - [dict get $values vn_late]}]
    set slope [expr {($early - $late) / 12e-9}]
    set delay [expr {([dict get $values t_tap23] - [dict get $values t_tap0]) / 23}]
    set g [expr {$slope * $delay / $lsb}]
    note [format "trim %2d: slope %.4f mV/ns, Td %.4f ns, g %.4f" $code [expr {$slope * 1e-6}] [expr {$delay * 1e9}] $g]
    dict set gains $code $g
}

# g is linear in the trim code; take the code nearest the middle of 0.985 .. 1.000
set g0 [dict get $gains 0]
set g15 [dict get $gains 15]
set best_code -1
set best_distance 1e9
for {set code 0} {$code <= 15} {incr code} {
    set g [expr {$g0 + ($g15 - $g0) * $code / 15.0}]
    set distance [expr {abs($g - 0.9925)}]
    if {$distance < $best_distance} {
        set best_distance $distance
        set best_code $code
        set best_g $g
    }
}
note [format "trim search: TRIM = %d, g = %.4f (interpolated)" $best_code $best_g]

# ---- whole converter ----
# The 34 conversions run as four decks at once, each after a warm-up conversion of
# its own (the first deck's TEST conversions need none). Every deck keeps the
# sequence's clock, and its sine the phase that it has at the same conversion.
set sine_start [expr {[converter::edge 1] + 20e-9}]
set chunks {{0 8} {9 17} {18 25} {26 33}}
set save {v(xdut.sample) v(drdy) v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0) v(xdut.done) v(xdut.start)}

set started [clock seconds]
if {!$nominal} {
    # the tester's TEST conversions, at 1.2 V and 27 C, alongside the corner's runs
    set save_test {v(drdy) v(f4) v(f3) v(f2) v(f1) v(f0)}
    if {[catch {
        set deck [converter::deck $best_code [list 0 $test_step] {1 1} "" $save_test [file join $folder test.txt] ""]
        set test_channel [spice::start $folder test "TEST conversions at 1.2 V and 27 C, TRIM = $best_code" "$at_test\n$deck"]
    } message]} { fail $message }
}
set runs {}
foreach chunk $chunks {
    lassign $chunk first last
    set warm [expr {$first > 0}]
    set levels {}
    set tests {}
    set map {}
    if {$warm} { lappend levels 0; lappend tests 0; lappend map -1 }
    for {set n $first} {$n <= $last} {incr n} {
        lappend levels [expr {$n == 1 ? $test_step : 0}]
        lappend tests [expr {$n < 2}]
        lappend map $n
    }
    # local conversion j stands for conversion n, shifted by edge(n) - edge(j)
    set shift [expr {[converter::edge $first] - [converter::edge $warm]}]
    if {$first == 0} {
        set sine [list $amplitude $frequency $sine_start 0]
    } else {
        set phase [expr {fmod(360.0 * $frequency * ($shift - $sine_start), 360.0)}]
        set sine [list $amplitude $frequency 0 $phase]
    }
    set count [llength $levels]
    set from [converter::edge [expr {$first == 0 ? 2 : 1}]]
    set to [converter::edge $count]
    set extra [join [list \
        ".measure tran i_vdda avg i(vdda) from=$from to=$to" \
        ".measure tran i_vddd avg i(vddd) from=$from to=$to" \
        ".measure tran i_vref avg i(vref) from=$from to=$to"] \n]
    set name top_$first
    if {[catch {
        set deck [converter::deck $best_code $levels $tests $sine $save [file join $folder $name.txt] $extra]
        set channel [spice::start $folder $name "whole converter, conversions $first to $last, TRIM = $best_code" "$preamble\n$deck"]
    } message]} { fail $message }
    lappend runs [list $name $channel $map $shift [expr {$to - $from}]]
}

set power_sum 0.0
set power_time 0.0
set missing 0
set results [lrepeat $conversions {}]
set sampling [lrepeat $conversions {}]
set track 1.0
set done_at_start 0
foreach run $runs {
    lassign $run name channel map shift span
    if {[catch {
        set log [spice::finish $folder $name $channel]
        set values [spice::values $log {i_vdda i_vddd i_vref}]
        set rows [converter::table [file join $folder $name.txt] 15]
    } message]} { fail $message }
    set power [expr {-($vdd * ([dict get $values i_vdda] + [dict get $values i_vddd]) + $converter::vref * [dict get $values i_vref])}]
    set power_sum [expr {$power_sum + $power * $span}]
    set power_time [expr {$power_time + $span}]

    for {set j 0} {$j < [llength $map]} {incr j} {
        set n [lindex $map $j]
        if {$n < 0} continue
        set edge [converter::edge $j]
        set next [converter::edge [expr {$j + 1}]]
        set instant [converter::crossing $rows 1 [expr {$vdd / 2}] fall $edge [expr {$edge + 5e-9}]]
        if {$instant eq ""} {
            # the previous conversion ran into this period, so this one never started
            note "conversion $n: SAMPLE did not fall within 5 ns of its clock edge"
            incr missing
            continue
        }
        lset sampling $n [expr {$instant + $shift}]
        set tracking [converter::crossing $rows 1 [expr {$vdd / 2}] rise $edge $next]
        if {$tracking ne "" && $next - $tracking < $track} { set track [expr {$next - $tracking}] }
        set start [converter::crossing $rows 14 [expr {$vdd / 2}] rise $edge $next]
        if {$start ne "" && [lindex [converter::row_at $rows $start] 13] > $vdd / 2} { incr done_at_start }
        set row [converter::row_at $rows [expr {$next - 0.5e-9}]]
        if {[catch {
            set ready [codes::word [list [lindex $row 2]] $vdd]
            set coarse [codes::word [lrange $row 3 7] $vdd]
            set fine [codes::word [lrange $row 8 12] $vdd]
        } message]} {
            note "conversion $n: $message"
            incr missing
            continue
        }
        if {!$ready || $fine < 1 || $fine > 23} { incr missing }
        lset results $n [list $coarse $fine $ready]
        note [format "conversion %2d: sampled at %.3f ns, C = %2d, F = %2d, DRDY = %d" $n [expr {($instant + $shift) * 1e9}] $coarse $fine $ready]
    }
}
note "whole-circuit runs: [expr {[clock seconds] - $started}] s"

# one-point correction from the two TEST conversions
lassign [lindex $results 0] - fine_zero
lassign [lindex $results 1] - fine_one
if {$fine_zero eq "" || $fine_one eq ""} { fail "a TEST conversion gave no code" }
set corner_zero $fine_zero
set corner_steps [expr {$fine_one - $fine_zero}]
if {!$nominal} {
    set table [file join $folder test.txt]
    if {[catch {
        spice::finish $folder test $test_channel
        set rows [converter::table $table 7]
        set fine {}
        foreach n {0 1} {
            set row [converter::row_at $rows [expr {[converter::edge [expr {$n + 1}]] - 0.5e-9}]]
            if {![codes::word [list [lindex $row 1]] 1.2]} { error "TEST conversion $n at 1.2 V did not finish" }
            lappend fine [codes::word [lrange $row 2 6] 1.2]
        }
    } message]} { fail $message }
    lassign $fine fine_zero fine_one
    note "TEST at 1.2 V and 27 C: F0 = $fine_zero, F1 = $fine_one; at this corner: F0 = $corner_zero, k = $corner_steps"
}
set steps [expr {$fine_one - $fine_zero}]
if {$steps <= 0} { fail "TEST conversions gave F0 = $fine_zero and F1 = $fine_one" }

set codes {}
set instants {}
for {set n 2} {$n < $conversions} {incr n} {
    set result [lindex $results $n]
    if {$result eq ""} continue
    lassign $result coarse fine
    lappend codes [codes::corrected $coarse $fine $fine_zero $steps]
    lappend instants [lindex $sampling $n]
}
if {[llength $codes] < 16} { fail "only [llength $codes] sine conversions gave a code" }
lassign [codes::fit_sine $codes $instants $amplitude $frequency $sine_start] delay mean worst errors
note "codes: $codes"
note "errors after offset removal: [lmap e $errors {format %.2f $e}]"

set power [expr {$power_sum / $power_time * 1e3}]

puts [format "trim_code = %d" $best_code]
puts [format "gain_g = %.4f" $best_g]
puts [format "f0 = %d" $fine_zero]
puts [format "k = %d" $steps]
puts [format "f0_corner = %d" $corner_zero]
puts [format "k_corner = %d" $corner_steps]
puts [format "aperture_ns = %.3f" [expr {$delay * 1e9}]]
puts [format "offset_lsb = %.2f" $mean]
puts [format "error_lsb = %.3f" $worst]
puts [format "missing = %d" $missing]
puts [format "power_mw = %.4f" $power]
puts [format "track_ns = %.2f" [expr {$track * 1e9}]]
puts [format "done_at_start = %d" $done_at_start]
