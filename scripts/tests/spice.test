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
test stopped-instant {the instant of a stop is read from its log} -body {
    list [spice::stopped "x\ndoAnalyses: TRAN:  Timestep too small; time = 4.92697e-07, timestep = 1.25e-22: trouble\n"] \
         [spice::stopped "Circuit: * x\nInitial Transient Solution\n"]
} -result {4.92697e-07 {}}
test finish-retry {a deck stopped by the time step runs again at reltol 4e-4} -setup {
    set folder [makeDirectory retry]
    set handle [open [file join $folder rc.sp] w]
    puts $handle "* rc\nv1 a 0 pulse(0 1 0 1n 1n 5n 10n)\nr1 a b 1k\nc1 b 0 1p\n.options klu reltol=5e-4\n.control\ntran 0.1n 20n\n.endc\n.end"
    close $handle
    set handle [open [file join $folder rc.log] w]
    puts $handle "doAnalyses: TRAN:  Timestep too small; time = 1e-08, timestep = 1e-22: trouble with node \"a\""
    close $handle
} -body {
    set text [spice::finish $folder rc [open "|true" w]]
    set handle [open [file join $folder rc.sp]]
    set deck [read $handle]
    close $handle
    list [regexp {Initial Transient Solution} $text] [regexp {reltol=4e-4} $deck] \
        [file exists [file join $folder rc.stopped.log]]
} -cleanup {
    removeDirectory retry
} -result {1 1 1}
test finish-other-error {a deck that stops for another reason is not run again} -setup {
    set folder [makeDirectory other]
    set handle [open [file join $folder rc.sp] w]
    puts $handle "* rc\n.options klu reltol=5e-4\n.end"
    close $handle
    set handle [open [file join $folder rc.log] w]
    puts $handle "Error: no such vector v(b)"
    close $handle
} -body {
    spice::finish $folder rc [open "|true" w]
} -cleanup {
    removeDirectory other
} -returnCodes error -match glob -result {*no such vector*}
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
