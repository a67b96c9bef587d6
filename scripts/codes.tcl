# Output codes of the top-level run: bits, one-point correction, error against the input
namespace eval codes {}

proc codes::check_number {value what} {
    if {![string is double -strict $value]} { error "codes: $what '$value' is not a number" }
}

# Word from bit voltages, MSB first, each judged against half the supply
proc codes::word {voltages vdd} {
    check_number $vdd "supply"
    set word 0
    foreach voltage $voltages {
        check_number $voltage "bit voltage"
        if {$voltage > 0.6 * $vdd} {
            set bit 1
        } elseif {$voltage < 0.4 * $vdd} {
            set bit 0
        } else {
            error "codes: bit voltage $voltage lies between the logic levels of a $vdd V supply"
        }
        set word [expr {2 * $word + $bit}]
    }
    return $word
}

# One-point gain correction: D = 16 C + round(16 (F - floor(F0)) / k) - round(16 frac(F0) / k),
# clamped to 0..511 (model/thrumel_codes.sv holds the same for the logic bench and the model).
# Only the whole part of F0 is scaled with F. Its fraction, scaled too, would let the
# rounding merge two whole fine codes inside a segment; taken off as a whole number
# of codes instead, the surplus code falls at the coarse boundary among the partial
# codes. Beyond full scale the sum runs past 0 or 511 and is held there, never folded.
proc codes::corrected {coarse fine fine_zero fine_per_step} {
    foreach value [list $coarse $fine $fine_zero $fine_per_step] { check_number $value "code" }
    if {$fine_per_step <= 0} { error "codes: fine codes per coarse step must be positive, not $fine_per_step" }
    set whole [expr {floor($fine_zero)}]
    set code [expr {16 * $coarse + round(16.0 * ($fine - $whole) / $fine_per_step)
                    - round(16.0 * ($fine_zero - $whole) / $fine_per_step)}]
    return [expr {min(511, max(0, $code))}]
}

# Ideal code of a differential input: Vd / LSB + 256, LSB = 1 V / 512
proc codes::ideal {differential} {
    check_number $differential "input"
    return [expr {$differential * 512.0 + 256.0}]
}

# Errors after removal of their mean; returns {mean worst-absolute errors}
proc codes::spread {codes ideals} {
    if {[llength $codes] != [llength $ideals] || [llength $codes] == 0} {
        error "codes: [llength $codes] codes against [llength $ideals] ideal values"
    }
    set errors {}
    foreach code $codes ideal $ideals {
        check_number $code "code"
        check_number $ideal "ideal code"
        lappend errors [expr {$code - $ideal}]
    }
    set mean [expr {[tcl::mathop::+ {*}$errors] / double([llength $errors])}]
    set worst 0.0
    set centred {}
    foreach error $errors {
        set error [expr {$error - $mean}]
        lappend centred $error
        if {abs($error) > $worst} { set worst [expr {abs($error)}] }
    }
    return [list $mean $worst $centred]
}

# Aperture delay: the lag of the sampling instant behind the given edges that best
# fits the codes to a sine of known amplitude and frequency, searched on a grid.
# Returns {delay mean worst errors}.
proc codes::fit_sine {codes edges amplitude frequency start {span 2e-9} {step 5e-12}} {
    foreach value [list $amplitude $frequency $start $span $step] { check_number $value "sine setting" }
    set best {}
    for {set delay [expr {-$span}]} {$delay <= $span + 1e-15} {set delay [expr {$delay + $step}]} {
        set ideals {}
        foreach edge $edges {
            check_number $edge "edge time"
            lappend ideals [ideal [expr {$amplitude * sin(2.0 * acos(-1) * $frequency * ($edge + $delay - $start))}]]
        }
        lassign [spread $codes $ideals] mean worst errors
        set sum 0.0
        foreach error $errors { set sum [expr {$sum + $error * $error}] }
        if {$best eq "" || $sum < [lindex $best 0]} { set best [list $sum $delay $mean $worst $errors] }
    }
    return [lrange $best 1 end]
}

# Fine code with its fraction, from where STOP fell between the delay line's taps.
# TAPS are the instants at which taps 0 to 23 passed, STOP the instant at which the
# comparator's CT_OUT rose. Code F means that F taps had passed, so the line's
# position x = F - 1 + (STOP - tap F-1) / (tap F - tap F-1) lies in [F - 1, F), and
# code F stands for the middle of that bin: the fine code is x + 1/2. This is the
# information that a tester's 8 input steps over one code give. A STOP before the
# first tap or after the last (underflow, overflow) has no fraction and fails.
proc codes::fine_position {stop taps} {
    check_number $stop "STOP instant"
    if {[llength $taps] < 2} { error "codes: [llength $taps] tap instants" }
    set previous ""
    foreach tap $taps {
        check_number $tap "tap instant"
        if {$previous ne "" && $tap <= $previous} { error "codes: tap instants do not increase ($previous, then $tap)" }
        set previous $tap
    }
    set passed 0
    foreach tap $taps {
        if {$tap >= $stop} break
        incr passed
    }
    if {$passed == 0} { error "codes: STOP at $stop came before the first tap (underflow)" }
    if {$passed == [llength $taps]} { error "codes: STOP at $stop came after the last tap (overflow)" }
    set before [lindex $taps [expr {$passed - 1}]]
    set after [lindex $taps $passed]
    return [expr {$passed - 1 + ($stop - $before) / ($after - $before) + 0.5}]
}

# Least-squares solution of A x = b by the normal equations; ROWS holds the rows of A
proc codes::least_squares {rows values} {
    set size [llength [lindex $rows 0]]
    if {[llength $rows] != [llength $values] || [llength $rows] < $size} {
        error "codes: [llength $rows] equations for $size unknowns and [llength $values] values"
    }
    # normal matrix with the right-hand side as its last column
    set matrix {}
    for {set i 0} {$i < $size} {incr i} {
        set line {}
        for {set j 0} {$j <= $size} {incr j} {
            set sum 0.0
            foreach row $rows value $values {
                set other [expr {$j < $size ? [lindex $row $j] : $value}]
                set sum [expr {$sum + [lindex $row $i] * $other}]
            }
            lappend line $sum
        }
        lappend matrix $line
    }
    # Gauss-Jordan elimination with partial pivoting
    for {set i 0} {$i < $size} {incr i} {
        set pivot $i
        for {set r [expr {$i + 1}]} {$r < $size} {incr r} {
            if {abs([lindex $matrix $r $i]) > abs([lindex $matrix $pivot $i])} { set pivot $r }
        }
        if {abs([lindex $matrix $pivot $i]) < 1e-300} { error "codes: the fit is singular" }
        set swap [lindex $matrix $i]
        lset matrix $i [lindex $matrix $pivot]
        lset matrix $pivot $swap
        set head [lindex $matrix $i]
        set scale [lindex $head $i]
        set head [lmap x $head {expr {$x / $scale}}]
        lset matrix $i $head
        for {set r 0} {$r < $size} {incr r} {
            if {$r == $i} continue
            set factor [lindex $matrix $r $i]
            lset matrix $r [lmap x [lindex $matrix $r] y $head {expr {$x - $factor * $y}}]
        }
    }
    return [lmap line $matrix {lindex $line end}]
}

# Sine fit at a known frequency (IEEE Std 1241, three parameters) of VALUES taken at
# INSTANTS (s): a dict of the fundamental's amplitude, its phase (rad, of a sine), the
# offset and the rms residual, all in the values' unit, and the amplitudes of the second
# and third harmonics from a fit of the fundamental and both harmonics together
proc codes::sine_fit {values instants frequency} {
    check_number $frequency "frequency"
    if {[llength $values] != [llength $instants]} {
        error "codes: [llength $values] values at [llength $instants] instants"
    }
    if {[llength $values] < 8} { error "codes: [llength $values] values are too few for a sine fit" }
    set pi [expr {acos(-1)}]
    set three {}
    set seven {}
    foreach value $values instant $instants {
        check_number $value "value"
        check_number $instant "instant"
        set w [expr {2 * $pi * $frequency * $instant}]
        lappend three [list [expr {sin($w)}] [expr {cos($w)}] 1.0]
        lappend seven [list [expr {sin($w)}] [expr {cos($w)}] [expr {sin(2 * $w)}] [expr {cos(2 * $w)}] \
            [expr {sin(3 * $w)}] [expr {cos(3 * $w)}] 1.0]
    }
    lassign [least_squares $three $values] s c offset
    set sum 0.0
    foreach value $values row $three {
        set residual [expr {$value - $s * [lindex $row 0] - $c * [lindex $row 1] - $offset}]
        set sum [expr {$sum + $residual * $residual}]
    }
    lassign [least_squares $seven $values] - - s2 c2 s3 c3
    return [dict create amplitude [expr {hypot($s, $c)}] phase [expr {atan2($c, $s)}] offset $offset \
        rms [expr {sqrt($sum / [llength $values])}] h2 [expr {hypot($s2, $c2)}] h3 [expr {hypot($s3, $c3)}]]
}

# Lag of the capture behind the fine position, in codes. POSITIONS are where CT_OUT rose
# between the taps (codes::fine_position) and CODES the fine codes that the latches took
# in the same conversions. With an ideal capture F = round(p + lag), so each conversion
# bounds the lag to F - p - 1/2 .. F - p + 1/2; the lag returned is the middle of the
# bounds that all conversions leave, (max + min) / 2 of F - p, and the spread is
# max - min of F - p, below 1 when one lag fits every conversion. Returns {lag spread}.
proc codes::capture_lag {positions codes} {
    if {[llength $positions] != [llength $codes]} {
        error "codes: [llength $positions] positions against [llength $codes] codes"
    }
    if {[llength $positions] < 2} { error "codes: a capture lag needs two conversions or more" }
    set differences {}
    foreach position $positions code $codes {
        check_number $position "position"
        check_number $code "code"
        lappend differences [expr {double($code) - $position}]
    }
    set high [tcl::mathfunc::max {*}$differences]
    set low [tcl::mathfunc::min {*}$differences]
    return [list [expr {($high + $low) / 2}] [expr {$high - $low}]]
}

# Over-range on one side of the fine range. LINE is {a b}, the straight line p = a + b r
# of the fine position of conversions inside the range, in codes (a code F lies at
# p = F); RESIDUES and CODES are
# the conversions beyond it. A code lies on the line when it is within TOLERANCE of
# a + b r (half a code of quantisation and some slack). From EDGE (0 or 16 LSB) outward,
# in SIDE 'below' or 'above', the residues are taken in order of their distance from
# EDGE; the over-range is the distance of the last one on the line before the first that
# is not (0 when the nearest one is already off it).
proc codes::overrange {line residues codes tolerance edge side} {
    if {[llength $line] != 2} { error "codes: a line needs an intercept and a slope, not '$line'" }
    lassign $line intercept slope
    foreach value [list $intercept $slope $tolerance $edge] { check_number $value "line setting" }
    if {$slope <= 0} { error "codes: the line's slope $slope is not positive" }
    if {$side ni {below above}} { error "codes: side '$side' is neither below nor above" }
    if {[llength $residues] != [llength $codes] || [llength $residues] == 0} {
        error "codes: [llength $residues] residues against [llength $codes] codes"
    }
    set beyond {}
    foreach residue $residues code $codes {
        check_number $residue "residue"
        check_number $code "code"
        set distance [expr {$side eq "below" ? $edge - $residue : $residue - $edge}]
        if {$distance <= 0} { error "codes: residue $residue is not $side $edge" }
        lappend beyond [list $distance [expr {abs($code - $intercept - $slope * $residue) <= $tolerance}]]
    }
    set reach 0.0
    foreach entry [lsort -real -index 0 $beyond] {
        lassign $entry distance on_line
        if {!$on_line} break
        set reach [expr {double($distance)}]
    }
    return $reach
}

# Straight line p = a + b r through fine POSITIONS at RESIDUES (LSB): returns {a b}
proc codes::position_line {residues positions} {
    if {[llength $residues] != [llength $positions]} {
        error "codes: [llength $residues] residues against [llength $positions] positions"
    }
    if {[llength [lsort -unique -real $residues]] < 2} { error "codes: a line needs two residues or more" }
    foreach residue $residues position $positions {
        check_number $residue "residue"
        check_number $position "position"
    }
    return [least_squares [lmap residue $residues {list 1.0 $residue}] $positions]
}
