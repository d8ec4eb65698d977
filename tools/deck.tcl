# Bench decks on the sign-off cells

source [file join [file dirname [file normalize [info script]]] terminals.tcl]

namespace eval deck {
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# A deck of benches/ with the sign-off cells in place of cells/oshtia_rx.spice.
# cells is the text that brings them in, an include of the netlist or the
# netlist itself. The parent's own lines stay and its includes of the leaf
# cells go, as signoff does for a deck. Every other include is made whole,
# except those in local, which the bench writes into its run folder.
proc deck::compose {text header cells {local {}}} {
    variable root
    set parent [file normalize [file join $root cells oshtia_rx.spice]]
    set lines [split $text \n]
    set result [list [lindex $lines 0]]
    foreach line [lrange $lines 1 end] {
        if {![regexp -nocase {^\s*\.include\s+(\S+)\s*$} $line -> name]} {
            lappend result $line
            continue
        }
        set name [string trim $name {"'}]
        set file [file normalize [file join $root benches $name]]
        if {$file eq $parent} {
            lappend result ".include $header" $cells
            foreach own [split [terminals::contents $parent] \n] {
                if {![regexp -nocase {^\s*\.include\s} $own]} {
                    lappend result $own
                }
            }
        } elseif {$name in $local} {
            lappend result $line
        } elseif {[file exists $file]} {
            lappend result ".include $file"
        } else {
            error "benches/$name does not exist"
        }
    }
    return [join $result \n]
}

# ngspice on NAME.sp in dir, with its own log NAME.log, which is returned. The log is
# written by ngspice itself, because its notes on stderr land inside echoed lines.
proc deck::ngspice {dir name} {
    set previous [pwd]
    cd $dir
    set failed [catch {exec ngspice -b -o $name.log $name.sp 2>@1} message]
    set log [expr {[file isfile $name.log] ? [terminals::contents $name.log] : ""}]
    cd $previous
    if {$failed} {
        error "ngspice failed on [file join $dir $name.sp]: $message\n$log"
    }
    return $log
}

proc deck::require_environment {names} {
    foreach name $names {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
}

proc deck::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} [string trim $text]]
}

# Figures echoed as "name = value" in a log; each name must be there once at
# least (the last wins) and be a number
proc deck::figures {log names} {
    set result {}
    foreach name $names {
        set lines [regexp -all -inline -line "^[string map {. \\.} $name] = (.*)\$" $log]
        if {![llength $lines]} {
            error "no $name in the log"
        }
        set value [string trim [lindex $lines end]]
        if {![is_number $value]} {
            error "$name is '$value', not a number"
        }
        dict set result $name [expr {double($value)}]
    }
    return $result
}

# ngspice goes on after many errors, so its log is searched for them
proc deck::check_log {name log} {
    if {[regexp -line -nocase \
            {^.*(\merror\M|aborted|timestep too small|no such command|unable to open|failed!|measure.*failed|no such vector).*$} \
            $log line]} {
        error "ngspice on $name.sp: $line"
    }
    return $log
}
