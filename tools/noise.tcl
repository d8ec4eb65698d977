# Noise shares and the ranked contributors, after benches/noise.sp

source [file join [file dirname [file normalize [info script]]] terminals.tcl]

namespace eval noise {
    variable core xdut.xcore.
    variable shares {
        ms_na rgc_input MS
        mp_na rgc_input MP
        rf_na fb_amp    RF
        mb_na rgc_input MB
    }
}

# Vectors of a one-point ascii raw file, name -> value, with v() taken off
proc noise::raw {path} {
    set text [terminals::contents $path]
    set lines [split [string map {\r ""} $text] \n]
    set start [lsearch -exact $lines Variables:]
    set values [lsearch -exact $lines Values:]
    if {![regexp -line {^No\. Variables: (\d+)$} $text -> count]
            || ![regexp -line {^No\. Points: 1$} $text]
            || ![regexp -line {^Flags: real$} $text]
            || $start < 0 || $values != $start + $count + 1} {
        error "$path: not a one-point real ascii raw file"
    }

    set numbers [regexp -all -inline {\S+} [join [lrange $lines $values+1 end]]]
    if {[llength $numbers] != $count + 1 || [lindex $numbers 0] ne "0"} {
        error "$path: [expr {[llength $numbers] - 1}] values for $count vectors"
    }
    set vectors {}
    foreach line [lrange $lines $start+1 $values-1] number [lrange $numbers 1 end] {
        if {[llength $line] != 3 || ![string is double -strict $number]} {
            error "$path: garbled vector: $line $number"
        }
        set name [lindex $line 1]
        regexp {^v\((.*)\)$} $name -> name
        dict set vectors $name $number
    }
    return $vectors
}

# Integrated output noise of each element, its sources left out
proc noise::elements {vectors} {
    set totals {}
    dict for {name value} $vectors {
        if {[regexp {^onoise_total[._](.+)$} $name -> element]} {
            dict set totals $element $value
        }
    }
    set result {}
    dict for {element value} $totals {
        if {![part $element $totals]} {
            dict set result $element $value
        }
    }
    return $result
}

# ngspice names the sources of an element after it, with .word for a BSIM4
# MOS (.id, .1overf) and _word for a resistor (_thermal)
proc noise::part {element totals} {
    set last [string last . $element]
    set cuts [list $last]
    for {set index $last} {[incr index] < [string length $element]} {} {
        if {[string index $element $index] eq "_"} {
            lappend cuts $index
        }
    }
    foreach cut $cuts {
        if {$cut > 0 && [dict exists $totals [string range $element 0 $cut-1]]} {
            return 1
        }
    }
    return 0
}

# Power sums by device. An element inside a kit instance (m.PATH.msky130_...,
# r.PATH.rbody) counts to that instance, and any other element stands alone.
proc noise::devices {elements kit} {
    set known {}
    foreach path $kit {
        dict set known $path 1
    }
    set parts {}
    dict for {element value} $elements {
        regsub {^[a-z]\.} $element {} path
        set device $path
        set trial $path
        while {[set cut [string last . $trial]] > 0} {
            set trial [string range $trial 0 $cut-1]
            if {[dict exists $known $trial]} {
                set device $trial
                break
            }
        }
        lappend parts $device $value
    }
    return [sums $parts]
}

# Power sums of the fingers of each signature device, one line for each
# instance of its cell (xla1 M1, xla2 M1, ...), and every other device alone
proc noise::group {netlist devices} {
    set owner {}
    foreach {cell label kind nets} $terminals::signatures {
        foreach path [dict keys [terminals::instances $netlist $cell]] {
            foreach name [terminals::device $netlist $cell $label] {
                if {![dict exists $owner $path.$name]} {
                    dict set owner $path.$name "$path $label"
                }
            }
        }
    }

    set parts {}
    dict for {device value} $devices {
        if {[dict exists $owner $device]} {
            set device [dict get $owner $device]
        }
        lappend parts $device $value
    }
    return [sums $parts]
}

# Power sum by name of a list of names and rms values, in order of first sight
proc noise::sums {parts} {
    set power {}
    foreach {name value} $parts {
        if {![dict exists $power $name]} {
            dict set power $name 0.0
        }
        dict set power $name [expr {[dict get $power $name] + $value**2}]
    }
    set result {}
    dict for {name sum} $power {
        dict set result $name [expr {sqrt($sum)}]
    }
    return $result
}

# The largest devices first, at most count of them
proc noise::rank {devices {count 10}} {
    set sorted [lsort -real -decreasing -stride 2 -index 1 $devices]
    return [lrange $sorted 0 [expr {2 * $count - 1}]]
}

# Power sum of every finger of a signature device, in every instance of its cell
proc noise::share {netlist devices cell label} {
    set paths [dict keys [terminals::instances $netlist $cell]]
    if {![llength $paths]} {
        error "no instance of $cell"
    }
    set sum 0.0
    foreach path $paths {
        foreach name [terminals::device $netlist $cell $label] {
            if {![dict exists $devices $path.$name]} {
                error "$label of $cell: no noise from $path.$name"
            }
            set sum [expr {$sum + [dict get $devices $path.$name]**2}]
        }
    }
    return [expr {sqrt($sum)}]
}

proc noise::name {path} {
    variable core
    if {[string first $core $path] == 0} {
        return [string range $path [string length $core] end]
    }
    return $path
}

proc noise::main {} {
    variable shares
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set dir $::env(SIGNOFF_DIR)
    set vectors [raw [file join $dir noise_sources.raw]]
    foreach name {onoise_total z} {
        if {![dict exists $vectors $name]} {
            error "no $name in noise_sources.raw"
        }
    }
    set total [dict get $vectors onoise_total]
    set z [dict get $vectors z]
    if {$total <= 0 || $z <= 0} {
        error "total noise $total V over $z Ohm is not a noise figure"
    }

    # the cells as simulated, with the parent and the bench's top level
    set netlist [terminals::load [file join $dir run.sp] -deck]
    set netlist [terminals::load [file join $dir cells.spice] -into $netlist -follow $dir]
    set kit [dict keys [terminals::instances $netlist sky130_fd_pr__*]]
    set devices [devices [elements $vectors] $kit]

    # The device sums must add up to the total, or a source was counted
    # twice or missed.
    set sum 0.0
    foreach value [dict values $devices] {
        set sum [expr {$sum + $value**2}]
    }
    if {abs($sum / $total**2 - 1) > 0.01} {
        error [format "device noise adds up to %.4f of the total power" \
            [expr {$sum / $total**2}]]
    }

    set lines {}
    foreach {figure cell label} $shares {
        set value [expr {1e9 * [share $netlist $devices $cell $label] / $z}]
        lappend lines [format "%s = %.6g" $figure $value]
    }
    lappend lines {*}[ranking [rank [group $netlist $devices]] $total $z]

    # every instance alone, one line a finger
    set channel [open [file join $dir noise_instances.txt] w]
    puts $channel [join [ranking [rank $devices [dict size $devices]] $total $z] \n]
    close $channel

    puts [join $lines \n]
}

proc noise::ranking {ranked total z} {
    set lines {}
    set rank 0
    foreach {device value} $ranked {
        lappend lines [format "rank %d: %s %.1f nA (%.1f %%)" [incr rank] [name $device] \
            [expr {1e9 * $value / $z}] [expr {100 * $value**2 / $total**2}]]
    }
    return $lines
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch noise::main message]} {
        puts stderr "noise: $message"
        exit 1
    }
}
