#!/usr/bin/env tclsh
# Fine phase of the front end on transistors: samplers, C-DACs, comparator, ramp and TDC
# with its loop at the corner's lock point, driven by ideal SAR codes and the conversion's
# timing from bench sources instead of the control logic. DC inputs at coarse codes 1 to
# 30, each after one at the other end of the range, are held for 7.5 ns of tracking, less
# than the converter leaves at slow_cold; each fine position, read between the taps where CT_OUT
# rose, is held to a straight line in the ideal residue, and the worst distance from it
# is printed in LSB.
set here [file join [file dirname [file dirname [file normalize [info script]]]] scripts]
source [file join $here converter.tcl]
namespace import converter::fail

lassign [converter::bench_setup] folder vdd preamble

set lsb [expr {1.0 / 512}]
# the nominal code: the line's slope takes g, but the fine range does not; at slow_cold
# this code's g of 0.78 puts the two highest residues past the range (design failures, Benches)
set trim 22

# instants within a conversion, from its clock edge (ns): as the converter spaces
# them at slow_cold, with 42.5 ns converting and 7.5 ns of tracking
set timing {clear 1.0 clear_end 3.0 flip 18.0 pre 20.0 run 22.0 start 22.25 end 42.5 run_end 44.0}
set steps {4.0 8.0 12.0 15.0}

# coarse codes 1 to 30 alternating between both ends of the range; the ideal residues
# spread over 1.25 to 14.25 LSB, away from the coarse thresholds
set order {}
for {set low 1; set high 30} {$low < $high} {incr low; incr high -1} { lappend order $low $high }
set inputs {}
foreach code $order {
    set residue [expr {1.25 + ($code * 5 % 27) * 0.5}]
    lappend inputs [list $code $residue]
}

# Bench pin through a kit buffer, its level set at the given instants
proc pin {name initial changes} {
    set level [expr {$initial ? "{vdd}" : 0}]
    set points {}
    foreach {time bit} $changes { lappend points $time [expr {$bit ? "{vdd}" : 0}] }
    return [join [list "v$name ${name}_s 0 [converter::steps $level $points]" \
        "xb$name $name ${name}_s vddd 0 sg13g2_buf_1"] \n]
}

# A deck of the given {code residue} inputs after a warm-up conversion of the first
proc frontend_deck {inputs table save extra} {
    global trim timing steps lsb
    set inputs [linsert $inputs 0 [lindex $inputs 0]]
    set count [llength $inputs]
    foreach name {sample clr d3 d2 d1 d0 dn3 dn2 dn1 dn0 flip pre run start} { set changes($name) {} }
    set level_changes {}
    for {set n 0} {$n < $count} {incr n} {
        lassign [lindex $inputs $n] code residue
        set edge [converter::edge $n]
        set at [dict map {key instant} $timing {expr {$edge + $instant * 1e-9}}]
        # input (V, differential) while the previous conversion holds
        set input [expr {(16 * $code + $residue - 256) * $lsb}]
        if {$n == 0} { set first $input } else { lappend level_changes [expr {[converter::edge [expr {$n - 1}]] + 20e-9}] [expr {$input / 2}] }
        lappend changes(sample) [expr {$edge + 0.3e-9}] 0 [dict get $at end] 1
        lappend changes(clr) [dict get $at clear] 1 [dict get $at clear_end] 0
        # monotonic switching: bit b of C set means P was higher, so P's cap goes down
        foreach bit {4 3 2 1} side {3 2 1 0} instant $steps {
            set high [expr {($code >> $bit) & 1}]
            set time [expr {$edge + $instant * 1e-9}]
            lappend changes([expr {$high ? "d$side" : "dn$side"}]) $time 1 [dict get $at end] 0
        }
        # after the last decision the N flip cap goes down when P was lower
        if {!($code & 1)} { lappend changes(flip) [dict get $at flip] 1 [dict get $at end] 0 }
        lappend changes(pre) [dict get $at pre] 1 [dict get $at end] 0
        lappend changes(run) [dict get $at run] 1 [dict get $at run_end] 0
        lappend changes(start) [dict get $at start] 1 [dict get $at run_end] 0
    }
    set negative {}
    foreach {time value} $level_changes { lappend negative $time [expr {-$value}] }
    set lines [list [converter::supplies] \
        "* input through 100 ohm a side" \
        "vcmp inp_cm 0 $converter::vcm" "vcmn inn_cm 0 $converter::vcm" \
        "vlevp inp_cm_l inp_cm [converter::steps [expr {$first / 2}] $level_changes]" \
        "vlevn inn_cm_l inn_cm [converter::steps [expr {-$first / 2}] $negative]" \
        "rinp inp_cm_l vinp 100" "rinn inn_cm_l vinn 100" \
        "* the converter's clock, for the TDC's loop" \
        "vclk clk_s 0 pulse(0 {vdd} [expr {[converter::edge 0] - 0.05e-9}] 100p 100p 24.9n 50n)" \
        "xbclk clk clk_s vddd 0 sg13g2_buf_2" \
        "vlow low_s 0 0" "xblow low low_s vddd 0 sg13g2_buf_1" \
        [converter::trim_sources $trim]]
    foreach name [array names changes] {
        lappend lines [pin $name [expr {$name eq "sample"}] $changes($name)]
    }
    lappend lines \
        "xsp vinp topp sample vdda 0 sampler" \
        "xsn vinn topn sample vdda 0 sampler" \
        "xdp topp d3 d2 d1 d0 low rampp vref vdda 0 cdac" \
        "xdn topn dn3 dn2 dn1 dn0 flip rampn vref vdda 0 cdac" \
        "xcmp topp topn low sample outp outn valid ct_out ib_cmp vdda 0 comparator" \
        "xramp vref pre run sample trim5 trim4 trim3 trim2 trim1 trim0 rampp rampn ib_cmp ib_tdc vdda 0 ramp" \
        "xtdc start ct_out done clr clk [join [lmap k [lsort -integer -decreasing [lseq 24]] {string cat q $k}]] ib_tdc vdda 0 vddd tdc"
    lappend lines "* the TDC's outputs each into a kit cell input, as into the logic"
    foreach k [concat [lseq 24] done] {
        set node [expr {$k eq "done" ? "done" : "q$k"}]
        lappend lines "xload_$node load_$node $node vddd 0 sg13g2_inv_1"
    }
    # reltol 4e-4, tighter than the converter decks' 5e-4: at 5e-4 two of these decks
    # stopped with 'Timestep too small' as a tap rose after the capture (design failures,
    # Whole converter), and this bench's figure is a fraction of a code
    if {![regsub {\yreltol=\S+} $converter::options {reltol=4e-4} options]} {
        error "frontend: no reltol in the converter decks' options '$converter::options'"
    }
    lappend lines ".options $options" \
        [converter::transient $save $table [expr {[converter::edge $count] + 1e-9}] $extra]
    return [list [join $lines \n] $inputs]
}

proc lseq {count} {
    set values {}
    for {set k 0} {$k < $count} {incr k} { lappend values $k }
    return $values
}

set taps [lmap k [lseq 24] {string cat "v(xtdc.tap\[" $k "\])"}]
set save [concat {v(sample) v(pre) v(xtdc.tw[4]) v(ct_out) v(topp) v(topn) v(rampp) v(rampn)} $taps]
set columns [expr {[llength $save] + 1}]
proc column {vector} { return [converter::column $::save $vector] }

# ---- the loop's lock point at this corner, then three decks of ten inputs at once ----
if {[catch {
    set locks [converter::locks $folder [list [list lock_corner $preamble "at this corner"]]]
    set ic [converter::lock_ic [dict get $locks lock_corner] xtdc]
    set decks {}
    for {set part 0} {$part < 3} {incr part} {
        set name frontend_$part
        lassign [frontend_deck [lrange $inputs [expr {10 * $part}] [expr {10 * $part + 9}]] \
            [file join $folder $name.txt] $save $ic] deck used
        lappend decks [list $name [spice::start $folder $name "front end, fine phase, inputs [expr {10 * $part + 1}] to [expr {10 * $part + 10}]" "$preamble\n$deck"] $used]
    }
} message]} { fail $message }

# ---- each conversion's fine position and the nodes it rests on ----
set half [expr {$vdd / 2}]
set residues {}
set positions {}
set report {}
foreach entry $decks {
    lassign $entry name channel used
    if {[catch {
        spice::finish $folder $name $channel
        set rows [converter::table [file join $folder $name.txt] $columns]
    } message]} { fail $message }
    for {set n 1} {$n < [llength $used]} {incr n} {
        lassign [lindex $used $n] code residue
        set edge [converter::edge $n]
        set next [converter::edge [expr {$n + 1}]]
        set fall [converter::crossing $rows [column v(sample)] $half fall $edge $next]
        set pre [converter::crossing $rows [column v(pre)] $half rise $edge $next]
        # the line's start, behind the TDC's five stages of start delay
        set start [converter::crossing $rows [column {v(xtdc.tw[4])}] $half rise $edge $next]
        if {$fall eq "" || $pre eq "" || $start eq ""} { fail "$name conversion $n: no SAMPLE fall, PRE or line start" }
        set instants {}
        foreach tap $taps {
            set instant [converter::crossing $rows [column $tap] $half rise $start $next]
            if {$instant eq ""} { fail "$name conversion $n (C = $code): the line did not run to its last tap" }
            lappend instants $instant
        }
        # CT_OUT already high at the line's start is an underflow, and no rise before the last tap an
        # overflow: the position is then taken at the range's end, the least it can be off
        set stop [converter::crossing $rows [column v(ct_out)] $half rise $start $next]
        if {[converter::value_at $rows [column v(ct_out)] $start] > $half} {
            set position 0.0
            set range underflow
        } elseif {$stop eq "" || $stop > [lindex $instants end]} {
            set position 24.0
            set range overflow
        } elseif {[catch {codes::fine_position $stop $instants} position]} {
            fail "$name conversion $n (C = $code): $position"
        } else {
            set range ""
        }
        set held [expr {[converter::value_at $rows [column v(topp)] $fall] - [converter::value_at $rows [column v(topn)] $fall]}]
        set before [expr {[converter::value_at $rows [column v(topp)] [expr {$pre - 0.1e-9}]] - [converter::value_at $rows [column v(topn)] [expr {$pre - 0.1e-9}]]}]
        if {$range eq ""} {
            lappend residues $residue
            lappend positions $position
        }
        set ramps {}
        foreach instant [list $fall [expr {$pre - 0.1e-9}]] {
            foreach vector {v(rampp) v(rampn)} { lappend ramps [converter::value_at $rows [column $vector] $instant] }
        }
        lappend report [list $code $residue [expr {$held / $lsb - (16 * $code + $residue - 256)}] [expr {$before / $lsb}] {*}$ramps $position $range]
    }
}

# straight line of the fine position in the ideal residue, position = a + b r, through
# the conversions inside the fine range
if {[llength $report] != 30} { fail "[llength $report] conversions, not 30" }
if {[llength $positions] < 10} { fail "only [llength $positions] of 30 conversions ended inside the fine range" }
lassign [codes::least_squares [lmap r $residues {list 1.0 $r}] $positions] intercept slope
if {$slope <= 0} { fail "the fine position does not rise with the residue (slope $slope)" }
set worst 0.0
foreach line $report {
    lassign $line code residue held before rampp_fall rampn_fall rampp_pre rampn_pre position range
    set error [expr {($position - $intercept - $slope * $residue) / $slope}]
    if {abs($error) > abs($worst)} { set worst $error }
    puts stderr [format "C = %2d, residue %5.2f LSB: held %+6.2f LSB off the input, top plates %5.2f LSB before PRE; RAMPP %.1f, RAMPN %.1f mV at SAMPLE's fall, %.1f, %.1f mV before PRE; position %6.3f, off the line %+6.2f LSB" \
        $code $residue $held $before [expr {$rampp_fall * 1e3}] [expr {$rampn_fall * 1e3}] \
        [expr {$rampp_pre * 1e3}] [expr {$rampn_pre * 1e3}] $position $error][expr {$range eq "" ? "" : " ($range)"}]
}

puts [format "fine_error_lsb = %.3f" [expr {abs($worst)}]]
puts "out_of_range = [expr {30 - [llength $positions]}]"
puts [format "fine_per_step = %.3f" [expr {16 * $slope}]]
puts [format "fine_zero = %.3f" $intercept]
puts "vlock_v = [dict get $locks lock_corner]"
