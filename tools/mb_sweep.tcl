# MB width sweep: input noise of the tia and converter against the booster width

namespace eval mb {
    variable scales {0.25 0.35 0.5 0.7 1.0 1.4 2.0 2.8 4.0}
    variable root [file dirname [file dirname [file normalize [info script]]]]
}

# Every device of rgc_input with drain boost, gate sense and source vss is MB,
# so that the search holds for an extracted netlist with its fingers apart.
proc mb::find {netlist} {
    set inside 0
    set found {}
    set index 0
    foreach line [split $netlist \n] {
        set words [regexp -all -inline {\S+} [string tolower $line]]
        if {[lindex $words 0] eq ".subckt"} {
            set inside [expr {[lindex $words 1] eq "rgc_input"}]
        } elseif {[string match .ends* [lindex $words 0]]} {
            set inside 0
        } elseif {$inside && [string match x* [lindex $words 0]]
                && [lrange $words 1 3] eq {boost sense vss}
                && [string match *nfet* [lindex $words 5]]} {
            lappend found $index
        }
        incr index
    }
    if {[llength $found] == 0} {
        error "mb_sweep: no device with drain boost, gate sense and source vss in rgc_input"
    }
    return $found
}

# Width and junction sizes scale together; perimeters are scaled as well,
# which overstates them a little for narrow fingers.
proc mb::scale {netlist scale} {
    set lines [split $netlist \n]
    foreach index [find $netlist] {
        set words {}
        foreach word [regexp -all -inline {\S+} [lindex $lines $index]] {
            if {[regexp -nocase {^(w|ad|as|pd|ps)=([-+0-9.eE]+)$} $word -> key value]} {
                set word "$key=[format %.6g [expr {$value * $scale}]]"
            }
            lappend words $word
        }
        lset lines $index [join $words " "]
    }
    return [join $lines \n]
}

# Ratio of the chosen width's noise to the sweep's least
proc mb::ratio {noise} {
    set chosen [dict get $noise 1.0]
    set least [tcl::mathfunc::min {*}[dict values $noise]]
    if {$least <= 0} {
        error "mb_sweep: noise of $least is not a noise"
    }
    return [expr {$chosen / $least}]
}

# The parent's wiring without its includes, which the netlist replaces
proc mb::parent {} {
    variable root
    set channel [open [file join $root cells oshtia_rx.spice]]
    set text [read $channel]
    close $channel
    set kept {}
    foreach line [split $text \n] {
        if {![string match -nocase .include* [string trim $line]]} {
            lappend kept $line
        }
    }
    return [join $kept \n]
}

proc mb::deck {header netlist} {
    variable root
    set board [file join $root benches board.inc]
    set supply [file join $root benches supply.inc]
    return [join [list \
        "mb sweep point" \
        ".include $header" \
        $netlist \
        [parent] \
        ".include $board" \
        ".include $supply" \
        "ipd vpd in dc 5u ac 1" \
        "xdut in outp outn iref vdd 0 oshtia_rx" \
        ".control" \
        "ac lin 1 50e6 50e6" \
        "let z50 = mag(v(xdut.xcore.c0p) - v(xdut.xcore.c0n))" \
        "noise v(xdut.xcore.c0p, xdut.xcore.c0n) ipd dec 20 1k 350meg" \
        "setplot noise2" \
        "let in_na = 1e9 * onoise_total / ac1.z50" \
        "echo \"in_na = \$&in_na\"" \
        ".endc" \
        ".end"] \n]
}

proc mb::simulate {deck path} {
    set channel [open $path w]
    puts $channel $deck
    close $channel
    if {[catch {exec ngspice -b [file tail $path] 2>@1} log]} {
        error "mb_sweep: ngspice failed on $path:\n$log"
    }
    if {![regexp -line {^in_na = ([-+0-9.eE]+)\s*$} $log -> value]} {
        error "mb_sweep: no noise figure from $path:\n$log"
    }
    return $value
}

proc mb::main {} {
    variable scales
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        if {![info exists ::env($name)]} {
            error "mb_sweep: $name is not set"
        }
    }
    set channel [open $::env(SIGNOFF_NETLIST)]
    set netlist [read $channel]
    close $channel

    # the kit's reading options, one thread a run
    cd $::env(SIGNOFF_DIR)
    set channel [open .spiceinit w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    set noise {}
    foreach scale $scales {
        set path [file join $::env(SIGNOFF_DIR) mb_[format %.2f $scale].sp]
        set deck [deck $::env(SIGNOFF_HEADER) [scale $netlist $scale]]
        dict set noise $scale [simulate $deck $path]
        puts [format "MB width x%.2f: %.1f nA" $scale [dict get $noise $scale]]
    }
    puts [format "noise_ratio = %.4f" [ratio $noise]]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch mb::main message]} {
        puts stderr $message
        exit 1
    }
}
