# LOS command bench: the thresholds of los_detector found quasi-statically.
# The chain at the bench's corner gives the TIA output's level, gain and
# output resistance; a block transient drives the converter, the limiting
# stages and the offset loop from a PRBS7 whose amplitude steps every pattern
# period, while the detectors' filt nodes are held at the comparator's trips,
# and the mean current of each holding source says whether that amplitude
# would carry filt past the trip (positive: the followers push more than
# filt's resistor takes, so filt would rise). The trips come first, from slow
# ramps of the held filt with no signal, as levels of filt where los crosses
# half the supply; trip_up_mv and trip_down_mv give them against fref at the
# operating point, where los is high. los_ua is the supply current of one
# detector over the settling bits (1.5 uApp, filt held at its upper trip). In
# a mismatch sample the chain's figures come from the nominal chain
# (los::nominal).
#
# From model/fit.tcl: source tools/los.tcl, then
#   los::measure DIR HEADER NETLIST ?VDD? -> dict of the figures (los::figures)
#   los::comparator DIR HEADER NETLIST LEVEL VDD -> the trips alone, by detector
# DIR is the run folder, HEADER and NETLIST the paths of $SIGNOFF_HEADER and
# $SIGNOFF_NETLIST, LEVEL the TIA output level in volts.

source [file join [file dirname [file normalize [info script]]] terminals.tcl]
source [file join [file dirname [file normalize [info script]]] deck.tcl]
source [file join [file dirname [file normalize [info script]]] prbs.tcl]

namespace eval los {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # mean photocurrent of the chain's operating point, and the frequency of the
    # gains and output resistances (that of benches/ac.sp)
    variable ipd 5e-6
    variable frequency 50e6

    # amplitudes of the block transient in uApp, one PRBS7 period each after
    # the settling bits, which run at the first amplitude
    variable levels {1.5 2.5 3.5 5 7 10 14}
    variable settling_bits 16

    # comparator trips: the held filt ramps from fref - span to fref + span
    # and back, in ramp_time each way, then in ramp_ratio times that; the
    # lag of los behind each ramp falls as the ramp's time to ramp_power
    variable ramp_span 0.08
    variable ramp_time 5e-6
    variable ramp_ratio 4
    variable ramp_power 0.8
    variable ramp_step 20e-9

    # transient step ceiling
    # 100 ps moves the levels by less than 0.1 % against 50 ps (tt, ss_hot) and
    # saves a fifth of the run.
    variable step 100e-12

    # figures printed by the bench, in order
    variable figures {
        deassert_uapp assert_uapp hyst_db trip_up_mv trip_down_mv
        c1_mvppd_per_uapp tia_gain_v_per_a tia_level_v tia_rout_ohm
        conv_gain_v_per_a conv_cm_v conv_rout_ohm los_ua
    }
}

proc los::write {path text} {
    set channel [open $path w]
    puts $channel $text
    close $channel
}

proc los::simulate {dir name text} {
    write [file join $dir $name.sp] $text
    return [deck::check_log $name [deck::ngspice $dir $name]]
}

# Amplitude (uApp) where the mean current crosses zero, interpolated in log
# amplitude. amplitudes rise; currents are the mean currents at them. which is
# "highest": the crossing above which every current is positive (a rising
# amplitude is surely seen there, the deassert level), or "lowest": the crossing
# below which every current is negative (a falling amplitude is surely lost
# there, the assert level). A current of exactly zero counts as positive.
proc los::crossing {amplitudes currents which} {
    if {[llength $amplitudes] != [llength $currents]} {
        error "[llength $amplitudes] amplitudes and [llength $currents] currents"
    }
    if {[llength $amplitudes] < 2} {
        error "fewer than two amplitudes"
    }
    foreach value [concat $amplitudes $currents] {
        if {![deck::is_number $value]} {
            error "'$value' is not a number"
        }
    }
    set previous ""
    foreach amplitude $amplitudes {
        if {$amplitude <= 0} {
            error "amplitude $amplitude is not positive"
        }
        if {$previous ne "" && $amplitude <= $previous} {
            error "amplitude $amplitude does not rise after $previous"
        }
        set previous $amplitude
    }
    set count [llength $amplitudes]
    switch -- $which {
        highest {
            if {[lindex $currents end] < 0} {
                error "the mean current is negative at the highest amplitude,\
                    [lindex $amplitudes end] uApp"
            }
            # last negative one from the top
            for {set i [expr {$count - 2}]} {$i >= 0} {incr i -1} {
                if {[lindex $currents $i] < 0} {
                    return [between {*}[lrange $amplitudes $i $i+1] {*}[lrange $currents $i $i+1]]
                }
            }
            error "the mean current is not negative at the lowest amplitude,\
                [lindex $amplitudes 0] uApp"
        }
        lowest {
            if {[lindex $currents 0] >= 0} {
                error "the mean current is not negative at the lowest amplitude,\
                    [lindex $amplitudes 0] uApp"
            }
            for {set i 1} {$i < $count} {incr i} {
                if {[lindex $currents $i] >= 0} {
                    return [between {*}[lrange $amplitudes $i-1 $i] {*}[lrange $currents $i-1 $i]]
                }
            }
            error "the mean current is negative at the highest amplitude,\
                [lindex $amplitudes end] uApp"
        }
        default {
            error "which must be highest or lowest, not '$which'"
        }
    }
}

# Zero of a current that goes from i0 < 0 at a0 to i1 >= 0 at a1, in log amplitude
proc los::between {a0 a1 i0 i1} {
    if {$i1 == $i0} {
        error "equal currents at $a0 and $a1 uApp"
    }
    set share [expr {double(-$i0) / ($i1 - $i0)}]
    return [expr {exp(log($a0) + $share * (log($a1) - log($a0)))}]
}

# 20 log of deassert over assert
proc los::hysteresis {deassert assert} {
    if {$deassert <= 0 || $assert <= 0} {
        error "levels must be positive, not $deassert and $assert"
    }
    return [expr {20 * log10(double($deassert) / $assert)}]
}

# Mean of each window of a waveform given as a flat list of times and values,
# by trapezoids, each window {from to} inside the waveform. Windows in any
# order; one pass over the waveform.
proc los::means {wave windows} {
    if {[llength $wave] % 2 || [llength $wave] < 4} {
        error "a waveform needs pairs of time and value, two at least"
    }
    set first [lindex $wave 0]
    set last [lindex $wave end-1]
    set sums {}
    foreach window $windows {
        if {[llength $window] != 2} {
            error "a window needs a start and an end, not '$window'"
        }
        lassign $window from to
        if {$to <= $from} {
            error "window $from to $to is empty"
        }
        if {$from < $first || $to > $last} {
            error "window $from to $to is outside $first to $last"
        }
        lappend sums 0.0
    }
    set count [llength $windows]
    set t0 ""
    foreach {t1 v1} $wave {
        if {$t0 ne "" && $t1 > $t0} {
            for {set k 0} {$k < $count} {incr k} {
                lassign [lindex $windows $k] from to
                if {$t1 <= $from || $t0 >= $to} {
                    continue
                }
                set a [expr {max($t0, $from)}]
                set b [expr {min($t1, $to)}]
                set slope [expr {double($v1 - $v0) / ($t1 - $t0)}]
                set va [expr {$v0 + $slope * ($a - $t0)}]
                set vb [expr {$v0 + $slope * ($b - $t0)}]
                lset sums $k [expr {[lindex $sums $k] + ($va + $vb) / 2.0 * ($b - $a)}]
            }
        } elseif {$t0 ne "" && $t1 < $t0} {
            error "time $t1 follows $t0"
        }
        set t0 $t1
        set v0 $v1
    }
    return [lmap sum $sums window $windows {
        expr {$sum / double([lindex $window 1] - [lindex $window 0])}
    }]
}

# Rows of numbers written by wrdata with wr_singlescale, columns wide each,
# the first column a time that does not go back. A first row of names is
# passed over. Returns one flat list {time value ...} for each column after
# the first.
proc los::read_columns {path columns} {
    if {![file isfile $path]} {
        error "$path: no such file"
    }
    set waves [lrepeat [expr {$columns - 1}] {}]
    set number 0
    set last ""
    set rows 0
    foreach line [split [terminals::contents $path] \n] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != $columns} {
            error "$path line $number: $columns numbers expected: $line"
        }
        if {$rows == 0 && [regexp {^\s*[a-z]} $line]} {
            # a row of names
            continue
        }
        set values {}
        foreach value $line {
            if {![string is double -strict $value] || $value != $value || abs($value) > 1e30} {
                error "$path line $number: '$value' is not a finite number"
            }
            lappend values $value
        }
        set time [lindex $values 0]
        if {$last ne "" && $time < $last} {
            error "$path line $number: time $time goes back"
        }
        set last $time
        for {set k 1} {$k < $columns} {incr k} {
            set wave [lindex $waves $k-1]
            lset waves $k-1 {}
            lappend wave $time [lindex $values $k]
            lset waves $k-1 $wave
        }
        incr rows
    }
    if {$rows < 2} {
        error "$path: fewer than two rows"
    }
    return $waves
}

# Time and the currents of the two holding sources
proc los::read_currents {path} {
    return [read_columns $path 3]
}

# Start of each amplitude's window: the settling bits, then one PRBS7 period
# for each level
proc los::windows {count} {
    variable settling_bits
    set ui $prbs::ui
    set period [expr {[prbs::period 7] * $ui}]
    set first [expr {$prbs::start + $settling_bits * $ui}]
    set result {}
    for {set k 0} {$k < $count} {incr k} {
        set from [expr {$first + $k * $period}]
        lappend result [list $from [expr {$from + $period}]]
    }
    return $result
}

# PWL source name from node to 0 of a PRBS7 of amplitude * gain volts
# peak-to-peak about zero for each amplitude (uApp) in turn, one PRBS7 period
# each after the settling bits, which run at the first amplitude
proc los::drive {name node gain} {
    variable levels
    variable settling_bits
    set ui $prbs::ui
    set half [expr {$prbs::edge / 2}]
    set period [prbs::period 7]
    set bits [expr {$settling_bits + [llength $levels] * $period}]
    set points [list 0 0 [expr {$prbs::start - $half}] 0]
    set k 0
    foreach bit [prbs::sequence $bits] {
        set index [expr {max(0, $k - $settling_bits) / $period}]
        set amplitude [expr {[lindex $levels $index] * 1e-6 * $gain}]
        set value [expr {($bit ? 0.5 : -0.5) * $amplitude}]
        set begin [expr {$prbs::start + $k * $ui}]
        lappend points [expr {$begin + $half}] $value [expr {$begin + $ui - $half}] $value
        incr k
    }
    set lines [list "$name $node vss pwl("]
    foreach {time value} $points {
        lappend lines [format "+ %.4fn %.6g" [expr {$time * 1e9}] $value]
    }
    lappend lines "+ )"
    return [join $lines \n]
}

proc los::stop_time {} {
    variable levels
    return [lindex [windows [llength $levels]] end 1]
}

# The chain at the mean photocurrent: the TIA output's level, gain from the
# input current and output resistance, and the same of the converter's outputs
# (differential, a side)
proc los::chain_deck {} {
    variable ipd
    variable frequency
    variable root
    # the receiver's ports as cells/oshtia_rx.spice has them
    set cells [terminals::load [file join $root cells oshtia_rx.spice]]
    if {![dict exists $cells oshtia_rx]} {
        error "cells/oshtia_rx.spice has no oshtia_rx"
    }
    set nodes [dict get $cells oshtia_rx ports]
    return [join [list \
        "oshtia los: converter output of the chain" \
        ".include ../cells/oshtia_rx.spice" \
        ".include board.inc" \
        ".include supply.inc" \
        "" \
        "ipd pdbias in dc $ipd ac 1" \
        "xdut $nodes oshtia_rx" \
        ".options klu" \
        "* test currents into the TIA output and the converter's outputs" \
        "itia vss xdut.xcore.tia_out dc 0 ac 0" \
        "itest xdut.xcore.c0n xdut.xcore.c0p dc 0 ac 0" \
        "" \
        ".control" \
        "op" \
        "let tia_level = v(xdut.xcore.tia_out) - v(vss)" \
        "echo \"tia_level_v = \$&tia_level\"" \
        "let conv_cm = (v(xdut.xcore.c0p) + v(xdut.xcore.c0n)) / 2 - v(vss)" \
        "echo \"conv_cm_v = \$&conv_cm\"" \
        "ac lin 1 $frequency $frequency" \
        "let tia_gain = mag(v(xdut.xcore.tia_out))" \
        "echo \"tia_gain_v_per_a = \$&tia_gain\"" \
        "let conv_gain = mag(v(xdut.xcore.c0p) - v(xdut.xcore.c0n))" \
        "echo \"conv_gain_v_per_a = \$&conv_gain\"" \
        "alter @ipd\[acmag\] = 0" \
        "alter @itia\[acmag\] = 1" \
        "ac lin 1 $frequency $frequency" \
        "let tia_rout = real(v(xdut.xcore.tia_out))" \
        "echo \"tia_rout_ohm = \$&tia_rout\"" \
        "alter @itia\[acmag\] = 0" \
        "alter @itest\[acmag\] = 1" \
        "ac lin 1 $frequency $frequency" \
        "let conv_rout = real(v(xdut.xcore.c0p) - v(xdut.xcore.c0n)) / 2" \
        "echo \"conv_rout_ohm = \$&conv_rout\"" \
        ".endc" \
        ".end"] \n]
}

# The three limiting stages from c0 to the outputs, with their wire loads
# and 200 fF of board on each output
proc los::stages {} {
    return [list \
        "xla1 c0p c0n c1p c1n nbias vdd vss la_stage" \
        "xla2 c1p c1n c2p c2n nbias vdd vss la_stage" \
        "xla3 c2p c2n outp outn nbias vdd vss la_stage" \
        "cw_c0p c0p vss 15f" "cw_c0n c0n vss 15f" \
        "cw_c1p c1p vss 15f" "cw_c1n c1n vss 15f" \
        "cw_c2p c2p vss 15f" "cw_c2n c2n vss 15f" \
        "cw_outp outp vss 25f" "cw_outn outn vss 25f" \
        "cloadp outp 0 200f" "cloadn outn 0 200f"]
}

# The chain after the TIA: a source at the TIA output's level behind its output
# resistance drives the converter, the three stages with 200 fF a side and
# the offset loop, and two detectors, xupper and xlower, sit on the first
# stage, each with its filt held by a level (vhold) on a ramp (vramp). With holds empty, the drive is off and each held filt ramps
# from fref - span to fref + span and back, first in ramp_time each way and
# then in ramp_ratio times that, for the comparator's trips. With holds
# {upper lower} (volts), the filts are held there and the PRBS7 of
# los_drive.inc runs. Both decks hold the same elements in the same order, so
# that a mismatch sample draws the same devices in both.
proc los::block_deck {vdd level rout {holds {}}} {
    variable ramp_span
    variable ramp_time
    variable ramp_ratio
    variable ramp_step
    variable step
    set half [format %.6g [expr {$vdd / 2}]]
    set span [format %.6g $ramp_span]
    set ramp [expr {![llength $holds]}]
    if {$ramp} {
        set holds {0 0}
        set times [list 0 $ramp_time [expr {2 * $ramp_time}] \
            [expr {(2 + $ramp_ratio) * $ramp_time}] [expr {(2 + 2 * $ramp_ratio) * $ramp_time}]]
        set shape "pwl("
        foreach time $times sign {-1 1 -1 1 -1} {
            append shape "[format %.6g $time] [format %.6g [expr {$sign * $ramp_span}]] "
        }
        set shape "[string trim $shape])"
    } else {
        set shape ""
    }
    lassign $holds upper lower
    set lines [list \
        "oshtia los: detector thresholds on the first limiting stage" \
        ".include ../cells/oshtia_rx.spice" \
        ".include supply.inc" \
        "" \
        "xbias iref nbias pbias vdd vss bias" \
        "" \
        "* TIA output: the pattern in volts on its level, behind its resistance" \
        [expr {$ramp ? "vpattern pattern vss dc 0" : ".include los_drive.inc"}] \
        "vlevel source pattern dc [format %.6g $level]" \
        "rsource source tia_out [format %.6g $rout]" \
        "cw_tia tia_out vss 20f" \
        "" \
        "xs2d tia_out c0p c0n corrp corrn nbias vdd vss s2d" \
        "xos outp outn corrp corrn nbias vdd vss offset_loop" \
        "cw_corrp corrp vss 20f" "cw_corrn corrn vss 20f" \
        {*}[stages] \
        "" \
        "* the detectors, the upper one on a supply meter of its own" \
        "vmeter vdd vdd_upper dc 0" \
        "xupper c1p c1n los_upper nbias vdd_upper vss los_detector" \
        "xlower c1p c1n los_lower nbias vdd vss los_detector" \
        "vhold_upper xupper.filt ramp_upper dc [format %.6g $upper]" \
        "vhold_lower xlower.filt ramp_lower dc [format %.6g $lower]" \
        "vramp_upper ramp_upper vss dc 0 $shape" \
        "vramp_lower ramp_lower vss dc 0 $shape" \
        "" \
        ".control" \
        "op" \
        "let c1_level = (v(c1p) + v(c1n)) / 2 - v(vss)" \
        "echo \"c1_level = \$&c1_level\""]
    # fref, and the offset of the signal preamp, which neither the held filt
    # nor the state of los moves: the mark of the mismatch sample
    foreach side {upper lower} {
        lappend lines \
            "let fref_$side = v(x$side.fref) - v(vss)" \
            "echo \"fref_$side = \$&fref_$side\"" \
            "let mark_$side = v(x$side.gain_p) - v(x$side.gain_n)" \
            "echo \"mark_$side = \$&mark_$side\""
    }
    if {$ramp} {
        # vectors live in the plot of their analysis, so fref is kept as a
        # string variable for the ramp
        foreach side {upper lower} {
            lappend lines \
                "set fref_$side = \"\$&fref_$side\"" \
                "alter @vhold_$side\[dc\] = \$fref_$side"
        }
        lappend lines "tran $ramp_step [format %.6g [lindex $times end]] 0 $ramp_step"
        foreach side {upper lower} {
            lappend lines "let filt_$side = v(x$side.filt) - v(vss)"
            foreach {name edge} {up fall down rise} {
                foreach {speed count} {fast 1 slow 2} {
                    set figure ${name}_${speed}_$side
                    lappend lines \
                        "meas tran $figure find filt_$side when v(los_$side)=$half $edge=$count" \
                        "echo \"$figure = \$&$figure\""
                }
            }
        }
    } else {
        set stop [stop_time]
        set settle [lindex [windows 1] 0 0]
        lappend lines \
            "save vhold_upper#branch vhold_lower#branch vmeter#branch c1p c1n" \
            "tran $step [format %.6g [expr {$stop + 1e-9}]] 0 $step" \
            "meas tran supply avg i(vmeter) from=[format %.6g $prbs::start] to=[format %.6g $settle]" \
            "echo \"supply = \$&supply\"" \
            "let c1 = v(c1p) - v(c1n)" \
            "set wr_singlescale" \
            "wrdata los_hold.dat i(vhold_upper) i(vhold_lower)" \
            "wrdata los_c1.dat c1"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

# Peak-to-peak of a waveform inside each window
proc los::spans {wave windows} {
    set result {}
    foreach window $windows {
        lassign $window from to
        set low ""
        set high ""
        foreach {t v} $wave {
            if {$t < $from || $t > $to} {
                continue
            }
            if {$low eq "" || $v < $low} {set low $v}
            if {$high eq "" || $v > $high} {set high $v}
        }
        if {$low eq ""} {
            error "no point in the window $from to $to"
        }
        lappend result [expr {$high - $low}]
    }
    return $result
}

# One waveform of two columns written by wrdata, as {time value ...}
proc los::read_wave {path} {
    return [lindex [read_columns $path 2] 0]
}

proc los::spiceinit {dir} {
    write [file join $dir .spiceinit] [join {
        "set ngbehavior=hsa" "set ng_nomodcheck" "set num_threads=1"
        "set norefvalue" "set numdgt=10"} \n]
}

# Static trip from the trips of a fast and a slow ramp, the slow one ratio
# times longer. The comparator turns late on a ramp, by a lag that falls as a
# power of the ramp's time: 0.8 fits ramps of 1 to 128 us at tt
# (doc/design_notes.md); 2/3 would be the delay at a bare fold.
proc los::extrapolate {fast slow ratio power} {
    foreach value [list $fast $slow $ratio $power] {
        if {![deck::is_number $value]} {
            error "'$value' is not a number"
        }
    }
    if {$ratio <= 1} {
        error "the slow ramp must be longer than the fast one, not $ratio times"
    }
    if {$power <= 0} {
        error "the power of the lag must be positive, not $power"
    }
    set k [expr {pow($ratio, $power)}]
    return [expr {($k * $slow - $fast) / ($k - 1)}]
}

# Trips of the detectors in a ramp deck's log by side: the static levels of
# filt where los turns, going up (up) and down (down), in volts, the same
# against fref at the operating point, where los is high (up_mv, down_mv),
# fref itself and the mark of the sample
proc los::trips {log} {
    variable ramp_ratio
    variable ramp_power
    set result {}
    foreach side {upper lower} {
        set names [list fref_$side mark_$side]
        foreach name {up down} {
            foreach speed {fast slow} {
                lappend names ${name}_${speed}_$side
            }
        }
        set v [deck::figures $log $names]
        set fref [dict get $v fref_$side]
        set up [extrapolate [dict get $v up_fast_$side] [dict get $v up_slow_$side] \
            $ramp_ratio $ramp_power]
        set down [extrapolate [dict get $v down_fast_$side] [dict get $v down_slow_$side] \
            $ramp_ratio $ramp_power]
        if {$up <= $down} {
            error "the $side detector has no hysteresis: los turns at filt\
                [format %.4f $up] V going up and [format %.4f $down] V going down"
        }
        dict set result $side [dict create up $up down $down \
            up_mv [expr {1e3 * ($up - $fref)}] down_mv [expr {1e3 * ($down - $fref)}] \
            fref $fref mark [dict get $v mark_$side]]
    }
    return $result
}

# Comparator ramps alone, with the first stage's inputs at level (V), at
# supply vdd: {upper {up_mv down_mv fref} lower {...}}
proc los::comparator {dir header netlist level vdd} {
    spiceinit $dir
    set log [simulate $dir los_trips [deck::compose [block_deck $vdd $level 1e3] \
        $header ".include $netlist"]]
    return [trips $log]
}

# The header as it is, or, in a mismatch sample, a copy in dir with the
# mismatch switched off, for the chain deck alone. The chain holds about 770
# devices, each with a model card of its own under mismatch: some 600 MB and
# a minute of CPU, ten times the nominal chain, while the samples move the
# converter's gain by about 1.5 % (0.13 dB of threshold, 30 samples at tt).
# The limiting stages and the detectors keep their mismatch in the block decks.
proc los::nominal {dir header} {
    set text [terminals::contents $header]
    if {![regsub -line -nocase {^(\.param\s+mc_mm_switch\s*=\s*)1\s*$} $text {\10} text]} {
        return $header
    }
    set path [file join $dir los_chain_header.spice]
    write $path $text
    return $path
}

# Every figure of the bench in a dict
proc los::measure {dir header netlist {vdd ""}} {
    variable levels
    if {$vdd eq ""} {
        if {![info exists ::env(SIGNOFF_VDD)]} {
            error "SIGNOFF_VDD is not set"
        }
        set vdd $::env(SIGNOFF_VDD)
    }
    spiceinit $dir
    set cells ".include $netlist"

    set log [simulate $dir los_chain [deck::compose [chain_deck] [nominal $dir $header] $cells]]
    set chain [deck::figures $log {
        tia_level_v tia_gain_v_per_a tia_rout_ohm conv_cm_v conv_gain_v_per_a conv_rout_ohm
    }]
    dict with chain {}
    if {$tia_gain_v_per_a <= 0 || $tia_rout_ohm <= 0} {
        error "TIA gain $tia_gain_v_per_a V/A and output resistance $tia_rout_ohm ohm"
    }

    set log [simulate $dir los_trips [deck::compose \
        [block_deck $vdd $tia_level_v $tia_rout_ohm] $header $cells]]
    set trips [trips $log]
    set upper [dict get $trips upper]
    set lower [dict get $trips lower]
    set holds [list [dict get $upper up] [dict get $lower down]]

    write [file join $dir los_drive.inc] [drive vpattern pattern $tia_gain_v_per_a]
    foreach name {los_hold.dat los_c1.dat} {
        file delete [file join $dir $name]
    }
    set log [simulate $dir los_block [deck::compose \
        [block_deck $vdd $tia_level_v $tia_rout_ohm $holds] $header $cells los_drive.inc]]
    set block [deck::figures $log {supply mark_upper mark_lower}]
    # the same devices in both decks, so the same mismatch draws; the held
    # filts move the mark by microvolts through the supply and nbias, a sample
    # of other draws by some 20 mV
    foreach side {upper lower} {
        set before [dict get [dict get $trips $side] mark]
        set after [dict get $block mark_$side]
        if {abs($after - $before) > 1e-3} {
            error "the signal preamp of the $side detector gives [format %.6f $before] V\
                in the ramp and [format %.6f $after] V under the PRBS7: not the same sample"
        }
    }
    set supply [dict get $block supply]

    set windows [windows [llength $levels]]
    lassign [read_currents [file join $dir los_hold.dat]] upper_wave lower_wave
    set upper_means [means $upper_wave $windows]
    set lower_means [means $lower_wave $windows]
    set deassert [crossing $levels $upper_means highest]
    set assert [crossing $levels $lower_means lowest]

    # the first stage's output per uApp, at the amplitudes of the linear range
    set c1 [spans [read_wave [file join $dir los_c1.dat]] $windows]
    set slopes {}
    foreach level $levels span $c1 {
        if {$level <= 5} {
            lappend slopes [expr {1e3 * $span / $level}]
        }
    }
    set result [dict create \
        trip_up_mv [dict get $upper up_mv] trip_down_mv [dict get $upper down_mv] \
        other_up_mv [dict get $lower up_mv] other_down_mv [dict get $lower down_mv]]
    dict set result deassert_uapp $deassert
    dict set result assert_uapp $assert
    dict set result hyst_db [hysteresis $deassert $assert]
    dict set result c1_mvppd_per_uapp [expr {[tcl::mathop::+ {*}$slopes] / [llength $slopes]}]
    set result [dict merge $result $chain]
    dict set result los_ua [expr {1e6 * $supply}]
    dict set result levels $levels
    dict set result upper_na [lmap value $upper_means {expr {1e9 * $value}}]
    dict set result lower_na [lmap value $lower_means {expr {1e9 * $value}}]
    return $result
}

proc los::main {} {
    variable figures
    deck::require_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
    set result [measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST)]
    puts "# amplitudes (uApp): [dict get $result levels]"
    puts "# mean current at the upper trip (nA): [lmap v [dict get $result upper_na] {format %.2f $v}]"
    puts "# mean current at the lower trip (nA): [lmap v [dict get $result lower_na] {format %.2f $v}]"
    puts [format "# trips of the lower-held detector: %.2f and %.2f mV" \
        [dict get $result other_up_mv] [dict get $result other_down_mv]]
    foreach name $figures {
        puts [format "%s = %.6g" $name [dict get $result $name]]
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch los::main message]} {
        puts stderr "los: $message"
        exit 1
    }
}
