# Decks of the whole converter on transistors, for the command benches
namespace eval converter {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # VREF sets full scale: 0.77 V left the codes 2.4% wide of 1.0 Vppd in the first
    # whole-circuit run at tt (input and wiring capacitance on the top plates)
    variable vref 0.789
    variable vcm 0.35
    variable period 50e-9
    variable first_edge 60e-9
}

# Run folder, supply and deck preamble of a command bench; a missing variable or
# netlist ends the bench with an error
proc converter::bench_setup {bench} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} {
            puts stderr "$bench: $name is not set"
            exit 1
        }
    }
    if {[catch {set preamble [spice::preamble $root]} message]} {
        puts stderr "$bench: $message"
        exit 1
    }
    return [list $::env(SIGNOFF_DIR) $::env(SIGNOFF_VDD) $preamble]
}

# Clock edge that starts conversion N
proc converter::edge {n} {
    variable period
    variable first_edge
    return [expr {$first_edge + $n * $period}]
}

proc converter::supplies {} {
    variable vref
    return [join [list \
        "vdda vdda 0 {vdd}" \
        "vddd vddd 0 {vdd}" \
        "vref vrefx 0 $vref" \
        "rref vrefx vrefl 50" \
        "lref vrefl vref 10n"] \n]
}

proc converter::trim_sources {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 15} { error "converter: TRIM code '$code'" }
    set lines {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vtrim$bit trim${bit}_s 0 $level" "xtrim$bit trim$bit trim${bit}_s vddd 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# PWL text of a level that changes at the given times, with 100 ps edges
proc converter::steps {initial changes} {
    set points [list 0 $initial]
    set level $initial
    foreach {time value} $changes {
        lappend points [format %.4g $time] $level [format %.4g [expr {$time + 0.1e-9}]] $value
        set level $value
    }
    return "pwl([join $points])"
}

# A run of conversions: LEVELS are the differential inputs (V) of each conversion,
# TESTS its TEST pin (0 or 1); SINE, when given, is {amplitude frequency start phase}
# (phase in degrees) added on top; SAVE lists the vectors written to TABLE, a full
# path because ngspice runs in the project's root; EXTRA
# holds more deck lines.
proc converter::deck {trim levels tests sine save table extra} {
    variable vcm
    set count [llength $levels]
    if {$count == 0 || [llength $tests] != $count} { error "converter: [llength $levels] levels and [llength $tests] TEST flags" }

    # the input moves while the previous conversion holds, the TEST pin just before the edge
    set level_changes {}
    set test_changes {}
    for {set n 1} {$n < $count} {incr n} {
        lappend level_changes [expr {[edge [expr {$n - 1}]] + 20e-9}] [expr {[lindex $levels $n] / 2.0}]
        if {[lindex $tests $n] != [lindex $tests [expr {$n - 1}]]} {
            lappend test_changes [expr {[edge $n] - 2e-9}] [expr {[lindex $tests $n] ? "{vdd}" : 0}]
        }
    }
    set negative {}
    foreach {time value} $level_changes { lappend negative $time [expr {-$value}] }
    set half [expr {[lindex $levels 0] / 2.0}]
    set stop [expr {[edge $count] + 1e-9}]

    set lines [list [supplies]]
    lappend lines "* input through 100 ohm a side" \
        "vcmp inp_cm 0 $vcm" "vcmn inn_cm 0 $vcm" \
        "vlevp inp_lev inp_cm [steps $half $level_changes]" \
        "vlevn inn_lev inn_cm [steps [expr {-$half}] $negative]"
    if {$sine ne ""} {
        lassign $sine amplitude frequency start phase
        lappend lines "vsinp inp_src inp_lev sin(0 [expr {$amplitude / 2.0}] $frequency $start 0 $phase)" \
            "vsinn inn_src inn_lev sin(0 [expr {-$amplitude / 2.0}] $frequency $start 0 $phase)"
    } else {
        lappend lines "vsinp inp_src inp_lev 0" "vsinn inn_src inn_lev 0"
    }
    lappend lines "rinp inp_src vinp 100" "rinn inn_src vinn 100"
    lappend lines "* clock, reset and TEST through kit buffers" \
        "vclk clk_s 0 pulse(0 {vdd} [expr {[edge 0] - 0.05e-9}] 100p 100p 24.9n 50n)" \
        "vrst rst_s 0 pwl(0 0 30n 0 30.1n {vdd})" \
        "vtest test_s 0 [steps [expr {[lindex $tests 0] ? "{vdd}" : 0}] $test_changes]" \
        "xbclk clk clk_s vddd 0 sg13g2_buf_2" \
        "xbrst rst_n rst_s vddd 0 sg13g2_buf_1" \
        "xbtest test test_s vddd 0 sg13g2_buf_1" \
        [trim_sources $trim]
    lappend lines "xdut vdda 0 vddd 0 vref vinp vinn clk rst_n test trim3 trim2 trim1 trim0" \
        "+ c4 c3 c2 c1 c0 f4 f3 f2 f1 f0 drdy thrumel"
    lappend lines "* result pins each into a kit cell input"
    set index 0
    foreach pin {c4 c3 c2 c1 c0 f4 f3 f2 f1 f0 drdy} {
        lappend lines "xload[incr index] load$index $pin vddd 0 sg13g2_inv_1"
    }
    # KLU halves the run time of this netlist; a looser relative tolerance than the
    # block benches' halves it again and still resolves a tenth of an LSB
    # rshunt lets the slow corner's operating point converge (the TDC's bias)
    lappend lines ".options klu reltol=5e-4 rshunt=1e12"
    # the one transient runs from .control: a .tran line as well would make 'ngspice -b'
    # simulate the whole deck a second time after the block; linearize evaluates the
    # deck's .measure lines again on its new plot, so it keeps the supply currents too
    set vectors "[join $save] i(vdda) i(vddd) i(vref)"
    lappend lines ".save $vectors" $extra
    lappend lines ".control" "set wr_singlescale" "tran 0.1n $stop" "linearize $vectors" "wrdata $table [join $save]" ".endc"
    return [join $lines \n]
}

# Rows of a wrdata table with COLUMNS numbers each
proc converter::table {path columns} {
    if {![file readable $path]} { error "converter: no table $path" }
    set rows {}
    set handle [open $path]
    foreach line [split [read $handle] \n] {
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $columns} { error "converter: $path has a line of [llength $line] fields, not $columns" }
        lappend rows $line
    }
    close $handle
    if {[llength $rows] < 100} { error "converter: $path holds no waveform" }
    return $rows
}

# First row at or after TIME
proc converter::row_at {rows time} {
    foreach row $rows {
        if {[lindex $row 0] >= $time} { return $row }
    }
    error "converter: no sample at $time"
}

# Time at which column COLUMN crosses LEVEL in the given direction, searched from FROM to TO
proc converter::crossing {rows column level direction from to} {
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $from} { set previous $row; continue }
        if {$time > $to} break
        if {$previous ne ""} {
            set v0 [lindex $previous $column]
            set v1 [lindex $row $column]
            if {($direction eq "fall" && $v0 >= $level && $v1 < $level) ||
                ($direction eq "rise" && $v0 <= $level && $v1 > $level)} {
                set t0 [lindex $previous 0]
                return [expr {$t0 + ($time - $t0) * ($v0 - $level) / ($v0 - $v1)}]
            }
        }
        set previous $row
    }
    return ""
}
