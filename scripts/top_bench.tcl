#!/usr/bin/env tclsh
# Whole converter on transistors at one corner: trim search on the ramp and TDC, two
# TEST conversions, then 32 conversions of a 0.8 Vppd sine at 1249/4096 fs.
# Figures go to stdout as 'name = value'; everything else goes to the run folder.
set here [file dirname [file normalize [info script]]]
source [file join $here spice.tcl]
source [file join $here codes.tcl]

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
foreach name {SIGNOFF_DIR SIGNOFF_VDD} {
    if {![info exists env($name)]} { fail "$name is not set" }
}
set folder $env(SIGNOFF_DIR)
set vdd $env(SIGNOFF_VDD)
file delete [file join $folder notes.txt]

# bench settings
set vref 0.77
set vcm 0.35
set period 50e-9
set first_edge 60e-9
set conversions 34
set frequency [expr {1249.0 / 4096 * 20e6}]
set amplitude 0.4
set lsb [expr {1.0 / 512}]
set test_step [expr {16 * $lsb}]
set sine_start [expr {$first_edge + $period + 20e-9}]

if {[catch {set preamble [spice::preamble $root]} message]} { fail $message }

# Sources that every deck shares: supplies, the reference through its bond wire
set supplies [string map [list @VREF@ $vref] {
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vref vrefx 0 @VREF@
rref vrefx vrefl 50
lref vrefl vref 10n
}]

proc trim_sources {code} {
    set lines {}
    for {set bit 3} {$bit >= 0} {incr bit -1} {
        set level [expr {($code >> $bit) & 1 ? "{vdd}" : "0"}]
        lappend lines "vtrim$bit trim${bit}_s 0 $level" "xtrim$bit trim$bit trim${bit}_s vddd 0 sg13g2_buf_1"
    }
    return [join $lines \n]
}

# ---- trim search ----
# The ramp and TDC of this corner, driven as in a TEST conversion: the slope of the
# differential top plate and the stage delay give g, the fine LSB per stage.
proc trim_deck {code} {
    global supplies vcm
    return [string map [list @SUPPLIES@ $supplies @TRIM@ [trim_sources $code] @VCM@ $vcm] {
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
        set log [spice::run $folder trim_$code "trim search, TRIM = $code" "$preamble\n[trim_deck $code]"]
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
set edges {}
for {set n 0} {$n <= $conversions} {incr n} { lappend edges [expr {$first_edge + $n * $period}] }
set t1 [lindex $edges 1]
set test_off [expr {$t1 + 45e-9}]
set level_off [expr {$t1 + 20e-9}]
set stop [expr {[lindex $edges end] + 1e-9}]
set half_step [expr {$test_step / 2}]

set top_deck [string map [list \
    @SUPPLIES@ $supplies @TRIM@ [trim_sources $best_code] @VCM@ $vcm \
    @EDGE@ [expr {$first_edge - 0.05e-9}] @PERIOD@ $period \
    @T1@ [expr {$t1 - 20e-9}] @T1B@ [expr {$t1 - 19.9e-9}] \
    @LOFF@ $level_off @LOFFB@ [expr {$level_off + 0.1e-9}] \
    @TOFF@ $test_off @TOFFB@ [expr {$test_off + 0.1e-9}] \
    @HALF@ $half_step @AMP@ [expr {$amplitude / 2}] @FREQ@ $frequency @START@ $sine_start \
    @FROM@ [lindex $edges 2] @TO@ [lindex $edges end] @STOP@ $stop] {
@SUPPLIES@
* input: CM, TEST levels (0, then +31.25 mV), then the sine, through 100 ohm a side
vcmp inp_cm 0 @VCM@
vcmn inn_cm 0 @VCM@
vlevp inp_lev inp_cm pwl(0 0 @T1@ 0 @T1B@ @HALF@ @LOFF@ @HALF@ @LOFFB@ 0)
vlevn inn_lev inn_cm pwl(0 0 @T1@ 0 @T1B@ {-@HALF@} @LOFF@ {-@HALF@} @LOFFB@ 0)
vsinp inp_src inp_lev sin(0 @AMP@ @FREQ@ @START@)
vsinn inn_src inn_lev sin(0 {-@AMP@} @FREQ@ @START@)
rinp inp_src vinp 100
rinn inn_src vinn 100

* clock, reset and TEST through kit buffers
vclk clk_s 0 pulse(0 {vdd} @EDGE@ 100p 100p {@PERIOD@ / 2 - 100p} @PERIOD@)
vrst rst_s 0 pwl(0 0 30n 0 30.1n {vdd})
vtest test_s 0 pwl(0 {vdd} @TOFF@ {vdd} @TOFFB@ 0)
xbclk clk clk_s vddd 0 sg13g2_buf_2
xbrst rst_n rst_s vddd 0 sg13g2_buf_1
xbtest test test_s vddd 0 sg13g2_buf_1
@TRIM@

xdut vdda 0 vddd 0 vref vinp vinn clk rst_n test trim3 trim2 trim1 trim0
+ c4 c3 c2 c1 c0 f4 f3 f2 f1 f0 drdy thrumel

* result pins each into a kit cell input
xl1 l1 c4 vddd 0 sg13g2_inv_1
xl2 l2 c3 vddd 0 sg13g2_inv_1
xl3 l3 c2 vddd 0 sg13g2_inv_1
xl4 l4 c1 vddd 0 sg13g2_inv_1
xl5 l5 c0 vddd 0 sg13g2_inv_1
xl6 l6 f4 vddd 0 sg13g2_inv_1
xl7 l7 f3 vddd 0 sg13g2_inv_1
xl8 l8 f2 vddd 0 sg13g2_inv_1
xl9 l9 f1 vddd 0 sg13g2_inv_1
xl10 l10 f0 vddd 0 sg13g2_inv_1
xl11 l11 drdy vddd 0 sg13g2_inv_1

.save v(xdut.sample) v(drdy) v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0) i(vdda) i(vddd) i(vref)
.tran 0.1n @STOP@
.measure tran i_vdda avg i(vdda) from=@FROM@ to=@TO@
.measure tran i_vddd avg i(vddd) from=@FROM@ to=@TO@
.measure tran i_vref avg i(vref) from=@FROM@ to=@TO@
.control
set wr_singlescale
run
linearize v(xdut.sample) v(drdy) v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0)
wrdata codes.txt v(xdut.sample) v(drdy) v(c4) v(c3) v(c2) v(c1) v(c0) v(f4) v(f3) v(f2) v(f1) v(f0)
.endc
}]

set started [clock seconds]
if {[catch {
    set log [spice::run $folder top "whole converter, TRIM = $best_code" "$preamble\n$top_deck"]
    set values [spice::values $log {i_vdda i_vddd i_vref}]
} message]} { fail $message }
note "whole-circuit run: [expr {[clock seconds] - $started}] s"

# ---- codes ----
proc sample_of {rows time} {
    foreach row $rows {
        if {[lindex $row 0] >= $time} { return $row }
    }
    error "no sample at $time"
}

# the table: time, SAMPLE, DRDY, C[4:0], F[4:0]
set table [file join $folder codes.txt]
if {![file readable $table]} { fail "no codes.txt from the whole-circuit run" }
set rows {}
set handle [open $table]
foreach line [split [read $handle] \n] {
    set line [string trim $line]
    if {$line eq ""} continue
    if {[llength $line] != 13} { fail "codes.txt: a line of [llength $line] fields, not 13" }
    lappend rows $line
}
close $handle
if {[llength $rows] < 100} { fail "codes.txt holds no waveform" }

set missing 0
set results {}
set sampling {}
for {set n 0} {$n < $conversions} {incr n} {
    set edge [lindex $edges $n]
    set read_at [expr {[lindex $edges [expr {$n + 1}]] - 0.5e-9}]
    # sampling instant: SAMPLE through half the supply after this edge
    set instant ""
    set previous ""
    foreach row $rows {
        set time [lindex $row 0]
        if {$time < $edge} { set previous $row; continue }
        if {$previous ne "" && [lindex $previous 1] >= $vdd / 2 && [lindex $row 1] < $vdd / 2} {
            set t0 [lindex $previous 0]
            set v0 [lindex $previous 1]
            set instant [expr {$t0 + ($time - $t0) * ($v0 - $vdd / 2) / ($v0 - [lindex $row 1])}]
            break
        }
        set previous $row
        if {$time > $edge + 5e-9} break
    }
    if {$instant eq ""} { fail "conversion $n: SAMPLE did not fall within 5 ns of its clock edge" }
    lappend sampling $instant
    set row [sample_of $rows $read_at]
    if {[catch {
        set ready [codes::word [list [lindex $row 2]] $vdd]
        set coarse [codes::word [lrange $row 3 7] $vdd]
        set fine [codes::word [lrange $row 8 12] $vdd]
    } message]} {
        note "conversion $n: $message"
        incr missing
        lappend results {}
        continue
    }
    if {!$ready || $fine < 1 || $fine > 23} { incr missing }
    lappend results [list $coarse $fine $ready]
    note [format "conversion %2d: sampled at %.3f ns, C = %2d, F = %2d, DRDY = %d" $n [expr {$instant * 1e9}] $coarse $fine $ready]
}

# one-point correction from the two TEST conversions
lassign [lindex $results 0] - fine_zero
lassign [lindex $results 1] - fine_one
if {$fine_zero eq "" || $fine_one eq ""} { fail "a TEST conversion gave no code" }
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

set power [expr {-($vdd * ([dict get $values i_vdda] + [dict get $values i_vddd]) + $vref * [dict get $values i_vref]) * 1e3}]

puts [format "trim_code = %d" $best_code]
puts [format "gain_g = %.4f" $best_g]
puts [format "f0 = %d" $fine_zero]
puts [format "k = %d" $steps]
puts [format "aperture_ns = %.3f" [expr {$delay * 1e9}]]
puts [format "offset_lsb = %.2f" $mean]
puts [format "error_lsb = %.3f" $worst]
puts [format "missing = %d" $missing]
puts [format "power_mw = %.4f" $power]
