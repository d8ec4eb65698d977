# Model fit: block benches on the sign-off cells, the fitted model against the chain

source [file join [file dirname [file dirname [file normalize [info script]]]] tools terminals.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools deck.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools los.tcl]

namespace eval fit {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable osdi [file join $root build model oshtia_rx.osdi]

    # board load per output, mean photocurrent of a 10 uApp signal, bench
    # reference current of supply.inc
    variable cload 200e-15
    variable ipd 5e-6
    variable iref 50e-6

    # flat-band points of each block
    variable flat_tia 1e6
    variable flat_conv 20e6
    variable flat_stage 1e6
    variable flat_chain 50e6

    # Single poles give the measured magnitude here, near the chain's band
    # edge, where their shape above and below matters least.
    variable band_edge 400e6

    # Both bandwidths are taken on this sweep, the one of benches/ac.sp.
    variable sweep "dec 40 10k 5g"
    variable block_sweep "dec 40 10k 10g"

    # the model's parameters in the order of the .model card
    variable parameters {
        rin vin riref ztia ftia qtia ftia_real gconv fref fconv
        gla swing fla rout cout vocm aos fos
        los_deassert los_assert los_attack los_decay los_floor
    }

    # The decay is timed from filt raised this far above its idle level,
    # where both followers are off, over the window below.
    variable filt_lift 0.25
    variable decay_window {20e-9 120e-9}

    # differential input levels of the detector's DC transfer, about the
    # envelope levels where it trips
    variable transfer {0.02 0.06}

    # The envelope is read over the last of three PRBS7 periods of the model.
    variable envelope_periods 3
}

proc fit::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

# AC response written by wrdata as frequency, real and imaginary part
proc fit::read_response {path} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set response {}
    set number 0
    foreach line [split [terminals::contents $path] \n] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {![llength $fields]} {
            continue
        }
        if {[llength $fields] != 3} {
            error "$path line $number: 3 values expected, found [llength $fields]"
        }
        foreach field $fields {
            if {![is_number $field]} {
                error "$path line $number: '$field' is not a number"
            }
        }
        lassign $fields frequency real imaginary
        if {$frequency <= 0} {
            error "$path line $number: frequency $frequency is not positive"
        }
        if {[llength $response] && $frequency <= [lindex $response end 0]} {
            error "$path line $number: frequency $frequency does not increase"
        }
        lappend response [list [expr {double($frequency)}] \
            [expr {double($real)}] [expr {double($imaginary)}]]
    }
    if {[llength $response] < 2} {
        error "$path: fewer than two rows"
    }
    return $response
}

# Quotient of two responses on the same frequencies
proc fit::divide {numerator denominator} {
    if {[llength $numerator] != [llength $denominator]} {
        error "responses of [llength $numerator] and [llength $denominator] points"
    }
    set result {}
    foreach top $numerator bottom $denominator {
        lassign $top frequency a b
        lassign $bottom other c d
        if {$frequency != $other} {
            error "frequencies $frequency and $other do not match"
        }
        set square [expr {$c * $c + $d * $d}]
        if {$square == 0} {
            error "division by zero at $frequency Hz"
        }
        lappend result [list $frequency [expr {($a * $c + $b * $d) / $square}] \
            [expr {($b * $c - $a * $d) / $square}]]
    }
    return $result
}

# Frequencies and magnitudes as a flat list
proc fit::magnitude {response} {
    set result {}
    foreach point $response {
        lassign $point frequency real imaginary
        lappend result $frequency [expr {hypot($real, $imaginary)}]
    }
    return $result
}

# Magnitude at a frequency, interpolated in log frequency and dB
proc fit::at {curve frequency} {
    set previous {}
    foreach {f value} $curve {
        if {$f == $frequency} {
            return $value
        }
        if {$previous ne "" && $f > $frequency} {
            lassign $previous f0 value0
            if {$value <= 0 || $value0 <= 0} {
                error "magnitude of zero near $frequency Hz"
            }
            set share [expr {log($frequency / $f0) / log($f / $f0)}]
            return [expr {exp(log($value0) + $share * (log($value) - log($value0)))}]
        }
        set previous [list $f $value]
    }
    error "$frequency Hz is outside [lindex $curve 0] to [lindex $curve end-1] Hz"
}

# Frequency where the curve passes through a level between two points
proc fit::between {f0 value0 f1 value1 level} {
    set share [expr {(log($level) - log($value0)) / (log($value1) - log($value0))}]
    return [expr {exp(log($f0) + $share * (log($f1) - log($f0)))}]
}

# Upper -3 dB frequency: the last fall through 1/sqrt(2) of the reference,
# so that a dip ahead of a peak is passed over
proc fit::upper {curve reference} {
    set level [expr {$reference / sqrt(2)}]
    set found {}
    set previous {}
    foreach {f value} $curve {
        if {$value <= 0} {
            error "magnitude $value at $f Hz"
        }
        if {$previous ne ""} {
            lassign $previous f0 value0
            if {$value0 >= $level && $value < $level} {
                set found [between $f0 $value0 $f $value $level]
            }
        }
        set previous [list $f $value]
    }
    if {$found eq ""} {
        error "no fall through [format %.4g $level] in [lindex $curve 0] to [lindex $curve end-1] Hz"
    }
    return $found
}

# Lower -3 dB frequency: the first rise through 1/sqrt(2) of the reference
proc fit::lower {curve reference} {
    set level [expr {$reference / sqrt(2)}]
    set previous {}
    foreach {f value} $curve {
        if {$value <= 0} {
            error "magnitude $value at $f Hz"
        }
        if {$previous ne ""} {
            lassign $previous f0 value0
            if {$value0 < $level && $value >= $level} {
                return [between $f0 $value0 $f $value $level]
            }
        }
        set previous [list $f $value]
    }
    error "no rise through [format %.4g $level] in [lindex $curve 0] to [lindex $curve end-1] Hz"
}

# Frequency of the single pole that falls from flat to the curve's magnitude
# at frequency
proc fit::pole {curve flat frequency} {
    set value [at $curve $frequency]
    if {$value <= 0 || $value >= $flat} {
        error "magnitude [format %.4g $value] at [format %.4g $frequency] Hz\
            is not below the flat [format %.4g $flat]"
    }
    return [expr {$frequency / sqrt(($flat / $value) ** 2 - 1)}]
}

# Relative magnitude of the tia model: the two-pole section at f0 with its
# Q, times a real pole at fr
proc fit::tia_shape {frequency f0 q fr} {
    set x [expr {double($frequency) / $f0}]
    set y [expr {double($frequency) / $fr}]
    return [expr {1.0 / sqrt(((1 - $x * $x) ** 2 + ($x / $q) ** 2) * (1 + $y * $y))}]
}

# Least squares in dB of the tia shape against a measured curve, flat
# value flat, from f3 / 20 to 1.5 f3. A start of two poles at f3 with
# Q = 0.7 and a real pole four times higher is refined by a simplex search
# over the logarithms of f0, Q and fr.
proc fit::tia_poles {curve flat} {
    set f3 [upper $curve $flat]
    set points {}
    foreach {f value} $curve {
        if {$f >= $f3 / 20 && $f <= 1.5 * $f3} {
            lappend points $f [expr {20 * log10($value / $flat)}]
        }
    }
    if {[llength $points] < 12} {
        error "[expr {[llength $points] / 2}] points from f3 / 20 to 1.5 f3, too few for the tia poles"
    }
    set start [list [expr {log($f3)}] [expr {log(0.7)}] [expr {log(4 * $f3)}]]
    set best [simplex [list fit::tia_cost $points] $start 0.3 400]
    lassign [lmap value $best {expr {exp($value)}}] f0 q fr
    if {$q < 0.1 || $q > 10} {
        error "tia Q of [format %.3g $q] from the fit"
    }
    return [list $f0 $q $fr]
}

proc fit::tia_cost {points logs} {
    lassign [lmap value $logs {expr {exp($value)}}] f0 q fr
    set sum 0.0
    foreach {f measured} $points {
        set sum [expr {$sum + (20 * log10([tia_shape $f $f0 $q $fr]) - $measured) ** 2}]
    }
    return $sum
}

# Nelder-Mead search for the least of a cost command over a list of
# values, from a start with a step of size on each value
proc fit::simplex {cost start size iterations} {
    set count [llength $start]
    set vertices [list $start]
    for {set i 0} {$i < $count} {incr i} {
        set vertex $start
        lset vertex $i [expr {[lindex $start $i] + $size}]
        lappend vertices $vertex
    }
    set costs [lmap vertex $vertices {{*}$cost $vertex}]

    for {set step 0} {$step < $iterations} {incr step} {
        # order, best first
        set order [lsort -real -indices $costs]
        set vertices [lmap i $order {lindex $vertices $i}]
        set costs [lmap i $order {lindex $costs $i}]
        if {[lindex $costs end] - [lindex $costs 0] < 1e-12 * (1 + abs([lindex $costs 0]))} {
            break
        }

        # centroid of all but the worst
        set centre {}
        for {set i 0} {$i < $count} {incr i} {
            set sum 0.0
            foreach vertex [lrange $vertices 0 end-1] {
                set sum [expr {$sum + [lindex $vertex $i]}]
            }
            lappend centre [expr {$sum / $count}]
        }
        set worst [lindex $vertices end]

        set reflected [lmap c $centre w $worst {expr {2 * $c - $w}}]
        set reflected_cost [{*}$cost $reflected]
        if {$reflected_cost < [lindex $costs 0]} {
            set expanded [lmap c $centre w $worst {expr {3 * $c - 2 * $w}}]
            set expanded_cost [{*}$cost $expanded]
            if {$expanded_cost < $reflected_cost} {
                lset vertices end $expanded
                lset costs end $expanded_cost
            } else {
                lset vertices end $reflected
                lset costs end $reflected_cost
            }
            continue
        }
        if {$reflected_cost < [lindex $costs end-1]} {
            lset vertices end $reflected
            lset costs end $reflected_cost
            continue
        }
        set contracted [lmap c $centre w $worst {expr {($c + $w) / 2}}]
        set contracted_cost [{*}$cost $contracted]
        if {$contracted_cost < [lindex $costs end]} {
            lset vertices end $contracted
            lset costs end $contracted_cost
            continue
        }

        # shrink towards the best
        set best [lindex $vertices 0]
        for {set j 1} {$j <= $count} {incr j} {
            set vertex [lmap b $best v [lindex $vertices $j] {expr {($b + $v) / 2}}]
            lset vertices $j $vertex
            lset costs $j [{*}$cost $vertex]
        }
    }
    return [lindex $vertices [lindex [lsort -real -indices $costs] 0]]
}

# The smaller of the two output levels, as a magnitude
proc fit::swing {high low} {
    return [expr {min(abs($high), abs($low))}]
}

# Difference of two values in percent of the second
proc fit::error_pct {value reference} {
    if {$reference == 0} {
        error "reference of zero"
    }
    return [expr {100.0 * abs($value - $reference) / abs($reference)}]
}

proc fit::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

# One ngspice run in the run folder, with the data files that it writes
# (NAME_PART.dat, or NAME.dat for an empty part) removed first
proc fit::simulate {dir name text {parts {}}} {
    foreach part $parts {
        file delete [file join $dir [expr {$part eq "" ? "$name.dat" : "${name}_$part.dat"}]]
    }
    write [file join $dir $name.sp] $text
    return [deck::check_log $name [deck::ngspice $dir $name]]
}

# TIA and converter as in the chain, with the wire loads of cells/oshtia_rx.spice
proc fit::front_deck {} {
    variable ipd
    variable block_sweep
    return [join [list \
        "oshtia model fit: tia and converter" \
        ".include ../cells/oshtia_rx.spice" \
        ".include board.inc" \
        ".include supply.inc" \
        "" \
        "ipd pdbias in dc $ipd ac 1" \
        "xpdf pdbias vdd vss pd_filter" \
        "cw_pdbias pdbias vss 30f" \
        "xbias iref nbias pbias vdd vss bias" \
        "xrgc in in x gate gate nbias pbias vdd vss rgc_input" \
        "xfb x x tia_out nbias vdd vss fb_amp" \
        "cw_in in vss 30f" \
        "cw_x x vss 10f" \
        "cw_tia tia_out vss 20f" \
        ".options klu" \
        "" \
        "* converter, loaded by the first stage and that by the second" \
        "xs2d tia_out c0p c0n corrp corrn nbias vdd vss s2d" \
        "xla1 c0p c0n c1p c1n nbias vdd vss la_stage" \
        "xla2 c1p c1n c2p c2n nbias vdd vss la_stage" \
        "cw_c0p c0p vss 15f" \
        "cw_c0n c0n vss 15f" \
        "cw_c1p c1p vss 15f" \
        "cw_c1n c1n vss 15f" \
        "cw_corrp corrp vss 20f" \
        "cw_corrn corrn vss 20f" \
        "" \
        ".control" \
        "op" \
        "let level_in = v(in) - v(vss)" \
        "let level_tia = v(tia_out) - v(vss)" \
        "let level_iref = v(iref) - v(vss)" \
        "let level_conv = (v(c0p) + v(c0n)) / 2 - v(vss)" \
        "echo \"level_in = \$&level_in\"" \
        "echo \"level_conv = \$&level_conv\"" \
        "echo \"level_tia = \$&level_tia\"" \
        "echo \"level_iref = \$&level_iref\"" \
        "ac $block_sweep" \
        "let input = v(in)" \
        "let tia = v(tia_out)" \
        "let conv = v(c0p) - v(c0n)" \
        "wrdata front_input.dat input" \
        "wrdata front_tia.dat tia" \
        "wrdata front_conv.dat conv" \
        ".endc" \
        ".end"] \n]
}

# The middle stage is loaded by a stage as in the chain, the output stage by
# the board's 200 fF and its wire, both behind a driver stage. A copy with
# quiet inputs takes a test current for the output resistance.
proc fit::stage_deck {level} {
    variable block_sweep
    set low [format %.6g [expr {$level - 0.4}]]
    set high [format %.6g [expr {$level + 0.4}]]
    return [join [list \
        "oshtia model fit: limiting stage" \
        ".include ../cells/oshtia_rx.spice" \
        ".include supply.inc" \
        "" \
        "xbias iref nbias pbias vdd vss bias" \
        "vdp dp vss dc $level ac 0.5" \
        "vdn dn vss dc $level ac 0.5 180" \
        "xdrive dp dn ap an nbias vdd vss la_stage" \
        "cw_ap ap vss 15f" \
        "cw_an an vss 15f" \
        "" \
        "* middle stage" \
        "xmiddle ap an bp bn nbias vdd vss la_stage" \
        "xnext bp bn np nn nbias vdd vss la_stage" \
        "cw_bp bp vss 15f" \
        "cw_bn bn vss 15f" \
        "" \
        "* output stage" \
        "xout ap an op on nbias vdd vss la_stage" \
        "cop op vss 225f" \
        "con on vss 225f" \
        "" \
        "* output resistance" \
        "vqp qp vss dc $level" \
        "xquiet qp qp rp rn nbias vdd vss la_stage" \
        "xtest rp rn tp tn nbias vdd vss la_stage" \
        "ctp tp vss 225f" \
        "ctn tn vss 225f" \
        "itest tn tp dc 0 ac 1" \
        "" \
        ".control" \
        "dc vdp $low $high 0.4" \
        "let swing_low = v(op)\[0\] - v(on)\[0\]" \
        "let level_out = (v(op)\[1\] + v(on)\[1\]) / 2 - v(vss)\[1\]" \
        "let swing_high = v(op)\[2\] - v(on)\[2\]" \
        "echo \"swing_low = \$&swing_low\"" \
        "echo \"level_out = \$&level_out\"" \
        "echo \"swing_high = \$&swing_high\"" \
        "ac $block_sweep" \
        "let drive = v(ap) - v(an)" \
        "let middle = v(bp) - v(bn)" \
        "let output = v(op) - v(on)" \
        "let test = v(tp) - v(tn)" \
        "wrdata stage_drive.dat drive" \
        "wrdata stage_middle.dat middle" \
        "wrdata stage_output.dat output" \
        "wrdata stage_test.dat test" \
        ".endc" \
        ".end"] \n]
}

# The offset loop drives the converter's load taps, with the converter
# input held at the tia level and its own inputs at the output level.
proc fit::offset_deck {tia output} {
    return [join [list \
        "oshtia model fit: offset loop" \
        ".include ../cells/oshtia_rx.spice" \
        ".include supply.inc" \
        "" \
        "xbias iref nbias pbias vdd vss bias" \
        "vtia tia vss dc $tia" \
        "xs2d tia c0p c0n corrp corrn nbias vdd vss s2d" \
        "xla c0p c0n c1p c1n nbias vdd vss la_stage" \
        "cw_corrp corrp vss 20f" \
        "cw_corrn corrn vss 20f" \
        "" \
        "vop sp vss dc $output ac 0.5" \
        "von sn vss dc $output ac 0.5 180" \
        "* source resistance of the last stage" \
        "rsp sp ip 1.19k" \
        "rsn sn in 1.19k" \
        "xos ip in corrp corrn nbias vdd vss offset_loop" \
        "" \
        ".control" \
        "ac dec 20 1m 100meg" \
        "let correction = v(c0p) - v(c0n)" \
        "let drive = v(ip) - v(in)" \
        "wrdata offset_correction.dat correction" \
        "wrdata offset_drive.dat drive" \
        ".endc" \
        ".end"] \n]
}

# Ports of oshtia_rx as cells/oshtia_rx.spice has them, so
# that the chain deck follows the receiver's port list
proc fit::receiver_nodes {} {
    variable root
    set cells [terminals::load [file join $root cells oshtia_rx.spice]]
    if {![dict exists $cells oshtia_rx]} {
        error "cells/oshtia_rx.spice has no oshtia_rx"
    }
    return [dict get $cells oshtia_rx ports]
}

proc fit::chain_deck {} {
    variable ipd
    variable sweep
    return [join [list \
        "oshtia model fit: transistor chain" \
        ".include ../cells/oshtia_rx.spice" \
        ".include board.inc" \
        ".include supply.inc" \
        "" \
        "ipd pdbias in dc $ipd ac 1" \
        "xdut [receiver_nodes] oshtia_rx" \
        ".options klu" \
        "" \
        ".control" \
        "ac $sweep" \
        "let chain = v(outp) - v(outn)" \
        "wrdata chain.dat chain" \
        ".endc" \
        ".end"] \n]
}

# Parameters missing from values keep the model's defaults
proc fit::card {values} {
    variable parameters
    set words {}
    foreach name $parameters {
        if {[dict exists $values $name]} {
            lappend words "$name=[format %.6g [dict get $values $name]]"
        }
    }
    return ".model oshtia_fit oshtia_rx [join $words]"
}

proc fit::model_deck {vdd temp card} {
    variable ipd
    variable sweep
    variable root
    return [join [list \
        "oshtia model fit: the fitted model" \
        ".param vdd=$vdd" \
        ".temp $temp" \
        ".include board.inc" \
        ".include supply.inc" \
        ".include [file join $root model decap.inc]" \
        ".include oshtia_fit.inc" \
        "" \
        "ipd pdbias in dc $ipd ac 1" \
        "ndut in pdbias outp outn los iref vdd vss oshtia_fit" \
        "" \
        ".control" \
        "ac $sweep" \
        "let chain = v(outp) - v(outn)" \
        "wrdata model.dat chain" \
        ".endc" \
        ".end"] \n]
}

# los_detector alone, its inputs quiet at the first stage's output level.
# Two steady differences give the slope of filt and an AC current into filt
# the node's admittance at 1 MHz. With high, a transient lets filt fall
# from that level instead.
proc fit::detector_deck {level {high ""}} {
    variable decay_window
    variable transfer
    set lines [list \
        "oshtia model fit: los detector's filt node" \
        ".include ../cells/oshtia_rx.spice" \
        ".include supply.inc" \
        "" \
        "xbias iref nbias pbias vdd vss bias" \
        "vinp inp vss dc $level" \
        "vinn inn vss dc $level" \
        "xlos inp inn los nbias vdd vss los_detector" \
        "cw_los los vss 50f" \
        "ifilt vss xlos.filt dc 0 ac 1"]
    if {$high eq ""} {
        lappend lines \
            "" \
            ".control" \
            "op" \
            "let filt_idle = v(xlos.filt)" \
            "echo \"filt_idle = \$&filt_idle\""
        foreach difference $transfer name {filt_low filt_high} {
            lappend lines \
                "alter vinp dc = [format %.6g [expr {$level + $difference / 2}]]" \
                "alter vinn dc = [format %.6g [expr {$level - $difference / 2}]]" \
                "op" \
                "let $name = v(xlos.filt)" \
                "echo \"$name = \$&$name\""
        }
        lappend lines \
            "alter vinp dc = $level" \
            "alter vinn dc = $level" \
            "ac lin 1 1meg 1meg" \
            "let admittance = 1 / v(xlos.filt)" \
            "let filt_g = real(admittance)" \
            "let filt_c = imag(admittance) / (2 * pi * 1e6)" \
            "echo \"filt_g = \$&filt_g\"" \
            "echo \"filt_c = \$&filt_c\"" \
            ".endc" \
            ".end"
    } else {
        lassign $decay_window early late
        lappend lines \
            ".ic v(xlos.filt)=[format %.6g $high]" \
            "" \
            ".control" \
            "tran 1n [format %.6g [expr {$late + 10e-9}]]" \
            "meas tran filt_early find v(xlos.filt) at=[format %.6g $early]" \
            "meas tran filt_late find v(xlos.filt) at=[format %.6g $late]" \
            "echo \"filt_early = \$&filt_early\"" \
            "echo \"filt_late = \$&filt_late\"" \
            ".endc" \
            ".end"
    }
    return [join $lines \n]
}

# Time constants of the envelope from filt: the decay is R C of the free
# fall, the attack C over the followers' conductance at the idle level
# (the node's conductance less 1 / R).
proc fit::los_times {conductance capacitance early late} {
    variable decay_window
    foreach {name value} [list conductance $conductance capacitance $capacitance \
            "early level" $early "late level" $late] {
        if {![is_number $value] || $value <= 0} {
            error "filt: $name must be a positive number, not '$value'"
        }
    }
    if {$late >= $early} {
        error "filt does not fall: [format %.4g $early] V, then [format %.4g $late] V"
    }
    lassign $decay_window t0 t1
    set decay [expr {($t1 - $t0) / log(double($early) / $late)}]
    set follower [expr {$conductance - $capacitance / $decay}]
    if {$follower <= 0} {
        error "filt: the followers' conductance is not positive\
            ([format %.4g $conductance] S against 1 / R of [format %.4g [expr {$capacitance / $decay}]] S)"
    }
    return [dict create los_decay $decay los_attack [expr {$capacitance / $follower}]]
}

# Idle level of filt in envelope volts: over the slope of filt against a
# steady difference at the detector's inputs, which the envelope follows
proc fit::los_floor {idle low high} {
    variable transfer
    foreach {name value} [list idle $idle low $low high $high] {
        if {![is_number $value]} {
            error "filt: the $name level must be a number, not '$value'"
        }
    }
    lassign $transfer first second
    set slope [expr {double($high - $low) / ($second - $first)}]
    if {$slope <= 0 || $idle <= 0} {
        error "filt: idle at [format %.4g $idle] V with a slope of [format %.4g $slope]"
    }
    return [dict create los_floor [expr {$idle / $slope}]]
}

# The model alone with a PRBS7 of ipp through the board's photodiode; its
# envelope node goes to envelope_NAME.dat
proc fit::envelope_deck {vdd temp ipp name stop} {
    variable root
    return [join [list \
        "oshtia model fit: envelope of the fitted model" \
        ".param vdd=$vdd ipp=[format %.6g $ipp]" \
        ".temp $temp" \
        ".include board.inc" \
        ".include supply.inc" \
        ".include [file join $root model decap.inc]" \
        ".include oshtia_fit.inc" \
        ".include envelope_pattern.inc" \
        "" \
        "xpattern bits 0 prbs7_pattern" \
        "gpd pdbias in bits 0 {ipp}" \
        "ndut in pdbias outp outn los iref vdd vss oshtia_fit" \
        "cw_los los vss 50f" \
        ".options interp" \
        "" \
        ".control" \
        "save v(ndut#envelope)" \
        "tran 0.1n [format %.6g $stop]" \
        "let envelope = v(ndut#envelope)" \
        "wrdata envelope_$name.dat envelope" \
        ".endc" \
        ".end"] \n]
}

# Mean envelope over the last PRBS7 period of a run
proc fit::envelope_level {path} {
    set wave [los::read_wave $path]
    set period [expr {[prbs::period 7] * $prbs::ui}]
    set stop [lindex $wave end-1]
    if {$stop - $period < [lindex $wave 0]} {
        error "$path: shorter than a PRBS7 period"
    }
    return [lindex [los::means $wave [list [list [expr {$stop - $period}] $stop]]] 0]
}

# Comparator levels: the envelope at the amplitudes where the transistor
# detector deasserts and asserts
proc fit::los_levels {deassert assert} {
    foreach {name value} [list deassert $deassert assert $assert] {
        if {![is_number $value] || $value <= 0} {
            error "envelope at the $name level must be a positive number, not '$value'"
        }
    }
    if {$deassert <= $assert} {
        error "envelope at deassert [format %.4g $deassert] V is not above\
            that at assert [format %.4g $assert] V"
    }
    return [dict create los_deassert $deassert los_assert $assert]
}

# LOS parameters at this corner: the thresholds of tools/los.tcl, the
# detector's filt node, and the model's own envelope at both thresholds
proc fit::los_fit {dir header cells netlist values} {
    variable filt_lift
    variable envelope_periods
    set folder [file join $dir los]
    file mkdir $folder
    set thresholds [los::measure $folder $header $netlist]

    set level [dict get $values vocm]
    set log [simulate $dir detector [deck::compose [detector_deck $level] $header $cells]]
    set filt [deck::figures $log {filt_idle filt_low filt_high filt_g filt_c}]
    set high [expr {[dict get $filt filt_idle] + $filt_lift}]
    set log [simulate $dir detector_decay [deck::compose [detector_deck $level $high] $header $cells]]
    set fall [deck::figures $log {filt_early filt_late}]
    set times [los_times [dict get $filt filt_g] [dict get $filt filt_c] \
        [dict get $fall filt_early] [dict get $fall filt_late]]
    set times [dict merge $times [los_floor [dict get $filt filt_idle] \
        [dict get $filt filt_low] [dict get $filt filt_high]]]

    # The model's envelope, with the new time constants in its card. Its
    # comparator levels do not move the envelope, so any will do here.
    set values [dict merge $values $times [dict create los_deassert 1 los_assert 0.5]]
    write [file join $dir oshtia_fit.inc] [card $values]
    set bits [expr {$envelope_periods * [prbs::period 7]}]
    prbs::write_include [file join $dir envelope_pattern.inc] 7 $bits
    set stop [expr {$prbs::start + $bits * $prbs::ui}]
    set envelopes {}
    foreach name {deassert assert} {
        set ipp [expr {[dict get $thresholds ${name}_uapp] * 1e-6}]
        simulate $dir envelope_$name [deck::compose [envelope_deck $::env(SIGNOFF_VDD) \
            $::env(SIGNOFF_TEMP) $ipp $name [format %.6g $stop]] $header $cells \
            {oshtia_fit.inc envelope_pattern.inc}] [list $name]
        dict set envelopes $name [envelope_level [file join $dir envelope_$name.dat]]
    }
    set levels [los_levels [dict get $envelopes deassert] [dict get $envelopes assert]]
    return [list [dict merge $times $levels] [dict merge $thresholds $filt]]
}

# Parameters from the three block benches
proc fit::parameters {front stage offset} {
    variable flat_tia
    variable flat_conv
    variable flat_stage
    variable band_edge
    variable cload
    variable iref

    # input and tia
    set input [magnitude [dict get $front input]]
    set tia [magnitude [dict get $front tia]]
    set ztia [at $tia $flat_tia]
    lassign [tia_poles $tia $ztia] ftia qtia ftia_real

    # converter against its own input
    set conv [magnitude [divide [dict get $front conv] [dict get $front tia]]]
    set gconv [at $conv $flat_conv]

    # stages against their own inputs
    set middle [magnitude [divide [dict get $stage middle] [dict get $stage drive]]]
    set output [magnitude [divide [dict get $stage output] [dict get $stage drive]]]
    set gla [at $middle $flat_stage]
    set rout [expr {[at [magnitude [dict get $stage test]] $flat_stage] / 2}]
    set fout [pole $output [at $output $flat_stage] $band_edge]
    set cout [expr {1.0 / (2 * acos(-1) * $fout * $rout) - $cload}]
    if {$cout < 0} {
        error "output pole of [format %.4g $fout] Hz is above rout with the board load alone"
    }

    # offset loop, negative feedback through the non-inverting stages
    set loop [divide [dict get $offset correction] [dict get $offset drive]]
    if {[lindex $loop 0 1] >= 0} {
        error "the offset loop does not invert at [lindex $loop 0 0] Hz"
    }
    set loop [magnitude $loop]
    set aos [lindex $loop 1]

    return [dict create \
        rin [at $input $flat_tia] vin [dict get $front level_in] \
        riref [expr {[dict get $front level_iref] / $iref}] \
        ztia $ztia ftia $ftia qtia $qtia ftia_real $ftia_real \
        gconv $gconv fref [lower $conv $gconv] fconv [pole $conv $gconv $band_edge] \
        gla $gla swing [swing [dict get $stage swing_high] [dict get $stage swing_low]] \
        fla [pole $middle $gla $band_edge] rout $rout cout $cout vocm [dict get $stage level_out] \
        aos $aos fos [upper $loop $aos]]
}

proc fit::main {} {
    variable root
    variable osdi
    variable flat_chain
    deck::require_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD SIGNOFF_TEMP}
    if {![file isfile $osdi]} {
        error "$osdi is missing, make model builds it"
    }
    set dir $::env(SIGNOFF_DIR)
    set header $::env(SIGNOFF_HEADER)
    set cells ".include $::env(SIGNOFF_NETLIST)"
    write [file join $dir .spiceinit] [join [list \
        "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1" \
        "set norefvalue" "set numdgt=10" "osdi '$osdi'"] \n]

    # tia and converter
    set names {input tia conv}
    set log [simulate $dir front [deck::compose [front_deck] $header $cells] $names]
    set front [deck::figures $log {level_in level_tia level_iref level_conv}]
    foreach name $names {
        dict set front $name [read_response [file join $dir front_$name.dat]]
    }

    # limiting stage, driven at the converter output level
    set names {drive middle output test}
    set log [simulate $dir stage [deck::compose [stage_deck [dict get $front level_conv]] \
        $header $cells] $names]
    set stage [deck::figures $log {swing_low swing_high level_out}]
    foreach name $names {
        dict set stage $name [read_response [file join $dir stage_$name.dat]]
    }

    # offset loop
    set names {correction drive}
    simulate $dir offset [deck::compose \
        [offset_deck [dict get $front level_tia] [dict get $stage level_out]] $header $cells] $names
    set offset {}
    foreach name $names {
        dict set offset $name [read_response [file join $dir offset_$name.dat]]
    }

    set values [parameters $front $stage $offset]
    set card [card $values]
    write [file join $dir oshtia_fit.inc] $card

    # the fitted model and the transistor chain on one sweep
    simulate $dir model [deck::compose [model_deck $::env(SIGNOFF_VDD) $::env(SIGNOFF_TEMP) $card] \
        $header $cells oshtia_fit.inc] {{}}
    set model [magnitude [read_response [file join $dir model.dat]]]
    simulate $dir chain [deck::compose [chain_deck] $header $cells] {{}}
    set chain [magnitude [read_response [file join $dir chain.dat]]]

    set model_bw [upper $model [at $model $flat_chain]]
    set chain_bw [upper $chain [at $chain $flat_chain]]
    set model_lf [lower $model [at $model $flat_chain]]
    set chain_lf [lower $chain [at $chain $flat_chain]]

    dict for {name value} $values {
        puts [format "%s = %.6g" $name $value]
    }
    puts [format "model_lf_khz = %.4g" [expr {$model_lf / 1e3}]]
    puts [format "chain_lf_khz = %.4g" [expr {$chain_lf / 1e3}]]
    puts [format "model_bw_mhz = %.4g" [expr {$model_bw / 1e6}]]
    puts [format "chain_bw_mhz = %.4g" [expr {$chain_bw / 1e6}]]
    puts [format "bw_error_pct = %.3f" [error_pct $model_bw $chain_bw]]

    # Loss of signal comes last, because its parameters leave the small-signal
    # figures above as they are.
    lassign [los_fit $dir $header $cells $::env(SIGNOFF_NETLIST) $values] los detector
    write [file join $dir oshtia_fit.inc] [card [dict merge $values $los]]
    dict for {name value} $los {
        puts [format "%s = %.6g" $name $value]
    }
    foreach name {deassert_uapp assert_uapp filt_idle filt_c} {
        puts [format "los_%s = %.6g" $name [dict get $detector $name]]
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch fit::main message]} {
        puts stderr "model: $message"
        exit 1
    }
}
