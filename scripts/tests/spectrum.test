package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. spectrum.tcl]

proc tone {count bin amplitude {spur_bin 0} {spur 0.0}} {
    set pi [expr {acos(-1)}]
    set samples {}
    for {set n 0} {$n < $count} {incr n} {
        lappend samples [expr {0.1 + $amplitude * sin(2 * $pi * $bin * $n / $count + 0.3)
                               + $spur * sin(2 * $pi * $spur_bin * $n / $count)}]
    }
    return $samples
}

test sfdr-known {a spur 70 dB down reads 70 dB} -body {
    format %.2f [spectrum::sfdr_db [tone 64 19 0.4 7 [expr {0.4 * 10 ** (-70 / 20.0)}]] 19]
} -result 70.00
test sfdr-amplitude {a spur at half the amplitude reads 6.02 dB, not twice or half} -body {
    format %.2f [spectrum::sfdr_db [tone 64 19 0.4 3 0.2] 19]
} -result 6.02
test sfdr-worst-either-order {the larger of two unequal spurs sets SFDR in either order} -body {
    set a [tone 64 19 0.4 5 0.004]
    set b [tone 64 19 0.4 11 0.0004]
    set forward {}
    set backward {}
    foreach x $a y $b { lappend forward [expr {$x + $y - 0.1}] }
    set a [tone 64 19 0.4 5 0.0004]
    set b [tone 64 19 0.4 11 0.004]
    foreach x $a y $b { lappend backward [expr {$x + $y - 0.1}] }
    list [format %.1f [spectrum::sfdr_db $forward 19]] [format %.1f [spectrum::sfdr_db $backward 19]]
} -result {46.0 46.0}
test sfdr-wrong-bin {the signal in another bin is not the signal} -body {
    expr {[spectrum::sfdr_db [tone 64 19 0.4 7 0.004] 7] < 0}
} -result 1
test sndr-known {two spurs each 46 dB down give 43 dB} -body {
    set a [tone 64 19 0.4 5 [expr {0.4 * 10 ** (-46 / 20.0)}]]
    set b [tone 64 19 0 9 [expr {0.4 * 10 ** (-46 / 20.0)}]]
    set record {}
    foreach x $a y $b { lappend record [expr {$x + $y}] }
    format %.2f [spectrum::sndr_db $record 19]
} -result 42.99
test short-record {a record under 8 samples fails} -body {
    spectrum::sfdr_db {1 2 3} 1
} -returnCodes error -match glob -result {*too short*}
test garbled-sample {a sample that is no number fails} -body {
    spectrum::sfdr_db [lreplace [tone 64 19 0.4] 3 3 nan?] 19
} -returnCodes error -match glob -result {*not a number*}
test bad-bin {a bin beyond N/2 fails} -body {
    spectrum::sfdr_db [tone 64 19 0.4] 40
} -returnCodes error -match glob -result {*outside*}
test missing-file {a missing table fails} -body {
    spectrum::read_table /nonexistent/held.txt 2
} -returnCodes error -match glob -result {*cannot read*}
test garbled-table {a table with a broken line fails} -setup {
    set path [makeFile "0 1\n1e-9 zz\n" garbled.txt]
} -body {
    spectrum::read_table $path 2
} -returnCodes error -match glob -result {*not a number*}
test interpolate-mid {interpolation halfway between two points} -body {
    spectrum::interpolate {{0 0} {1 2} {2 6}} {0.5 1.5}
} -result {1.0 4.0}
test interpolate-outside {a time outside the record fails} -body {
    spectrum::interpolate {{0 0} {1 2}} {3}
} -returnCodes error -match glob -result {*outside*}

cleanupTests
