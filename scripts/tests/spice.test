package require tcltest
namespace import tcltest::*
source [file join [file dirname [info script]] .. spice.tcl]

test check-clean {a clean log passes and is returned} -setup {
    set log [makeFile "Circuit: * x\nInitial Transient Solution\nNo. of Data Rows : 10\nvalue = 1.5\n" clean.log]
} -body {
    string length [spice::check $log clean 0 ""]
} -result 74
test check-twice {a deck that simulates twice fails} -setup {
    set log [makeFile "Circuit: * x\nInitial Transient Solution\nNo. of Data Rows : 10\n Initial Transient Solution\nNo. of Data Rows : 10\n" twice.log]
} -body {
    spice::check $log twice 0 ""
} -returnCodes error -match glob -result {*ran 2 transient analyses, not 1*}
test check-none {a log without a transient analysis fails} -setup {
    set log [makeFile "Circuit: * x\nvalue = 1.5\n" none.log]
} -body {
    spice::check $log none 0 ""
} -returnCodes error -match glob -result {*ran 0 transient analyses, not 1*}
test check-counted {a bench that asks for two analyses passes with two} -setup {
    set log [makeFile "Initial Transient Solution\nInitial Transient Solution\n" two.log]
} -body {
    string length [spice::check $log two 0 "" 2]
} -result 54
test check-error-line {an ngspice error line fails the run} -setup {
    set log [makeFile "Circuit: * x\nError: no such vector v(xdut.vref)\nNo. of Data Rows : 10\n" error.log]
} -body {
    spice::check $log error 0 ""
} -returnCodes error -match glob -result {*no such vector*}
test check-timestep {a time step too small fails the run} -setup {
    set log [makeFile "doAnalyses: TRAN:  Timestep too small; time = 1e-9\n" step.log]
} -body {
    spice::check $log step 0 ""
} -returnCodes error -match glob -result {*Timestep too small*}
test check-crash {a run that exits abnormally fails even with a clean log} -setup {
    set log [makeFile "Circuit: * x\n" crash.log]
} -body {
    spice::check $log crash 1 "child killed: segmentation violation"
} -returnCodes error -match glob -result {*did not finish*}
test check-missing-log {a run without a log fails} -body {
    spice::check /nonexistent/run.log missing 0 ""
} -returnCodes error -match glob -result {*}
test values-named {printed values are read, and a missing one fails} -body {
    set values [spice::values "i_vdda = -3.2e-04\nother text\nt_tap0 =  2.7e-08 at= 1\n" {i_vdda t_tap0}]
    list [dict get $values i_vdda] [dict get $values t_tap0]
} -result {-3.2e-04 2.7e-08}
test values-missing {a value the bench needs and did not get fails} -body {
    spice::values "i_vdda = 1\n" {i_vdda i_vref}
} -returnCodes error -match glob -result {*no value for i_vref*}

cleanupTests
