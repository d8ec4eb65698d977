package require tcltest
namespace import ::tcltest::*
source [file join [file dirname [file normalize [info script]]] .. tools mb_sweep.tcl]

proc case {name} {
    set channel [open [file join [file dirname [file normalize [info script]]] cases $name]]
    set text [read $channel]
    close $channel
    return $text
}
set netlist [case mb_netlist.spice]

test mb-find-fingers {both fingers of MB, nothing else} -body {
    mb::find $netlist
} -result {2 5}

test mb-find-none {a netlist with no MB fails} -body {
    mb::find [string map {"boost sense vss vss" "boost gate vss vss"} $netlist]
} -returnCodes error -match glob -result {*no device with drain boost*}

test mb-scale-width {MB width and junctions doubled} -body {
    set lines [split [mb::scale $netlist 2.0] \n]
    list [lindex $lines 2] [lindex $lines 5]
} -result [list \
    {X0 boost sense vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=17.16 as=2.32 ps=17.16 w=8 l=0.15} \
    {X3 boost sense vss vss sky130_fd_pr__nfet_01v8 ad=2.32 pd=17.16 as=2.32 ps=17.16 w=8 l=0.15}]

test mb-scale-others {other devices and cells untouched} -body {
    set before [split $netlist \n]
    set after [split [mb::scale $netlist 0.5] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {lappend changed [lindex $old 0]}
    }
    set changed
} -result {X0 X3}

test mb-ratio-least-wide {least at the widest point} -body {
    format %.4f [mb::ratio {0.5 130.0 1.0 110.0 2.0 100.0}]
} -result 1.1000

test mb-ratio-least-narrow {least at the narrowest point} -body {
    format %.4f [mb::ratio {0.5 100.0 1.0 110.0 2.0 130.0}]
} -result 1.1000

test mb-ratio-chosen {chosen width at the least} -body {
    format %.4f [mb::ratio {0.5 120.0 1.0 100.0 2.0 105.0}]
} -result 1.0000

test mb-ratio-zero {a zero noise is refused} -body {
    mb::ratio {0.5 0.0 1.0 100.0}
} -returnCodes error -match glob -result {*not a noise*}

test mb-main-env {no sign-off environment fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
} -body {
    mb::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

cleanupTests
