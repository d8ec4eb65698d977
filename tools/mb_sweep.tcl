# MB width sweep: input noise of the tia and converter against the booster width

source [file join [file dirname [file normalize [info script]]] terminals.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]

namespace eval mb {
    # The narrow end is the kit's least finger width (0.42 um) at MB's four fingers.
    variable scales {0.09 0.125 0.18 0.25 0.35 0.5 0.7 1.0 1.4 2.0 2.8 4.0 5.6 8.0 16.0 32.0 64.0}

    # A coarse pass over the whole range, a factor of about 4 apart, and then the
    # grid's neighbours of the least until both of them are run.
    variable coarse {0.09 0.35 1.0 4.0 16.0 64.0}

    # board photodiode, wire loads on the input (cw_in, cwi) and on M1's gate (cwg)
    variable photodiode 1e-12
    variable input_wires 35e-15
    variable gate_wires 5e-15

    variable fet_params {gm gds id vds vdsat cgg cgs cgd cgb cgso cgdo capbd capbs}

    # roles of the noise model and their labels in the signature table
    variable roles {mb MB m1 M1 ms MS cb CB}
}

# Instance names and models of the devices that the noise model reads, by
# role, every finger
proc mb::probes {cells} {
    variable roles
    set probes {}
    foreach {role label} $roles {
        foreach name [terminals::device $cells rgc_input $label] {
            dict lappend probes $role [list $name [terminals::model $cells rgc_input $name]]
        }
    }
    return $probes
}

# Line indices of the named instances of rgc_input, continuation lines
# included, as index -> name
proc mb::owned {netlist names} {
    set owned {}
    set cell ""
    set owner ""
    set index -1
    foreach line [split $netlist \n] {
        incr index
        set words [regexp -all -inline {\S+} [string tolower $line]]
        set first [lindex $words 0]
        if {$first eq "" || [string index $first 0] eq "*"} {
            continue
        }
        if {$first eq ".subckt"} {
            set cell [lindex $words 1]
            set owner ""
        } elseif {[string match .ends* $first]} {
            set cell ""
            set owner ""
        } elseif {[string index $first 0] ne "+"} {
            set owner $first
        }
        if {$cell eq "rgc_input" && $owner in $names} {
            dict set owned $index $owner
        }
    }
    return $owned
}

# Words of an instance line without its comment. A continuation's plus sign
# is split off, so that "+w=4" is read as well.
proc mb::words {line} {
    regsub {(^|\s)\$.*} $line {} line
    regsub {^\s*\+} $line {+ } line
    return [terminals::words $line]
}

# Width and junction sizes scale together. Perimeters are scaled as well,
# which overstates them a little for narrow fingers.
proc mb::scale {netlist names scale} {
    set lines [split $netlist \n]
    dict for {index name} [owned $netlist $names] {
        set words {}
        foreach word [words [lindex $lines $index]] {
            if {[regexp -nocase {^(w|ad|as|pd|ps)=(.*)$} $word -> key value]} {
                if {![is_number $value]} {
                    error "$name has $key=$value, not a number"
                }
                set word "$key=[format %.6g [expr {$value * $scale}]]"
            }
            lappend words $word
        }
        lset lines $index [join $words " "]
    }
    return [join $lines \n]
}

# Total width of the named instances in um
proc mb::width {netlist names} {
    set lines [split $netlist \n]
    set widths {}
    dict for {index name} [owned $netlist $names] {
        foreach word [words [lindex $lines $index]] {
            if {![regexp -nocase {^w=(.*)$} $word -> value]} {
                continue
            }
            if {![is_number $value]} {
                error "$name has w=$value, not a number"
            }
            if {[dict exists $widths $name]} {
                error "$name has two widths"
            }
            dict set widths $name $value
        }
    }
    set total 0.0
    foreach name $names {
        if {![dict exists $widths $name]} {
            error "$name in rgc_input has no width"
        }
        set total [expr {$total + [dict get $widths $name]}]
    }
    return $total
}

# Ratio of the chosen width's noise to the sweep's least
proc mb::ratio {noise} {
    set chosen [dict get $noise 1.0]
    set least [tcl::mathfunc::min {*}[dict values $noise]]
    if {$least <= 0} {
        error "noise of $least is not a noise"
    }
    return [expr {$chosen / $least}]
}

# The grid's neighbours of the least so far that are not yet run; none once
# the least has both of its neighbours run
proc mb::next {noise scales} {
    set index [lsearch -real $scales [least $noise]]
    if {$index < 0} {
        error "the least so far is not a point of the grid"
    }
    set found {}
    foreach neighbour [list [expr {$index - 1}] [expr {$index + 1}]] {
        if {$neighbour < 0 || $neighbour >= [llength $scales]} {
            continue
        }
        set scale [lindex $scales $neighbour]
        if {![dict exists $noise $scale]} {
            lappend found $scale
        }
    }
    return $found
}

# Key of the smallest value
proc mb::least {values} {
    set best {}
    dict for {key value} $values {
        if {$best eq "" || $value < [dict get $values $best]} {
            set best $key
        }
    }
    if {$best eq ""} {
        error "nothing to pick the least from"
    }
    return $best
}

# Operating point lines, "op ROLE NAME PARAM = VALUE"
proc mb::probe_lines {probes} {
    variable fet_params
    set lines {}
    dict for {role devices} $probes {
        foreach device $devices {
            lassign $device name model
            if {$role eq "cb"} {
                # the kit's MIM is a subcircuit around one capacitor, c1
                set params {capacitance}
                set path "@c.xdut.xcore.xrgc.$name.c1"
            } else {
                set params $fet_params
                set path "@m.xdut.xcore.xrgc.$name.m$model"
            }
            foreach param $params {
                lappend lines "let probe = $path\[$param\]" \
                    "echo \"op $role $name $param = \$&probe\""
            }
        }
    }
    lappend lines \
        "let probe = v(in)" "echo \"op node v in = \$&probe\"" \
        "let probe = v(xdut.gate)" "echo \"op node v boost = \$&probe\"" \
        "let probe = v(vdd)" "echo \"op node v vdd = \$&probe\""
    return $lines
}

proc mb::deck {header netlist probes shape} {
    # MB's own share of the noise, every finger, and its channel and flicker parts
    set shares {}
    foreach part {{} .id .1overf} {
        set terms {}
        foreach device [dict get $probes mb] {
            lassign $device name model
            lappend terms "onoise_total.m.xdut.xcore.xrgc.$name.m$model$part^2"
        }
        lappend shares [join $terms " + "]
    }
    lassign $shares share thermal flicker

    set text [join [list \
        "mb sweep point" \
        ".include ../cells/oshtia_rx.spice" \
        ".include board.inc" \
        ".include supply.inc" \
        "ipd pdbias in dc 5u ac 1" \
        "xdut in pdbias outp outn los iref vdd vss oshtia_rx" \
        ".control" \
        "op" \
        {*}[probe_lines $probes] \
        "ac lin 1 50e6 50e6" \
        "set zplot = \$curplot" \
        "let z50 = mag(v(xdut.xcore.c0p) - v(xdut.xcore.c0n))" \
        "ac dec 68 1k 350.1meg" \
        "let shape = mag(v(xdut.xcore.c0p) - v(xdut.xcore.c0n)) / {\$zplot}.z50" \
        "wrdata $shape shape" \
        "noise v(xdut.xcore.c0p, xdut.xcore.c0n) ipd dec 68 1k 350.1meg 1" \
        "let in_na = 1e9 * onoise_total / {\$zplot}.z50" \
        "echo \"in_na = \$&in_na\"" \
        "let mb_na = 1e9 * sqrt($share) / {\$zplot}.z50" \
        "echo \"mb_na = \$&mb_na\"" \
        "let mb_thermal_na = 1e9 * sqrt($thermal) / {\$zplot}.z50" \
        "echo \"mb_thermal_na = \$&mb_thermal_na\"" \
        "let mb_flicker_na = 1e9 * sqrt($flicker) / {\$zplot}.z50" \
        "echo \"mb_flicker_na = \$&mb_flicker_na\"" \
        ".endc" \
        ".end"] \n]
    return [::deck::compose $text $header $netlist]
}

proc mb::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# Operating point of every probe from a run's log
proc mb::read_op {log probes} {
    variable fet_params
    set op {}
    foreach {- role name param value} [regexp -all -inline -line \
            {^op (\S+) (\S+) (\S+) = (\S*)\s*$} $log] {
        if {![is_number $value]} {
            error "op $role $name $param is '$value', not a number"
        }
        dict set op $role $name $param $value
    }
    dict for {role devices} $probes {
        set params [expr {$role eq "cb" ? {capacitance} : $fet_params}]
        foreach device $devices {
            foreach param $params {
                if {![dict exists $op $role [lindex $device 0] $param]} {
                    error "no op $role [lindex $device 0] $param in the log"
                }
            }
        }
    }
    foreach node {in boost vdd} {
        if {![dict exists $op node v $node]} {
            error "no op node v $node in the log"
        }
    }
    return [forward $op]
}

# An extracted finger can have its drain and source the other way round (all roles are
# nfets, so VDS < 0): its drain-side figures are then swapped in from the source side.
proc mb::forward {op} {
    dict for {role devices} $op {
        if {$role in {cb node}} {
            continue
        }
        dict for {name p} $devices {
            if {[dict get $p vds] >= 0} {
                continue
            }
            foreach {a b} {cgs cgd cgso cgdo capbd capbs} {
                set swap [dict get $p $a]
                dict set p $a [dict get $p $b]
                dict set p $b $swap
            }
            dict set p vds [expr {-[dict get $p vds]}]
            dict set p id [expr {abs([dict get $p id])}]
            dict set op $role $name $p
        }
    }
    return $op
}

# Gain of the chain against frequency, relative to 50 MHz, from wrdata
proc mb::read_shape {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set shape {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 2} {
            error "$path line $number: 2 values expected, found [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lassign $fields frequency gain
        if {[llength $shape] && $frequency <= [lindex $shape end-1]} {
            error "$path line $number: frequency $frequency does not increase"
        }
        lappend shape [expr {double($frequency)}] [expr {double($gain)}]
    }
    if {[llength $shape] < 4} {
        error "$path: fewer than two rows"
    }
    return $shape
}

# Sum of an expression of the op parameters over a role's devices
proc mb::total {op role expression} {
    set sum 0.0
    dict for {name params} [dict get $op $role] {
        dict with params {}
        set sum [expr {$sum + [expr $expression]}]
    }
    return $sum
}

# Small-signal booster and input node from the operating point, SI units
proc mb::booster {op kelvin} {
    variable photodiode
    variable input_wires
    variable gate_wires

    set gm [total $op mb {$gm}]
    set id [total $op mb {$id}]
    if {$id <= 0 || $gm <= 0} {
        error "MB carries no current"
    }
    set rb [expr {([dict get $op node v vdd] - [dict get $op node v boost]) / $id}]
    if {$rb <= 0} {
        error "booster load of $rb Ohm"
    }

    # M1's body is its source, so its gate to body capacitance also ends on the input
    set input [expr {$photodiode + $input_wires
        + [total $op mb {$cgg + $cgso + $cgdo}]
        + [total $op m1 {abs($cgs) + abs($cgb) + $cgso}]
        + [total $op ms {abs($cgd) + $cgdo + $capbd}]}]
    set load [expr {$gate_wires + [total $op cb {$capacitance}]
        + [total $op m1 {$cgg + $cgso + $cgdo}]
        + [total $op mb {abs($cgd) + $cgdo + $capbd}]}]

    return [dict create kelvin $kelvin gm $gm id $id rb $rb \
        g [expr {1.0 / $rb + [total $op mb {$gds}]}] \
        cb $load ctot $input sink [total $op ms {$gds}]]
}

# MB's channel noise referred to the input, A^2/Hz. The booster gain
# A = gmB / (g + j w CB) sets how much of it reaches M1's gate against the
# input admittance. The full-bandwidth booster is the same with CB = 0.
proc mb::density {booster frequency full} {
    set boltzmann 1.380649e-23
    dict with booster {}
    set omega [expr {2 * acos(-1) * $frequency}]
    set load [expr {$full ? 0.0 : $cb}]
    set follow [expr {$gm ** 2 / (($gm + $g) ** 2 + ($omega * $load) ** 2)}]
    set admittance [expr {$sink ** 2 + ($omega * $ctot) ** 2}]
    return [expr {8 * $boltzmann * $kelvin / (3 * $gm) * $admittance * $follow}]
}

# Integrated over the shape's frequencies and referred like in_rms_na, nA
proc mb::referred {booster shape full} {
    set sum 0.0
    set previous {}
    foreach {frequency gain} $shape {
        set power [expr {[density $booster $frequency $full] * $gain ** 2}]
        if {$previous ne ""} {
            lassign $previous last_frequency last_power
            set sum [expr {$sum + ($power + $last_power) / 2 * ($frequency - $last_frequency)}]
        }
        set previous [list $frequency $power]
    }
    return [expr {1e9 * sqrt($sum)}]
}

# Least VDS - VDSAT over a role's fingers, mV
proc mb::margin {op role} {
    set least {}
    dict for {name p} [dict get $op $role] {
        set each [expr {1000 * ([dict get $p vds] - [dict get $p vdsat])}]
        if {$least eq "" || $each < $least} {
            set least $each
        }
    }
    return $least
}

# Devices of the stage with VDS below VDSAT
proc mb::triode {op} {
    set found {}
    foreach role {ms m1 mb} {
        if {[margin $op $role] < 0} {
            lappend found [string toupper $role]
        }
    }
    return $found
}

proc mb::simulate {deck path} {
    set channel [open $path w]
    puts $channel $deck
    close $channel
    set log [deck::ngspice [file dirname $path] [file rootname [file tail $path]]]
    set result {}
    foreach name {in_na mb_na mb_thermal_na mb_flicker_na} {
        if {![regexp -line "^$name = (\\S+)\\s*\$" $log -> value] || ![is_number $value]} {
            error "no $name figure from $path:\n$log"
        }
        dict set result $name $value
    }
    dict set result log $log
    return $result
}

# One width: its simulated input noise, and the noise equation as built and at
# full bandwidth, as {noise width built full line}
proc mb::point {netlist fingers probes kelvin scale} {
    set tag [format %.4g $scale]
    set path [file join $::env(SIGNOFF_DIR) mb_$tag.sp]
    set shape_path [file join $::env(SIGNOFF_DIR) shape_$tag.dat]
    file delete $shape_path
    set scaled [scale $netlist $fingers $scale]
    set result [simulate [deck $::env(SIGNOFF_HEADER) $scaled $probes shape_$tag.dat] $path]
    set op [read_op [dict get $result log] $probes]
    set booster [booster $op $kelvin]
    set shape [read_shape $shape_path]
    set width [width $scaled $fingers]
    set built [referred $booster $shape 0]
    set full [referred $booster $shape 1]
    set line [format "MB %.1f um: %.1f nA; MB %.1f nA (channel %.1f, flicker %.1f);\
            equation %.1f as built, %.1f at full bandwidth;\
            gmB %.3f mS at %.1f uA, input %.3f V; VDS - VDSAT MS %.0f, M1 %.0f, MB %.0f mV" \
        $width [dict get $result in_na] [dict get $result mb_na] \
        [dict get $result mb_thermal_na] [dict get $result mb_flicker_na] \
        $built $full \
        [expr {1e3 * [dict get $booster gm]}] [expr {1e6 * [dict get $booster id]}] \
        [dict get $op node v in] [margin $op ms] [margin $op m1] [margin $op mb]]
    foreach device [triode $op] {
        append line "; $device in triode"
    }
    return [list [dict get $result in_na] $width $built $full $line]
}

proc mb::main {} {
    variable scales
    variable coarse
    deck::require_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_TEMP}
    set kelvin [expr {$::env(SIGNOFF_TEMP) + 273.15}]

    # Includes are not followed, because MB is scaled in this text and a cell
    # brought in by an include would stay at its own width.
    set netlist [terminals::contents $::env(SIGNOFF_NETLIST)]
    set probes [probes [terminals::load $::env(SIGNOFF_NETLIST)]]
    set fingers [lmap device [dict get $probes mb] {lindex $device 0}]

    # the kit's reading options, one thread a run
    cd $::env(SIGNOFF_DIR)
    set channel [open .spiceinit w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $channel

    # coarse pass, then down the grid to the least
    set noise {}
    set points {}
    set batch $coarse
    while {[llength $batch]} {
        foreach scale $batch {
            set point [point $netlist $fingers $probes $kelvin $scale]
            dict set noise $scale [lindex $point 0]
            dict set points $scale $point
        }
        set batch [next $noise $scales]
    }

    # widths in order, for the sweep's curve
    set built {}
    set full {}
    foreach scale [lsort -real [dict keys $points]] {
        lassign [dict get $points $scale] - width each_built each_full line
        dict set built $width $each_built
        dict set full $width $each_full
        puts $line
    }

    puts [format "optimum_as_built_um = %.4g" [least $built]]
    puts [format "optimum_full_bandwidth_um = %.4g" [least $full]]
    puts [format "noise_ratio = %.4f" [ratio $noise]]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch mb::main message]} {
        puts stderr "mb_sweep: $message"
        exit 1
    }
}
