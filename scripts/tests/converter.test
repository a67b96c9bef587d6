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
