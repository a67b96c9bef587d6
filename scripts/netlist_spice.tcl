#!/usr/bin/env tclsh
# Writes a Yosys JSON netlist on the kit's standard cells as a SPICE subcircuit
# usage: netlist_spice.tcl NETLIST.json CELLS.spice TOP OUT.spice PORTS
# PORTS lists the subcircuit's pins in order, buses as NAME[MSB:LSB].
package require json

proc fail {message} {
    puts stderr "netlist_spice: $message"
    exit 1
}

lassign $argv json_path cells_path top out_path port_order
if {$port_order eq ""} { fail "usage: netlist_spice.tcl NETLIST.json CELLS.spice TOP OUT.spice PORTS" }
foreach path [list $json_path $cells_path] {
    if {![file readable $path]} { fail "cannot read $path" }
}

# port order of every kit cell
set handle [open $cells_path]
set order [dict create]
foreach line [split [read $handle] \n] {
    if {[regexp -nocase {^\.subckt\s+(\S+)\s+(.*)$} [string trim $line] -> name pins]} {
        dict set order $name $pins
    }
}
close $handle

set handle [open $json_path]
set design [json::json2dict [read $handle]]
close $handle
if {![dict exists $design modules $top]} { fail "no module $top in $json_path" }
set module [dict get $design modules $top]

# a name for every bit: ports first, then the shortest public net name
set names [dict create]
dict for {port info} [dict get $module ports] {
    set bits [dict get $info bits]
    if {[llength $bits] != 1} { fail "port $port is a bus; split it before writing" }
    dict set names [lindex $bits 0] $port
}
dict for {net info} [dict get $module netnames] {
    set bits [dict get $info bits]
    foreach bit $bits index [lsearch -all $bits *] {
        if {[dict exists $names $bit] || ![string is integer $bit]} continue
        set clean [string map {\\ "" [ _ ] "" . _ / _ $ _ : _} $net]
        if {[llength $bits] > 1} { append clean _$index }
        dict set names $bit $clean
    }
}

proc net_of {bit} {
    upvar names names
    if {$bit eq "0"} { return VSSD }
    if {$bit eq "1"} { return VDDD }
    if {![dict exists $names $bit]} { return n$bit }
    return [dict get $names $bit]
}

set lines [list "* $top on sg13g2 standard cells, written by scripts/netlist_spice.tcl from Yosys"]
set ports {}
foreach item $port_order {
    if {[regexp {^(\w+)\[(\d+):(\d+)\]$} $item -> base high low]} {
        for {set i $high} {$i >= $low} {incr i -1} { lappend ports "$base\[$i\]" }
    } else {
        lappend ports $item
    }
}
set built [dict keys [dict get $module ports]]
if {[lsort $ports] ne [lsort $built]} {
    fail "PORTS do not match the netlist's ports: [lsort $built]"
}
lappend lines ".subckt $top [join $ports] VDDD VSSD"
set devices 0
dict for {instance cell} [dict get $module cells] {
    set type [dict get $cell type]
    if {![dict exists $order $type]} { fail "cell $type of $instance is not in $cells_path" }
    set connections [dict get $cell connections]
    set pins {}
    foreach pin [dict get $order $type] {
        switch -- $pin {
            VDD { lappend pins VDDD }
            VSS { lappend pins VSSD }
            default {
                if {![dict exists $connections $pin]} { fail "$instance ($type) leaves pin $pin unconnected" }
                lappend pins [net_of [lindex [dict get $connections $pin] 0]]
            }
        }
    }
    incr devices
    lappend lines "xg$devices [join $pins] $type"
}
lappend lines ".ends $top"
set handle [open $out_path w]
puts $handle [join $lines \n]
close $handle
puts "netlist_spice: $devices cells in $out_path"
