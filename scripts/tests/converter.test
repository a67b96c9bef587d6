package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. converter.tcl]

# a ramp of 2 V/ns in column 1 and a falling one in column 2, sampled unevenly
set rows {{0 0 1} {1e-9 2 0.5} {1.5e-9 3 0.25} {4e-9 8 -1}}

test value-at-between {a value between two rows is interpolated on its own column} -body {
    list [format %.3f [converter::value_at $rows 1 1.25e-9]] [format %.4f [converter::value_at $rows 2 1.25e-9]]
} -result {2.500 0.3750}
test value-at-row {a value at a row's instant is that row's} -body {
    converter::value_at $rows 1 1.5e-9
} -result 3.0
test value-at-late {an instant after the last row fails} -body {
    converter::value_at $rows 1 5e-9
} -returnCodes error -match glob -result {*no sample*}

# a corner header as signoff writes it, with its temperature
proc header {lines} {
    set path [makeFile [join $lines \n] header.spice]
    set ::env(SIGNOFF_HEADER) $path
}

test corner-is-test {1.2 V and 27 C is the test condition} -body {
    header {{* tt} {.option seed=1} {.temp 27} {.param vdd=1.2}}
    converter::corner_is_test 1.2
} -result 1
test corner-not-test-temperature {0 C at 1.2 V is not, nor is 27 C at 1.08 V} -body {
    header {{* corner} {.temp 0} {.param vdd=1.2}}
    set cold [converter::corner_is_test 1.2]
    header {{* corner} {.temp 27} {.param vdd=1.08}}
    list $cold [converter::corner_is_test 1.08]
} -result {0 0}
test corner-no-temperature {a header with no .temp line fails} -body {
    header {{* corner} {.param vdd=1.2}}
    converter::corner_is_test 1.2
} -returnCodes error -match glob -result {*no .temp line*}
removeFile header.spice
