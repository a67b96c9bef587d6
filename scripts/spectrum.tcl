# Spectra of coherently sampled records
package require math::fourier

namespace eval spectrum {
    namespace export power sfdr_db sndr_db read_table interpolate
}

proc spectrum::check_record {samples bin} {
    set count [llength $samples]
    if {$count < 8} { error "spectrum: record of $count samples is too short" }
    foreach value $samples {
        if {![string is double -strict $value]} { error "spectrum: sample '$value' is not a number" }
    }
    if {![string is integer -strict $bin] || $bin < 1 || $bin >= $count / 2} {
        error "spectrum: signal bin '$bin' is outside 1 .. [expr {$count / 2 - 1}]"
    }
}

# Power in bins 0 .. N/2 of a rectangular-window DFT
proc spectrum::power {samples} {
    set count [llength $samples]
    set power {}
    set index 0
    foreach term [math::fourier::dft $samples] {
        if {$index > $count / 2} break
        lassign $term real imaginary
        lappend power [expr {$real * $real + $imaginary * $imaginary}]
        incr index
    }
    return $power
}

# Signal bin against the largest other bin, DC left out
proc spectrum::sfdr_db {samples bin} {
    check_record $samples $bin
    set power [power $samples]
    set signal [lindex $power $bin]
    set spur 0.0
    for {set k 1} {$k < [llength $power]} {incr k} {
        if {$k != $bin && [lindex $power $k] > $spur} { set spur [lindex $power $k] }
    }
    if {$signal <= 0.0} { error "spectrum: no signal in bin $bin" }
    if {$spur <= 0.0} { error "spectrum: record has no spur at all, so SFDR is undefined" }
    return [expr {10.0 * log10($signal / $spur)}]
}

# Signal bin against every other bin, DC left out
proc spectrum::sndr_db {samples bin} {
    check_record $samples $bin
    set power [power $samples]
    set signal [lindex $power $bin]
    set rest 0.0
    for {set k 1} {$k < [llength $power]} {incr k} {
        if {$k != $bin} { set rest [expr {$rest + [lindex $power $k]}] }
    }
    if {$signal <= 0.0} { error "spectrum: no signal in bin $bin" }
    if {$rest <= 0.0} { error "spectrum: record has no noise or distortion, so SNDR is undefined" }
    return [expr {10.0 * log10($signal / $rest)}]
}

# Columns of a whitespace table (ngspice wrdata), every field a number
proc spectrum::read_table {path columns} {
    if {![file readable $path]} { error "spectrum: cannot read $path" }
    set handle [open $path]
    set text [read $handle]
    close $handle
    set rows {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq ""} continue
        if {[llength $line] != $columns} { error "spectrum: $path line $number has [llength $line] fields, not $columns" }
        foreach field $line {
            if {![string is double -strict $field]} { error "spectrum: $path line $number: '$field' is not a number" }
        }
        lappend rows $line
    }
    if {[llength $rows] < 2} { error "spectrum: $path holds no waveform" }
    return $rows
}

# Linear interpolation of column 1 against column 0 at each time, which must lie in the record
proc spectrum::interpolate {rows times} {
    set values {}
    set index 0
    set last [expr {[llength $rows] - 1}]
    foreach time $times {
        if {$time < [lindex $rows 0 0] || $time > [lindex $rows end 0]} {
            error "spectrum: time $time lies outside the record"
        }
        while {$index < $last - 1 && [lindex $rows [expr {$index + 1}] 0] < $time} { incr index }
        lassign [lindex $rows $index] t0 v0
        lassign [lindex $rows [expr {$index + 1}] 0] t1
        set v1 [lindex $rows [expr {$index + 1}] 1]
        if {$t1 == $t0} { lappend values $v0; continue }
        lappend values [expr {$v0 + ($v1 - $v0) * ($time - $t0) / ($t1 - $t0)}]
    }
    return $values
}
