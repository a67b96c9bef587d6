package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. codes.tcl]

test word-msb-first {bits are read MSB first} -body {
    codes::word {1.2 0 0 1.2 0} 1.2
} -result 18
test word-reversed {the same bits reversed give another word} -body {
    codes::word {0 1.2 0 0 1.2} 1.2
} -result 9
test word-between-levels {a bit between the levels fails} -body {
    codes::word {0.6 0} 1.2
} -returnCodes error -match glob -result {*between the logic levels*}
test word-garbled {a garbled bit fails} -body {
    codes::word {1.2 x} 1.2
} -returnCodes error -match glob -result {*not a number*}

test corrected-known {16 C + round(16 (F - F0) / k)} -body {
    codes::corrected 10 12 4 16
} -result 168
test corrected-gain {k of 17.6 scales the fine part by 16/17.6} -body {
    codes::corrected 3 15 4 17.6
} -result 58
test corrected-sign {F below F0 lowers the code} -body {
    codes::corrected 3 2 4 16
} -result 46
test corrected-clamp-top {C 31 with F 24 (overflow) holds at 511, not folded} -body {
    codes::corrected 31 24 4.125 16
} -result 511
test corrected-clamp-bottom {C 0 with F 0 (underflow) holds at 0, not folded} -body {
    codes::corrected 0 0 4.125 16
} -result 0
test corrected-ends-kept {the last codes inside the range are not clamped} -body {
    list [codes::corrected 31 19 4 16] [codes::corrected 0 4 4 16] [codes::corrected 0 3 4 16]
} -result {511 0 0}
test corrected-half-away {halves round away from zero, as the logic bench's copy does} -body {
    list [codes::corrected 10 5 4 32] [codes::corrected 10 3 4 32]
} -result {161 159}
test corrected-bad-k {a zero step fails} -body {
    codes::corrected 3 2 4 0
} -returnCodes error -match glob -result {*positive*}

test ideal-ends {ideal codes of -0.5 V, 0 and +0.25 V} -body {
    list [codes::ideal -0.5] [codes::ideal 0] [codes::ideal 0.25]
} -result {0.0 256.0 384.0}

test spread-worst-either-order {the worst error is found in either order} -body {
    list [lindex [codes::spread {11.5 19.5 29} {10 20 30}] 1] [lindex [codes::spread {29 19.5 11.5} {30 20 10}] 1]
} -result {1.5 1.5}
test spread-mean {a constant offset is removed} -body {
    lrange [codes::spread {12 22 32} {10 20 30}] 0 1
} -result {2.0 0.0}
test spread-lengths {unequal lists fail} -body {
    codes::spread {1 2} {1}
} -returnCodes error -match glob -result {*against*}
test spread-empty {an empty record fails} -body {
    codes::spread {} {}
} -returnCodes error -match glob -result {*against*}

test fit-sine-delay {a 0.4 ns lag is found and removed} -body {
    set frequency 6.0986e6
    set edges {}
    set codes {}
    for {set n 0} {$n < 32} {incr n} {
        set edge [expr {100e-9 + 50e-9 * $n}]
        lappend edges $edge
        lappend codes [expr {256.0 + 512.0 * 0.4 * sin(2.0 * acos(-1) * $frequency * ($edge + 0.4e-9))}]
    }
    lassign [codes::fit_sine $codes $edges 0.4 $frequency 0] delay mean worst
    list [format %.2e $delay] [expr {$worst < 0.01}]
} -result {4.00e-10 1}
test fit-sine-sign {a lead is found with its sign} -body {
    set frequency 6.0986e6
    set edges {}
    set codes {}
    for {set n 0} {$n < 32} {incr n} {
        set edge [expr {100e-9 + 50e-9 * $n}]
        lappend edges $edge
        lappend codes [expr {256.0 + 512.0 * 0.4 * sin(2.0 * acos(-1) * $frequency * ($edge - 0.3e-9))}]
    }
    format %.2e [lindex [codes::fit_sine $codes $edges 0.4 $frequency 0] 0]
} -result -3.00e-10
test fit-sine-error {one code 2 LSB off shows as the worst error} -body {
    set frequency 6.0986e6
    set edges {}
    set codes {}
    for {set n 0} {$n < 32} {incr n} {
        set edge [expr {100e-9 + 50e-9 * $n}]
        lappend edges $edge
        set code [expr {256.0 + 512.0 * 0.4 * sin(2.0 * acos(-1) * $frequency * $edge)}]
        if {$n == 7} { set code [expr {$code + 2}] }
        lappend codes $code
    }
    set worst [lindex [codes::fit_sine $codes $edges 0.4 $frequency 0] 2]
    expr {$worst > 1.8 && $worst < 2.0}
} -result 1


# An ideal coarse-fine converter: fine code F = floor(r / g + F0) for a residue r of
# 0 to 16 LSB, corrected with F0 and k = 16 / g as a tester would measure them.
proc mapping_dnl {g fraction} {
    set fine_zero [expr {4 + $fraction}]
    set steps [expr {16.0 / $g}]
    set widths [dict create]
    for {set i 0} {$i < 64000} {incr i} {
        set x [expr {($i + 0.5) / 1000.0}]
        set coarse [expr {int($x / 16)}]
        set fine [expr {int(floor(($x - 16 * $coarse) / $g + $fine_zero))}]
        dict incr widths [codes::corrected $coarse $fine $fine_zero $steps]
    }
    set worst 0.0
    set codes [lsort -integer [dict keys $widths]]
    foreach code [lrange $codes 1 end-1] {
        set dnl [expr {abs([dict get $widths $code] / 1000.0 - 1.0)}]
        if {$dnl > $worst} { set worst $dnl }
    }
    return $worst
}

test corrected-fraction-kept {the fraction of F0 does not shift the code} -body {
    list [codes::corrected 3 12 4.4 16] [codes::corrected 3 12 4.0 16]
} -result {56 56}
test corrected-dnl-every-fraction {DNL of the correction stays within 0.8 LSB for every F0 fraction at g = 0.985 and 1.000} -body {
    set worst 0.0
    foreach g {0.985 1.0} {
        foreach fraction {0.0 0.1 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9} {
            set dnl [mapping_dnl $g $fraction]
            if {$dnl > $worst} { set worst $dnl }
        }
    }
    expr {$worst <= 0.8}
} -result 1
test corrected-dnl-known {at g = 1 every output code is exactly 1 LSB wide} -body {
    format %.3f [mapping_dnl 1.0 0.4]
} -result 0.000


test position-line-known {positions 4 + r give the line {4 1}} -body {
    lmap x [codes::position_line {0 8 16} {4.0 12.0 20.0}] {format %.6f $x}
} -result {4.000000 1.000000}
test position-line-order {the line does not depend on the order of its points} -body {
    lmap x [codes::position_line {16 0 8} {20.5 4.5 12.5}] {format %.6f $x}
} -result {4.500000 1.000000}
test position-line-one-residue {one residue gives no line} -body {
    codes::position_line {8 8} {12.0 12.1}
} -returnCodes error -match glob -result {*two residues*}
test position-line-garbled {a garbled position fails} -body {
    codes::position_line {0 8} {4.0 x}
} -returnCodes error -match glob -result {*not a number*}

# codes taken 0.3 code after the positions, over positions spread across a code
test capture-lag-known {codes round(p + 0.3) give a lag of 0.3} -body {
    set positions {3.02 4.13 5.27 6.41 7.55 8.69 9.83 10.97}
    set codes [lmap p $positions {expr {round($p + 0.3)}}]
    lmap x [codes::capture_lag $positions $codes] {format %.2f $x}
} -result {0.30 0.86}
test capture-lag-sign {codes taken before the positions give a negative lag} -body {
    set positions {3.02 4.13 5.27 6.41 7.55 8.69 9.83 10.97}
    set codes [lmap p $positions {expr {round($p - 0.4)}}]
    format %.2f [lindex [codes::capture_lag $positions $codes] 0]
} -result -0.40
test capture-lag-order {the lag does not depend on the order of the conversions} -body {
    list [lmap x [codes::capture_lag {3.1 5.9 4.5} {3 6 5}] {format %.2f $x}] \
         [lmap x [codes::capture_lag {4.5 3.1 5.9} {5 3 6}] {format %.2f $x}]
} -result {{0.20 0.60} {0.20 0.60}}
test capture-lag-one {one conversion gives no lag} -body {
    codes::capture_lag {3.1} {3}
} -returnCodes error -match glob -result {*two conversions*}
test capture-lag-garbled {a garbled code fails} -body {
    codes::capture_lag {3.1 4.2} {3 x}
} -returnCodes error -match glob -result {*not a number*}
test capture-lag-count {positions and codes of unequal count fail} -body {
    codes::capture_lag {3.1 4.2 5.3} {3 4}
} -returnCodes error -match glob -result {*against*}

# the line p = 4 + r: residue -4 lies at code 0 and +20 at code 24
test overrange-below-known {codes 2, 1, 0 at -2, -3, -4 reach 4 LSB below} -body {
    codes::overrange {4.0 1.0} {-2 -3 -4} {2 1 0} 0.75 0 below
} -result 4.0
test overrange-above-known {codes 22, 23, 24 at 18, 19, 20 reach 4 LSB above 16} -body {
    codes::overrange {4.0 1.0} {18 19 20} {22 23 24} 0.75 16 above
} -result 4.0
test overrange-stops-at-miss {a code 0 at -3, one code short of its line, ends the reach at 2 LSB} -body {
    codes::overrange {4.0 1.0} {-2 -3 -4} {2 0 0} 0.75 0 below
} -result 2.0
test overrange-order {the residues are walked from the edge outward whatever their order} -body {
    list [codes::overrange {4.0 1.0} {-4 -2 -3} {0 2 0} 0.75 0 below] \
         [codes::overrange {4.0 1.0} {-3 -4 -2} {0 0 2} 0.75 0 below]
} -result {2.0 2.0}
test overrange-clip {codes held at 24 from 19 LSB up, where the line reaches 23.0 and 24.0} -body {
    codes::overrange {5.0 1.0} {18 19 20} {23 24 24} 0.75 16 above
} -result 3.0
test overrange-gain {a line of twice the slope puts the same codes off it} -body {
    codes::overrange {4.0 2.0} {-2 -3 -4} {2 1 0} 0.75 0 below
} -result 0.0
test overrange-nearest-off {the nearest residue off the line gives 0} -body {
    codes::overrange {4.0 1.0} {18 19} {21 23} 0.75 16 above
} -result 0.0
test overrange-wrong-side {a residue on the wrong side of the edge fails} -body {
    codes::overrange {4.0 1.0} {-2 3} {2 7} 0.75 0 below
} -returnCodes error -match glob -result {*not below*}
test overrange-bad-side {a side other than below or above fails} -body {
    codes::overrange {4.0 1.0} {-2} {2} 0.75 0 under
} -returnCodes error -match glob -result {*neither below nor above*}
test overrange-counts {residues and codes of unequal counts fail} -body {
    codes::overrange {4.0 1.0} {-2 -3} {2} 0.75 0 below
} -returnCodes error -match glob -result {*against*}
test overrange-garbled {a garbled code fails} -body {
    codes::overrange {4.0 1.0} {-2} {two} 0.75 0 below
} -returnCodes error -match glob -result {*not a number*}
test overrange-falling-line {a line that falls with the residue fails} -body {
    codes::overrange {4.0 -1.0} {-2} {6} 0.75 0 below
} -returnCodes error -match glob -result {*not positive*}

cleanupTests

# taps 1 ns apart from 1 ns: tap n passes at n + 1 ns
proc line {} { set t {}; for {set n 0} {$n < 24} {incr n} { lappend t [expr {($n + 1) * 1e-9}] }; return $t }
test position-known {STOP a quarter past tap 4 is code 5 at x = 4.25, fine code 4.75} -body {
    format %.4f [codes::fine_position 5.25e-9 [line]]
} -result 4.7500
test position-middle {STOP in the middle of code 5's bin gives 5} -body {
    format %.4f [codes::fine_position 5.5e-9 [line]]
} -result 5.0000
test position-uneven {an uneven bin is interpolated inside itself} -body {
    format %.4f [codes::fine_position 3.5e-9 {1e-9 2e-9 3e-9 5e-9 6e-9}]
} -result 2.7500
test position-swapped {taps out of order fail} -body {
    codes::fine_position 3.5e-9 {1e-9 3e-9 2e-9 5e-9}
} -returnCodes error -match glob -result {*do not increase*}
test position-underflow {STOP before the first tap fails} -body {
    codes::fine_position 0.5e-9 [line]
} -returnCodes error -match glob -result {*underflow*}
test position-overflow {STOP after the last tap fails} -body {
    codes::fine_position 30e-9 [line]
} -returnCodes error -match glob -result {*overflow*}
test position-garbled {a garbled instant fails} -body {
    codes::fine_position 3e-9 {1e-9 x 5e-9}
} -returnCodes error -match glob -result {*not a number*}

# a sine sampled as the top bench samples it: 32 instants 50 ns apart at 1249/4096 of 20 MHz
proc sampled {amplitude phase offset h2 h3} {
    set frequency [expr {1249.0 / 4096 * 20e6}]
    set values {}
    set instants {}
    for {set n 0} {$n < 32} {incr n} {
        set t [expr {160e-9 + 50e-9 * $n + 0.7e-9}]
        set w [expr {2 * acos(-1) * $frequency * $t}]
        lappend values [expr {$offset + $amplitude * sin($w + $phase) + $h2 * sin(2 * $w + 0.4) + $h3 * cos(3 * $w)}]
        lappend instants $t
    }
    return [list $values $instants $frequency]
}

test sine-fit-known {amplitude, phase and offset of a clean sine} -body {
    set fit [codes::sine_fit {*}[sampled 0.4 0.3 0.01 0 0]]
    list [format %.6f [dict get $fit amplitude]] [format %.6f [dict get $fit phase]] \
        [format %.6f [dict get $fit offset]] [expr {[dict get $fit rms] < 1e-9}]
} -result {0.400000 0.300000 0.010000 1}
test sine-fit-harmonics {unequal second and third harmonics are told apart, in both orders} -body {
    set a [codes::sine_fit {*}[sampled 0.4 0.3 0 0.002 0.0005]]
    set b [codes::sine_fit {*}[sampled 0.4 0.3 0 0.0005 0.002]]
    list [format %.5f [dict get $a h2]] [format %.5f [dict get $a h3]] \
        [format %.5f [dict get $b h2]] [format %.5f [dict get $b h3]]
} -result {0.00200 0.00050 0.00050 0.00200}
test sine-fit-residual {a second harmonic left out of the three-parameter fit shows in its rms residual} -body {
    set fit [codes::sine_fit {*}[sampled 0.4 0.3 0 0.002 0]]
    expr {[dict get $fit rms] > 0.001 && [dict get $fit rms] < 0.002}
} -result 1
test sine-fit-garbled {a garbled value fails} -body {
    lassign [sampled 0.4 0.3 0 0 0] values instants frequency
    codes::sine_fit [lreplace $values 3 3 x] $instants $frequency
} -returnCodes error -match glob -result {*not a number*}
test sine-fit-short {too few values fail} -body {
    codes::sine_fit {0.1 0.2 0.3} {0 1e-9 2e-9} 6e6
} -returnCodes error -match glob -result {*too few*}

test least-squares-line {a line through noisy-free points gives its intercept and slope} -body {
    lmap x [codes::least_squares {{1 0} {1 2} {1 5} {1 9}} {3.0 4.0 5.5 7.5}] {format %.4f $x}
} -result {3.0000 0.5000}
test least-squares-swapped {the columns swapped give the coefficients swapped} -body {
    lmap x [codes::least_squares {{0 1} {2 1} {5 1} {9 1}} {3.0 4.0 5.5 7.5}] {format %.4f $x}
} -result {0.5000 3.0000}
test least-squares-short {fewer equations than unknowns fail} -body {
    codes::least_squares {{1 0}} {3.0}
} -returnCodes error -match glob -result {*equations*}
test least-squares-singular {two equal columns fail} -body {
    codes::least_squares {{1 1} {2 2} {3 3}} {1 2 3}
} -returnCodes error -match glob -result {*singular*}
