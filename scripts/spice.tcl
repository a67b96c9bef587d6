# Running ngspice decks from command benches
namespace eval spice {}

# Deck lines that every bench of the whole circuit needs: models and cells from
# signoff, then the levels above the leaves
proc spice::preamble {root} {
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)] || ![file readable $::env($name)]} {
            error "spice: $name is not set or not readable"
        }
    }
    set logic [file join $root build logic thrumel_ctrl.spice]
    if {![file readable $logic]} { error "spice: $logic is missing; run make logic" }
    return [join [list \
        ".include $::env(SIGNOFF_HEADER)" \
        ".include $::env(SIGNOFF_NETLIST)" \
        ".include [file join $root spice thrumel.spice]" \
        ".include $logic"] \n]
}

# Writes FOLDER/NAME.sp and starts ngspice on it; returns the run's channel
proc spice::start {folder name title body} {
    set deck [file join $folder $name.sp]
    set handle [open $deck w]
    puts $handle "* $title\n$body\n.end"
    close $handle
    # the channel is ngspice's standard input, which it never reads; closing it waits
    set channel [open "|ngspice -b $deck >& [file join $folder $name.log]" w]
    variable started
    set started($channel) [clock seconds]
    puts stderr "deck $name started: $title"
    return $channel
}

# Waits for a started run and returns its log; any error in the log fails, and so
# does a number of transient analyses other than ANALYSES
proc spice::finish {folder name channel {analyses 1}} {
    set log [file join $folder $name.log]
    variable started
    set status [catch {close $channel} message]
    if {[info exists started($channel)]} {
        puts stderr "deck $name finished after [expr {[clock seconds] - $started($channel)}] s"
        unset started($channel)
    }
    return [check $log $name $status $message $analyses]
}

# Writes FOLDER/NAME.sp, runs it, and returns the log; any error in the log fails
proc spice::run {folder name title body {analyses 1}} {
    return [finish $folder $name [start $folder $name $title $body] $analyses]
}

# Under 'ngspice -b' a deck's analysis lines run after its .control block, so a deck
# holding both simulates twice: each transient prints 'Initial Transient Solution'
# once, and the count must be the one the bench asked for
proc spice::check {log name status message {analyses 1}} {
    set handle [open $log]
    set text [read $handle]
    close $handle
    set found {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^\s*(error|fatal)\y|timestep too small|simulation\(s\) aborted|no such command|unable to open|undefined parameter|too (few|many) parameters} $line]} {
            lappend found [string trim $line]
        }
    }
    if {$found ne ""} { error "spice: $name failed: [lindex $found 0] (see $log)" }
    if {$status && ![regexp {child process exited normally} $message]} {
        error "spice: $name: ngspice did not finish ($message, see $log)"
    }
    set count [regexp -all -line {^\s*Initial Transient Solution} $text]
    if {$count != $analyses} {
        error "spice: $name ran $count transient analyses, not $analyses (see $log)"
    }
    return $text
}

# Values printed as 'name = number' by .meas or echo; a name in NAMES that is
# missing fails
proc spice::values {text names} {
    set values [dict create]
    foreach line [split $text \n] {
        if {[regexp {^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)} $line -> name value]
                && [string is double -strict $value]} {
            dict set values [string tolower $name] $value
        }
    }
    foreach name $names {
        if {![dict exists $values $name]} { error "spice: no value for $name" }
    }
    return $values
}
