# Decks of the whole converter on transistors, for the command benches
source [file join [file dirname [file normalize [info script]]] spice.tcl]
source [file join [file dirname [file normalize [info script]]] codes.tcl]

namespace eval converter {
    namespace export fail
    variable root [file dirname [file dirname [file normalize [info script]]]]
    # VREF sets full scale: 0.77 V left the codes 2.4% wide of 1.0 Vppd in the first
    # whole-circuit run at tt (input and wiring capacitance on the top plates)
    variable vref 0.789
    variable vcm 0.35
    variable period 50e-9
    variable first_edge 60e-9
    # simulator settings of the whole-circuit decks: .options, the transient's step
    # and its largest step ("" leaves ngspice's default, the step itself)
    variable options "klu reltol=5e-4 rshunt=1e12"
    variable step 0.1n
    variable max_step ""
    # the TDC's delay-locked loop: its loop node VC and the main and replica lines' bias
    # nodes VBM and VBR, which sit at one voltage in lock
    variable dll_nodes {VC VBM VBR}
}

# Ends a command bench: the message on stderr under the bench's name, exit status 1
proc converter::fail {message} {
    puts stderr "[file rootname [file tail $::argv0]]: $message"
    exit 1
}

# Run folder, supply and deck preamble of a command bench; a missing variable or
# netlist ends the bench with an error
proc converter::bench_setup {} {
    variable root
    foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
        if {![info exists ::env($name)]} { fail "$name is not set" }
    }
    if {[catch {set preamble [spice::preamble $root]} message]} { fail $message }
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

# The ramp's static TRIM[5:0] pins, each through a kit buffer
proc converter::trim_sources {code} {
    if {![string is integer -strict $code] || $code < 0 || $code > 63} { error "converter: TRIM code '$code'" }
    set lines {}
    for {set bit 5} {$bit >= 0} {incr bit -1} {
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
    variable options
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
    lappend lines "xdut vdda 0 vddd 0 vref vinp vinn clk rst_n test trim5 trim4 trim3 trim2 trim1 trim0" \
        "+ c4 c3 c2 c1 c0 f4 f3 f2 f1 f0 drdy thrumel"
    lappend lines "* result pins each into a kit cell input"
    set index 0
    foreach pin {c4 c3 c2 c1 c0 f4 f3 f2 f1 f0 drdy} {
        lappend lines "xload[incr index] load$index $pin vddd 0 sg13g2_inv_1"
    }
    # the sparse solver takes 30% more CPU time than KLU on this netlist; reltol 5e-4 takes
    # half the time of the block benches' 1e-4 with the same codes, though the fine position
    # of a conversion near a coarse boundary moves 0.44 code between them, and every cheaper
    # setting tried moved a code (design failures, Whole-circuit simulation cost)
    # rshunt lets the slow corner's operating point converge (the TDC's bias)
    lappend lines ".options $options" [transient $save $table $stop $extra]
    return [join $lines \n]
}

# The .save line, EXTRA deck lines and the .control block of a whole-circuit deck: one
# transient to STOP, then the saved vectors and the supply currents written to TABLE
proc converter::transient {save table stop extra} {
    variable step
    variable max_step
    # the one transient runs from .control: a .tran line as well would make 'ngspice -b'
    # simulate the whole deck a second time after the block; linearize evaluates the
    # deck's .measure lines again on its new plot, so it keeps the supply currents too
    # a node name with brackets reads as an index in .control, so such a vector is
    # copied under a plain name before linearize and wrdata take it; 'rusage all' logs
    # the run's timepoints, iterations and analysis time (CPU seconds)
    set copies {}
    set written {}
    foreach vector $save {
        if {[regexp {^v\((.*\[.*)\)$} $vector -> node]} {
            set name "probe[llength $copies]"
            lappend copies "let $name = \"$node\""
            lappend written $name
        } else {
            lappend written $vector
        }
    }
    set lines [list ".save [join $save] i(vdda) i(vddd) i(vref)" $extra]
    lappend lines ".control" "set wr_singlescale" [string trim "tran $step $stop [expr {$max_step eq "" ? "" : "0 $max_step"}]"] "rusage all" {*}$copies \
        "linearize [join $written] i(vdda) i(vddd) i(vref)" "wrdata $table [join $written]" ".endc"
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

# Value of column COLUMN at TIME, interpolated between the rows around it
proc converter::value_at {rows column time} {
    set previous ""
    foreach row $rows {
        if {[lindex $row 0] >= $time} {
            if {$previous eq ""} { return [lindex $row $column] }
            set t0 [lindex $previous 0]
            set t1 [lindex $row 0]
            set v0 [lindex $previous $column]
            if {$t1 == $t0} { return $v0 }
            return [expr {$v0 + ([lindex $row $column] - $v0) * ($time - $t0) / ($t1 - $t0)}]
        }
        set previous $row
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

# Index of a saved vector in a wrdata table whose first column is time
proc converter::column {save vector} {
    set index [lsearch -exact $save $vector]
    if {$index < 0} { error "converter: $vector is not among the saved vectors" }
    return [expr {$index + 1}]
}

# Deck lines that hold conditions at test: 1.2 V and 27 C with the corner's process
proc converter::at_test {preamble} {
    return "$preamble\n.temp 27\n.param vdd=1.2"
}

# Whether the corner's own supply and temperature are those at test, read from the
# corner's header (its last .temp line) and SIGNOFF_VDD
proc converter::corner_is_test {vdd} {
    set handle [open $::env(SIGNOFF_HEADER)]
    set text [read $handle]
    close $handle
    set temperature ""
    foreach line [split $text \n] {
        regexp -nocase {^\s*\.temp\s+([-+0-9.eE]+)} $line -> temperature
    }
    if {![string is double -strict $temperature]} { error "converter: no .temp line in $::env(SIGNOFF_HEADER)" }
    return [expr {abs($vdd - 1.2) < 1e-9 && abs($temperature - 27) < 1e-9}]
}

# ---- trim search ----
# The ramp and TDC of this corner, driven as in a TEST conversion at 0: the slope of
# the differential top plate and the stage delay give g, the fine LSB per stage.
# The comparator's SAMPLE is held high, so its input pair stays off the top plates and
# the slope is read on the capacitance that sampled the input: the fine conversion
# balances charge at a zero difference, where the pair's gate and Miller capacitance
# carry no differential charge.
# IC holds the .ic lines that start the TDC's loop (instance xtdc) at its lock point.
proc converter::trim_deck {code ic} {
    variable vcm
    return [string map [list @SUPPLIES@ [supplies] @TRIM@ [trim_sources $code] @VCM@ $vcm @IC@ $ic] {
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
vclk clk_s 0 pulse(0 {vdd} 9.95n 100p 100p 24.9n 50n)
xb0 clk clk_s vddd 0 sg13g2_buf_2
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
xcmp topp topn low vdda outp outn valid ct_out ib_cmp vdda 0 comparator
xramp vref pre run sample trim5 trim4 trim3 trim2 trim1 trim0 rampp rampn ib_cmp ib_tdc vdda 0 ramp
xtdc run low done clr clk q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ib_tdc vdda 0 vddd tdc
@IC@
.options klu rshunt=1e12
.save v(topp) v(topn) v(run) v(xtdc.tap[0]) v(xtdc.tap[23])
.measure tran t_run when v(run)={vdd/2} rise=1
.measure tran vp_early find v(topp) at=29n
.measure tran vn_early find v(topn) at=29n
.measure tran vp_late find v(topp) at=41n
.measure tran vn_late find v(topn) at=41n
.measure tran t_tap0 when v(xtdc.tap[0])={vdd/2} cross=1 td=26n
.measure tran t_tap23 when v(xtdc.tap[23])={vdd/2} cross=1 td=26n
.control
tran 0.05n 60n
.endc
}]
}

# g of the given trim codes, each a deck run at once; returns a dict code -> g
proc converter::trim_gains {folder at_test codes ic note} {
    set lsb [expr {1.0 / 512}]
    set channels {}
    foreach code $codes {
        dict set channels $code [spice::start $folder trim_$code "trim search at 1.2 V and 27 C, TRIM = $code" "$at_test\n[trim_deck $code $ic]"]
    }
    set gains {}
    foreach code $codes {
        set log [spice::finish $folder trim_$code [dict get $channels $code]]
        set values [spice::values $log {vp_early vn_early vp_late vn_late t_tap0 t_tap23}]
        set early [expr {[dict get $values vp_early] - [dict get $values vn_early]}]
        set late [expr {[dict get $values vp_late] - [dict get $values vn_late]}]
        set slope [expr {($early - $late) / 12e-9}]
        set delay [expr {([dict get $values t_tap23] - [dict get $values t_tap0]) / 23}]
        set g [expr {$slope * $delay / $lsb}]
        {*}$note [format "trim %2d: slope %.4f mV/ns, Td %.4f ns, g %.4f" $code [expr {$slope * 1e-6}] [expr {$delay * 1e9}] $g]
        dict set gains $code $g
    }
    return $gains
}

# The trim search of a tester at 1.2 V and 27 C: g at both ends of the code range,
# the code that a straight line between them puts nearest 0.9925 (the middle of
# 0.985 to 1.000), then that code and its neighbour towards the target simulated;
# the simulated code nearest the target wins. Returns {code g}.
proc converter::trim_search {folder at_test ic note} {
    set target 0.9925
    set ends [trim_gains $folder $at_test {0 63} $ic $note]
    set g0 [dict get $ends 0]
    set g63 [dict get $ends 63]
    if {$g63 <= $g0} { error "converter: g does not rise with TRIM (g0 $g0, g63 $g63)" }
    set code [expr {max(0, min(63, round(($target - $g0) / ($g63 - $g0) * 63)))}]
    set line [expr {$g0 + ($g63 - $g0) * $code / 63.0}]
    set other [expr {$line < $target ? $code + 1 : $code - 1}]
    set other [expr {max(0, min(63, $other))}]
    set more {}
    foreach candidate [lsort -unique -integer [list $code $other]] {
        if {![dict exists $ends $candidate]} { lappend more $candidate }
    }
    set gains $ends
    if {$more ne ""} { set gains [dict merge $ends [trim_gains $folder $at_test $more $ic $note]] }
    set best ""
    dict for {candidate g} $gains {
        if {$best eq "" || abs($g - $target) < abs([lindex $best 1] - $target)} { set best [list $candidate $g] }
    }
    {*}$note [format "trim search: TRIM = %d, g = %.4f" {*}$best]
    return $best
}

# ---- the TDC's delay-locked loop ----
# Lock point of the loop at the conditions of a deck, found as the tdc bench finds it: the
# TDC alone (its loop does not depend on the ramp's current, only its pump does), the loop
# node held at a trial VC (the lines' bias nodes on their feeds from it, so that the replica's
# kick on its own node counts) and the replica launched on the first CLK edge; the phase error at
# the update, pe = (72-stage delay) - T, is extrapolated from the replica's first 16 taps (RIN
# to RT[3], then 68 stages at the mean delay of RT[3] to RT[15]), so a trial simulates 22 ns.
# A trial at 0.6 V, one 40 mV towards lock, then two secant steps on the replica's relative
# speed T / (T + pe); the last trial runs the whole replica to the detector's flops, whose
# phase error (the extrapolation misses up to 0.6 ns of it: the last stage's flop load and the
# launch path) moves VC along the last secant slope. That phase error must be within 2 ns
# (4% of the replica's 50 ns, well inside the loop's capture), or the bench fails. The main
# line is idle.
proc converter::lock_deck {} {
    return [string map [list @SUPPLIES@ [supplies]] {
@SUPPLIES@
iib ib_tdc 0 10u
vclk clk_s 0 pulse(0 {vdd} 2n 100p 100p 24.9n 50n)
vlow low_s 0 0
vhigh high_s 0 {vdd}
xbclk clk clk_s vddd 0 sg13g2_buf_2
xblow low low_s vddd 0 sg13g2_buf_1
xbhigh high high_s vddd 0 sg13g2_buf_1
xtdc low low done high clk q23 q22 q21 q20 q19 q18 q17 q16 q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0 ib_tdc vdda 0 vddd tdc
vfc xtdc.vc 0 0.6
.options klu rshunt=1e12
.save v(xtdc.rin) v(xtdc.rt[3]) v(xtdc.rt[15]) v(xtdc.e) v(xtdc.rf) v(vddd)
.control
set vk0 = 0.6
set vcur = 0.6
foreach k 0 1 2 3
  if $k eq 1
    let vnew = $vk0 + 0.04 * (2 * ($pe0 gt 0) - 1)
    set vcur = "$&vnew"
  end
  if $k ge 2
    let s0 = 50e-9 / (50e-9 + $pe0)
    let s1 = 50e-9 / (50e-9 + $pe1)
    let vnew = $vk1 + (1 - s1) * ($vk1 - $vk0) / (s1 - s0)
    set vcur = "$&vnew"
  end
  alter vfc dc=$vcur
  if $k eq 3
    tran 5p 60n 0 50p
  else
    tran 5p 22n 0 50p
  end
  let vth = v(vddd)[0] / 2
  meas tran t0 when v(xtdc.rin)=$&vth rise=1
  meas tran t3 when v(xtdc.rt[3])=$&vth rise=1
  meas tran t15 when v(xtdc.rt[15])=$&vth rise=1
  let pe = (t3 - t0) + 68 * (t15 - t3) / 12 - 50e-9
  let pen = pe * 1e12
  echo "lock search: VC = $vcur V, phase error $&pen ps (extrapolated)"
  if $k eq 3
    meas tran te when v(xtdc.e)=$&vth rise=1
    meas tran tr when v(xtdc.rf)=$&vth rise=1
    let pefull = tr - te
    let slope = ($pe1 - $pe0) / ($vk1 - $vk0)
    let vfix = $vcur - pefull / slope
    let pen = pefull * 1e12
    echo "lock search: VC = $vcur V, phase error $&pen ps (whole line)"
    set pe_full = "$&pefull"
    set v_fixed = "$&vfix"
  end
  if $k ge 1
    set vk0 = "$vk1"
    set pe0 = "$pe1"
  end
  set vk1 = "$vcur"
  set pe1 = "$&pe"
  if $k eq 0
    set pe0 = "$&pe"
  end
  destroy
end
let pel = $pe_full * 1e12
echo "vlock = $v_fixed"
echo "pe_lock_ps = $&pel"
rusage time
.endc
}]
}

# Lock runs, all at once: RUNS lists {name conditions title}, CONDITIONS the deck's
# preamble (corner or test conditions). Returns a dict name -> VC at lock (V); a run
# whose last trial ends with |pe| over 2 ns fails.
proc converter::locks {folder runs} {
    set channels {}
    foreach run $runs {
        lassign $run name conditions title
        dict set channels $name [spice::start $folder $name "lock point of the TDC's loop, $title" "$conditions\n[lock_deck]"]
    }
    set result {}
    foreach run $runs {
        set name [lindex $run 0]
        set log [spice::finish $folder $name [dict get $channels $name] 4]
        set values [spice::values $log {vlock pe_lock_ps}]
        if {abs([dict get $values pe_lock_ps]) > 2000} {
            error "converter: $name found no lock point (phase error [dict get $values pe_lock_ps] ps at VC = [dict get $values vlock] V)"
        }
        dict set result $name [dict get $values vlock]
    }
    return $result
}

# Lock points at test (lock_test) and at the corner's own supply and temperature
# (lock_corner); a corner at 1.2 V and 27 C is the test condition itself and takes the
# test lock point without a second run
proc converter::test_locks {folder at_test preamble vdd} {
    set same [corner_is_test $vdd]
    set runs [list [list lock_test $at_test "at 1.2 V and 27 C"]]
    if {!$same} { lappend runs [list lock_corner $preamble "at this corner's supply and temperature"] }
    set result [locks $folder $runs]
    if {$same} { dict set result lock_corner [dict get $result lock_test] }
    return $result
}

# Deck lines that start the loop's nodes of the TDC instance PATH at VC = VLOCK: each held
# through a switch to a source at VLOCK for the operating point and the first nanosecond,
# then released (with .ic lines instead, the operating point of a trim deck at ss failed
# where its neighbours converged); the power-up preset is over at the operating point,
# whose timer nodes (the preset's and the acquisition mode's) sit at the rail, so the loop tracks
proc converter::lock_ic {vlock path} {
    variable dll_nodes
    set lines [list "vdll_lock dll_lock 0 $vlock" \
        "vdll_hold dll_hold 0 pwl(0 1 1n 1 1.1n 0)" \
        ".model dll_hold_sw sw vt=0.5 vh=0 ron=1 roff=1e15"]
    foreach node $dll_nodes {
        lappend lines "sdll_[string tolower $node] $path.[string tolower $node] dll_lock dll_hold 0 dll_hold_sw"
    }
    return [join $lines \n]
}
