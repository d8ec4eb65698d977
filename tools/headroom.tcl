# Headroom command bench: benches/headroom.sp on the sign-off cells, with the
# signal path found by its terminals

source [file join [file dirname [file normalize [info script]]] terminals.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval headroom {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable core xdut.xcore.
    variable fingers headroom_devices.inc

    # the signal path, in the order of the printout
    variable path {
        rgc_input {M1 MB MS MP}
        fb_amp    {M2 M3 M3P M4 M3K}
        s2d       {M1 M2 M3}
        la_stage  {M1 M2 M3}
    }
}

# ngspice lines that set $devices to every finger of the signal path, named
# below the core as in @m.xdut.xcore.{$device}[vds]
proc headroom::listing {netlist} {
    variable path
    variable core
    set lines {}
    foreach {cell labels} $path {
        set instances [dict keys [terminals::instances $netlist $cell]]
        if {![llength $instances]} {
            error "no instance of $cell"
        }
        foreach instance $instances {
            if {[string first $core $instance] != 0} {
                error "$instance is not below $core"
            }
            set below [string range $instance [string length $core] end]
            foreach label $labels {
                set names {}
                foreach name [terminals::device $netlist $cell $label] {
                    set model [terminals::model $netlist $cell $name]
                    lappend names $below.$name.m$model
                }
                if {[llength $lines]} {
                    set names [linsert $names 0 {$devices}]
                }
                lappend lines "set devices = ( [join $names] )"
            }
        }
    }
    return [join $lines \n]
}

proc headroom::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# ngspice goes on after many errors, so its log is read as well
proc headroom::simulate {dir} {
    write [file join $dir .spiceinit] [join {
        "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1"
        "set norefvalue" "set numdgt=10"} \n]

    set log [deck::ngspice $dir headroom]
    if {[regexp -line -nocase {^.*(\merror\M|aborted).*$} $log line]} {
        error "ngspice: $line\n$log"
    }
    if {![regexp -line {^margin_mv = [-+0-9.eE]+$} $log]} {
        error "no margin_mv from $dir/headroom.sp:\n$log"
    }
    return $log
}

proc headroom::main {} {
    variable root
    variable fingers
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set dir $::env(SIGNOFF_DIR)
    set cells $::env(SIGNOFF_NETLIST)
    set deck [file join $dir headroom.sp]
    write $deck [deck::compose [terminals::contents [file join $root benches headroom.sp]] \
        $::env(SIGNOFF_HEADER) ".include $cells" $fingers]

    set netlist [terminals::load $deck -deck]
    set netlist [terminals::load $cells -into $netlist -follow [file dirname $cells]]
    write [file join $dir $fingers] [listing $netlist]
    puts [simulate $dir]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch headroom::main message]} {
        puts stderr "headroom: $message"
        exit 1
    }
}
