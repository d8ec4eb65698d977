# Driver command bench: the CML driver behind the three limiting stages, into
# the board's pads. The chain at the bench's corner gives the converter's
# outputs for a dark and a lit bit at each amplitude, with the reference
# low-pass and the offset loop held where the mean photocurrent puts them,
# and its output resistance; a block transient then drives the first stage
# with that PRBS7 and reads the pads, and a port deck gives the driver's input
# capacitance, output resistance and headroom.

source [file join [file dirname [file normalize [info script]]] los.tcl]
source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval driver {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # amplitudes in uApp
    variable amplitudes {10 500}

    # frequency of the converter's output resistance (that of benches/ac.sp)
    # and of the driver's port figures
    variable conv_frequency 50e6
    variable port_frequency 250e6

    # PRBS7 from the first bit, settling bits, then one period measured
    variable settling_bits 16

    # The pads' edges last about 100 ps, so the step ceiling is finer than
    # the eye's.
    variable step 10e-12

    # devices whose VDS - VDSAT is printed
    variable devices {TAIL PAIRP PAIRN}

    # figures of each amplitude, and of the bench, in order
    variable eye_figures {swing_mvppd height_mvppd jitter_ui errors rise_ps fall_ps}
    variable figures {squelch_mvppd cin_ff rout_ohm headroom_mv headroom_transient_mv tail_ma}
}

# Each name with the number of each amplitude, name_1 name_2 ...
proc driver::numbered {names} {
    variable amplitudes
    set result {}
    for {set k 1} {$k <= [llength $amplitudes]} {incr k} {
        foreach name $names {
            lappend result ${name}_$k
        }
    }
    return $result
}

# ngspice lines that set a vector to expression and print it as a figure
proc driver::printed {name expression} {
    return [list "let $name = $expression" "echo \"$name = \$&$name\""]
}

proc driver::bits {} {
    variable settling_bits
    return [expr {$settling_bits + [prbs::period 7]}]
}

proc driver::stop_time {} {
    return [expr {$prbs::start + [bits] * $prbs::ui + 1e-9}]
}

# Closed chain at each amplitude's mean photocurrent: the offset loop's
# correction currents and levels, the converter's reference, and the
# converter's output resistance a side
proc driver::chain_deck {} {
    variable amplitudes
    variable conv_frequency
    set lines {
        "oshtia driver: the chain at each mean photocurrent"
        ".include ../cells/oshtia_rx.spice"
        ".include board.inc"
        ".include supply.inc"
        ""
        "ipd pdbias in dc 0"
        "xdut in pdbias outp outn los iref in gate gate x x os_corrp os_corrn corrp corrn nbias vdd vss oshtia_core"
        ".options klu"
        ""
        "* the offset loop's correction, metered"
        "vmeterp os_corrp corrp dc 0"
        "vmetern os_corrn corrn dc 0"
        ""
        "* test current between the converter's outputs"
        "itest xdut.c0n xdut.c0p dc 0 ac 1"
        ""
        ".control"
    }
    set k 0
    foreach amplitude $amplitudes {
        incr k
        lappend lines \
            "alter @ipd\[dc\] = [format %.6g [expr {$amplitude * 0.5e-6}]]" \
            "op"
        foreach {name value} {
            corrp_v "v(corrp) - v(vss)" corrn_v "v(corrn) - v(vss)"
            sinkp_a -i(vmeterp) sinkn_a -i(vmetern) ref_v "v(xdut.xrest.xs2d.ref) - v(vss)"
        } {
            lappend lines {*}[printed ${name}_$k $value]
        }
        lappend lines "ac lin 1 $conv_frequency $conv_frequency" \
            {*}[printed rout_$k "real(v(xdut.c0p) - v(xdut.c0n)) / 2"]
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc driver::chain_names {} {
    return [numbered {corrp_v corrn_v sinkp_a sinkn_a ref_v rout}]
}

# The chain with the offset loop and the reference held at each amplitude's
# mean: the converter's outputs for a dark and a lit bit
proc driver::frozen_deck {chain} {
    variable amplitudes
    set lines {
        "oshtia driver: converter outputs for dark and lit bits"
        ".include ../cells/oshtia_rx.spice"
        ".include board.inc"
        ".include supply.inc"
        ""
        "ipd pdbias in dc 0"
        "xdut in pdbias outp outn los iref in gate gate x x os_corrp os_corrn corrp corrn nbias vdd vss oshtia_core"
        ".options klu"
        ""
        "* the offset loop's outputs on their levels, its current drawn from the taps"
        "vholdp os_corrp vss dc 0"
        "vholdn os_corrn vss dc 0"
        "isinkp corrp vss dc 0"
        "isinkn corrn vss dc 0"
        ""
        "* the reference low-pass on its level"
        "vref xdut.xrest.xs2d.ref vss dc 0"
        ""
        ".control"
    }
    set k 0
    foreach amplitude $amplitudes {
        incr k
        foreach {source name} {vholdp corrp_v vholdn corrn_v isinkp sinkp_a isinkn sinkn_a vref ref_v} {
            lappend lines "alter @$source\[dc\] = [format %.10g [dict get $chain ${name}_$k]]"
        }
        set ipp [format %.6g [expr {$amplitude * 1e-6}]]
        lappend lines "dc ipd 0 $ipp $ipp"
        foreach side {p n} {
            lappend lines {*}[printed dark${side}_$k "v(xdut.c0$side)\[0\] - v(vss)\[0\]"] \
                {*}[printed lit${side}_$k "v(xdut.c0$side)\[1\] - v(vss)\[1\]"]
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc driver::frozen_names {} {
    return [numbered {darkp darkn litp litn}]
}

# Three limiting stages into the driver and the pads. Each side of the first
# stage sees its dark level plus the step to its lit level times the 0 to 1
# pattern, behind the converter's output resistance; runs for each
# amplitude, then for the last amplitude with sq high. The least VDS - VDSAT
# of the driver's devices at paths (driver::paths) over the measured bits
# comes with each run's last stage levels.
proc driver::block_deck {vdd chain frozen paths} {
    variable amplitudes
    variable step
    set stop [format %.6g [stop_time]]
    set from [format %.6g [expr {$prbs::start + $driver::settling_bits * $prbs::ui}]]
    set lines {
        "oshtia driver: limiting stages and the CML driver into the board's pads"
        ".include ../cells/oshtia_rx.spice"
        ".include pads.inc"
        ".include supply.inc"
        ".include driver_pattern.inc"
        ""
        "xbias iref nbias pbias vdd vss bias"
        "cw_nbias nbias vss 70f"
        "cw_pbias pbias vss 30f"
        ""
        "* converter outputs"
        "xpattern bits 0 prbs7_pattern"
        "estepp stepp vss bits 0 0"
        "vlevelp sourcep stepp dc 0"
        "rsourcep sourcep c0p 1k"
        "estepn stepn vss bits 0 0"
        "vleveln sourcen stepn dc 0"
        "rsourcen sourcen c0n 1k"
        ""
        "xla1 c0p c0n c1p c1n nbias vdd vss la_stage"
        "xla2 c1p c1n c2p c2n nbias vdd vss la_stage"
        "xla3 c2p c2n outp outn nbias vdd vss la_stage"
        "cw_c0p c0p vss 15f"
        "cw_c0n c0n vss 15f"
        "cw_c1p c1p vss 15f"
        "cw_c1n c1n vss 15f"
        "cw_c2p c2p vss 15f"
        "cw_c2n c2n vss 15f"
        "cw_outp outp vss 25f"
        "cw_outn outn vss 25f"
        ""
        "* offset loop as a load, its outputs held at the mean's levels"
        "xos outp outn os_corrp os_corrn nbias vdd vss offset_loop"
        "vholdp os_corrp vss dc 0"
        "vholdn os_corrn vss dc 0"
        "cw_corrp os_corrp vss 20f"
        "cw_corrn os_corrn vss 20f"
        ""
        "xlos c1p c1n los nbias vdd vss los_detector"
        "cw_los los vss 20f"
        "cloadlos los 0 100f"
        ""
        "* driver, squelch from the bench"
        "xdrv outp outn padp padn sq nbias vdd vss cml_driver"
        "vsq sq vss dc 0"
        ""
        ".options klu"
        ""
        ".control"
        "set wr_singlescale"
        "set wr_vecnames"
    }
    set saves {v(padp) v(padn) v(outp) v(outn) v(vss)}
    foreach {label path} $paths {
        lappend saves @m.$path\[vds\] @m.$path\[vdsat\]
    }
    lappend lines "save [join $saves]"
    set runs {}
    set k 0
    foreach amplitude $amplitudes {
        incr k
        lappend runs $k $amplitude 0
    }
    lappend runs $k $amplitude 1
    foreach {k amplitude squelch} $runs {
        foreach side {p n} {
            set dark [dict get $frozen dark${side}_$k]
            set lit [dict get $frozen lit${side}_$k]
            lappend lines \
                "alter @estep$side\[gain\] = [format %.10g [expr {$lit - $dark}]]" \
                "alter @vlevel$side\[dc\] = [format %.10g $dark]" \
                "alter @rsource$side\[resistance\] = [format %.6g [dict get $chain rout_$k]]"
        }
        lappend lines \
            "alter @vholdp\[dc\] = [format %.10g [dict get $chain corrp_v_$k]]" \
            "alter @vholdn\[dc\] = [format %.10g [dict get $chain corrn_v_$k]]" \
            "alter @vsq\[dc\] = [expr {$squelch ? $vdd : 0}]"
        set name [expr {$squelch ? "squelch" : "run_$k"}]
        lappend lines \
            "tran $step $stop 0 $step" \
            "let padp = v(padp)" \
            "let padn = v(padn)" \
            "wrdata driver_$name.dat padp padn"
        if {!$squelch} {
            set first 1
            foreach {label path} $paths {
                set each "abs(@m.$path\[vds\]) - @m.$path\[vdsat\]"
                lappend lines "let margin = $each" \
                    "meas tran least min margin from=$from to=$stop"
                if {$first} {
                    lappend lines "let transient_$k = least"
                    set first 0
                } else {
                    lappend lines "if least < transient_$k" "let transient_$k = least" "end"
                }
            }
            lappend lines {*}[printed transient_$k "1000 * transient_$k"]
            foreach side {p n} {
                lappend lines \
                    "let chip$side = v(out$side) - v(vss)" \
                    "meas tran high${side}_$k max chip$side from=$from to=$stop" \
                    "echo \"high${side}_$k = \$&high${side}_$k\"" \
                    "meas tran low${side}_$k min chip$side from=$from to=$stop" \
                    "echo \"low${side}_$k = \$&low${side}_$k\""
            }
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc driver::block_names {} {
    return [numbered {highp lowp highn lown transient}]
}

# ngspice paths of the driver's devices under instance, as in @m.{path}[vds]
proc driver::paths {netlist instance} {
    variable devices
    set result {}
    foreach label $devices {
        foreach name [terminals::device $netlist cml_driver $label] {
            lappend result $label $instance.$name.m[terminals::model $netlist cml_driver $name]
        }
    }
    return $result
}

# The driver alone on sources at the last stage's levels: headroom and tail
# current balanced and switched both ways, input capacitance with the pads
# loaded by the board, and the output resistance of a copy with open pads
proc driver::port_deck {levels paths} {
    variable port_frequency
    lassign $levels middle high low
    set lines {
        "oshtia driver: ports and headroom of the CML driver"
        ".include ../cells/oshtia_rx.spice"
        ".include pads.inc"
        ".include supply.inc"
        ""
        "xbias iref nbias pbias vdd vss bias"
        "cw_nbias nbias vss 70f"
        "cw_pbias pbias vss 30f"
        "vsq sq vss dc 0"
        ""
        "vinp inp vss dc 0 ac 0.5"
        "vinn inn vss dc 0 ac 0.5 180"
        "xdrv inp inn padp padn sq nbias vdd vss cml_driver"
        ""
        "* a copy with open pads, for the output resistance"
        "vcopyp copyp vss dc 0"
        "vcopyn copyn vss dc 0"
        "xcopy copyp copyn copy_padp copy_padn sq nbias vdd vss cml_driver"
        "ioutp vss copy_padp dc 0 ac 0"
        "ioutn vss copy_padn dc 0 ac 0"
        ""
        ".control"
    }
    set omega [format %.10g [expr {2 * acos(-1) * $port_frequency}]]
    foreach {state p n} [list balanced $middle $middle high $high $low low $low $high] {
        foreach {source value} [list vinp $p vinn $n vcopyp $p vcopyn $n] {
            lappend lines "alter @$source\[dc\] = [format %.10g $value]"
        }
        lappend lines "op"
        set first 1
        foreach {label path} $paths {
            set each "abs(@m.$path\[vds\]) - @m.$path\[vdsat\]"
            if {$first} {
                lappend lines "let least = $each"
                set first 0
            } else {
                lappend lines "let each = $each" "if each < least" "let least = each" "end"
            }
        }
        lappend lines {*}[printed headroom_$state "1000 * least"]
        foreach {label path} $paths {
            if {$label eq "TAIL"} {
                lappend lines {*}[printed tail_$state "1000 * @m.$path\[id\]"]
                break
            }
        }
        if {$state eq "balanced"} {
            lappend lines "ac lin 1 $port_frequency $port_frequency" \
                {*}[printed cinp "1e15 * imag(-i(vinp) / v(inp)) / $omega"] \
                {*}[printed cinn "1e15 * imag(-i(vinn) / v(inn)) / $omega"]
        }
    }
    # output resistance, balanced and switched
    foreach {state p n} [list balanced $middle $middle high $high $low] {
        foreach {source value} [list vcopyp $p vcopyn $n] {
            lappend lines "alter @$source\[dc\] = [format %.10g $value]"
        }
        lappend lines "alter @vinp\[acmag\] = 0" "alter @vinn\[acmag\] = 0"
        foreach side {p n} other {n p} {
            lappend lines \
                "alter @iout$side\[acmag\] = 1" "alter @iout$other\[acmag\] = 0" \
                "ac lin 1 $port_frequency $port_frequency" \
                {*}[printed rout${side}_$state "real(v(copy_pad$side))"]
        }
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]
}

proc driver::port_names {} {
    return {
        headroom_balanced headroom_high headroom_low tail_balanced tail_high tail_low
        cinp cinn routp_balanced routn_balanced routp_high routn_high
    }
}

# Worst 20 to 80 % times of the rising and the falling edges of a waveform
# {time value ...} between the levels low and high, as {rise fall} in
# seconds. Each crossing of the middle level from from to to is an edge,
# which must pass 20 % and 80 % of the step within reach seconds of its
# crossing.
proc driver::edges {wave low high reach {from ""} {to ""}} {
    if {[llength $wave] % 2 || [llength $wave] < 4} {
        error "a waveform needs pairs of time and value, two at least"
    }
    foreach value [list $low $high $reach] {
        if {![deck::is_number $value]} {
            error "'$value' is not a number"
        }
    }
    if {$high <= $low} {
        error "the high level [format %.4g $high] is not above the low level [format %.4g $low]"
    }
    set times {}
    set values {}
    foreach {time value} $wave {
        if {![deck::is_number $time] || ![deck::is_number $value]} {
            error "'$time $value' is not a pair of numbers"
        }
        if {[llength $times] && $time <= [lindex $times end]} {
            error "time $time does not follow [lindex $times end]"
        }
        lappend times $time
        lappend values $value
    }
    set middle [expr {($low + $high) / 2.0}]
    set lower [expr {$low + 0.2 * ($high - $low)}]
    set upper [expr {$low + 0.8 * ($high - $low)}]
    set rise ""
    set fall ""
    set count [llength $times]
    for {set i 1} {$i < $count} {incr i} {
        set v0 [lindex $values $i-1]
        set v1 [lindex $values $i]
        if {($v0 < $middle) == ($v1 < $middle)} {
            continue
        }
        set rising [expr {$v1 >= $middle}]
        set crossing [cross $times $values $i $middle]
        if {($from ne "" && $crossing < $from) || ($to ne "" && $crossing > $to)} {
            continue
        }
        # 20 % before a rising edge, 80 % before a falling one
        set before [expr {$rising ? $lower : $upper}]
        set after [expr {$rising ? $upper : $lower}]
        set start [find $times $values $i $before -1 $crossing $reach]
        set end [find $times $values $i $after 1 $crossing $reach]
        set time [expr {$end - $start}]
        if {$rising} {
            if {$rise eq "" || $time > $rise} {set rise $time}
        } elseif {$fall eq "" || $time > $fall} {
            set fall $time
        }
    }
    if {$rise eq "" || $fall eq ""} {
        error "no [expr {$rise eq "" ? "rising" : "falling"}] edge through [format %.4g $middle]"
    }
    return [list $rise $fall]
}

# Time where the segment ending at index i crosses level
proc driver::cross {times values i level} {
    set t0 [lindex $times $i-1]
    set t1 [lindex $times $i]
    set v0 [lindex $values $i-1]
    set v1 [lindex $values $i]
    return [expr {$t0 + ($level - $v0) * ($t1 - $t0) / double($v1 - $v0)}]
}

# From the segment ending at index i, the nearest crossing of level going
# back (direction -1) or forward (1), within reach of the time crossing
proc driver::find {times values i level direction crossing reach} {
    set count [llength $times]
    if {$direction < 0} {
        set k $i
        while {$k >= 1} {
            if {[lindex $times $k] < $crossing - $reach} {
                break
            }
            set v0 [lindex $values $k-1]
            set v1 [lindex $values $k]
            if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
                set time [cross $times $values $k $level]
                if {$time >= $crossing - $reach} {
                    return $time
                }
                break
            }
            incr k -1
        }
    } else {
        set k $i
        while {$k < $count} {
            if {[lindex $times $k-1] > $crossing + $reach} {
                break
            }
            set v0 [lindex $values $k-1]
            set v1 [lindex $values $k]
            if {($v0 - $level) * ($v1 - $level) <= 0 && $v0 != $v1} {
                set time [cross $times $values $k $level]
                if {$time <= $crossing + $reach} {
                    return $time
                }
                break
            }
            incr k
        }
    }
    error [format "the edge at %.4f ns does not reach %.4g within %.0f ps" \
        [expr {$crossing * 1e9}] $level [expr {$reach * 1e12}]]
}

# Eye figures at the pads of one run, read from wrdata's file
proc driver::eye_figures {path} {
    variable settling_bits
    set wave [eye::read_wave $path {time padp padn}]
    set pads [dict create time [dict get $wave time] \
        outp [dict get $wave padp] outn [dict get $wave padn]]
    set eye [eye::measure $pads $prbs::ui $prbs::start [bits] 7 $settling_bits]
    set one [expr {[dict get $eye one_mv] * 1e-3}]
    set zero [expr {[dict get $eye zero_mv] * 1e-3}]
    set from [expr {$prbs::start + $settling_bits * $prbs::ui}]
    set to [expr {$prbs::start + [bits] * $prbs::ui}]
    set difference {}
    foreach time [dict get $wave time] p [dict get $wave padp] n [dict get $wave padn] {
        lappend difference $time [expr {$p - $n}]
    }
    lassign [edges $difference $zero $one [expr {$prbs::ui / 2}] $from $to] rise fall
    return [dict create \
        swing_mvppd [expr {1e3 * ($one - $zero)}] \
        height_mvppd [dict get $eye height_mv] \
        jitter_ui [dict get $eye ddj_ui] \
        errors [dict get $eye errors] \
        rise_ps [expr {1e12 * $rise}] fall_ps [expr {1e12 * $fall}]]
}

# Peak-to-peak of padp - padn over the measured bits, in mV
proc driver::squelch {path} {
    variable settling_bits
    set wave [eye::read_wave $path {time padp padn}]
    set from [expr {$prbs::start + $settling_bits * $prbs::ui}]
    set to [expr {$prbs::start + [bits] * $prbs::ui}]
    set times [dict get $wave time]
    if {[lindex $times 0] > $from || [lindex $times end] < $to} {
        error [format "%s holds %.3f to %.3f ns, not the measured bits from %.3f to %.3f ns" \
            $path [expr {[lindex $times 0] * 1e9}] [expr {[lindex $times end] * 1e9}] \
            [expr {$from * 1e9}] [expr {$to * 1e9}]]
    }
    set window [eye::clip $wave $from $to]
    set difference [lmap p [dict get $window padp] n [dict get $window padn] {expr {$p - $n}}]
    return [expr {1e3 * [eye::peak_to_peak $difference]}]
}

# Every figure of the bench in a dict; the eye figures as lists, one value
# for each amplitude
proc driver::measure {dir header netlist vdd} {
    variable amplitudes
    variable eye_figures
    los::spiceinit $dir
    set cells ".include $netlist"

    set log [los::simulate $dir driver_chain [deck::compose [chain_deck] $header $cells]]
    set chain [deck::figures $log [chain_names]]
    set log [los::simulate $dir driver_frozen [deck::compose [frozen_deck $chain] $header $cells]]
    set frozen [deck::figures $log [frozen_names]]

    set listing [terminals::load $netlist -follow [file dirname $netlist]]
    set paths [paths $listing xdrv]

    prbs::write_include [file join $dir driver_pattern.inc] 7 [bits]
    foreach name [glob -nocomplain -directory $dir driver_*.dat] {
        file delete $name
    }
    set log [los::simulate $dir driver_block [deck::compose \
        [block_deck $vdd $chain $frozen $paths] $header $cells driver_pattern.inc]]
    set block [deck::figures $log [block_names]]

    set result [dict create]
    set k 0
    foreach amplitude $amplitudes {
        incr k
        set figures [eye_figures [file join $dir driver_run_$k.dat]]
        foreach name $eye_figures {
            dict lappend result $name [dict get $figures $name]
        }
        foreach name {darkp darkn litp litn} {
            dict lappend result conv_$name [dict get $frozen ${name}_$k]
        }
        dict lappend result conv_rout_ohm [dict get $chain rout_$k]
    }
    dict set result squelch_mvppd [squelch [file join $dir driver_squelch.dat]]

    # the last stage's levels at the highest amplitude
    set highest [llength $amplitudes]
    set high [expr {max([dict get $block highp_$highest], [dict get $block highn_$highest])}]
    set low [expr {min([dict get $block lowp_$highest], [dict get $block lown_$highest])}]
    set middle [expr {([dict get $block highp_$highest] + [dict get $block lowp_$highest]
        + [dict get $block highn_$highest] + [dict get $block lown_$highest]) / 4}]
    set log [los::simulate $dir driver_port [deck::compose \
        [port_deck [list $middle $high $low] $paths] $header $cells]]
    set port [deck::figures $log [port_names]]
    dict set result cin_ff [list [dict get $port cinp] [dict get $port cinn]]
    dict set result rout_ohm [lmap name {routp_balanced routn_balanced routp_high routn_high} {
        dict get $port $name
    }]
    dict set result headroom_mv [tcl::mathfunc::min \
        [dict get $port headroom_balanced] [dict get $port headroom_high] [dict get $port headroom_low]]
    set transients {}
    for {set k 1} {$k <= $highest} {incr k} {
        lappend transients [dict get $block transient_$k]
    }
    dict set result headroom_transient_mv [tcl::mathfunc::min {*}$transients]
    dict set result tail_ma [dict get $port tail_balanced]
    dict set result stage_levels_v [list $low $middle $high]
    return $result
}

proc driver::main {} {
    variable amplitudes
    variable eye_figures
    variable figures
    deck::require_environment {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR SIGNOFF_VDD}
    set result [measure $::env(SIGNOFF_DIR) $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        $::env(SIGNOFF_VDD)]
    set k 0
    foreach amplitude $amplitudes {
        puts "# $amplitude uApp: converter outputs dark [format %.4f [lindex [dict get $result conv_darkp] $k]]\
            and [format %.4f [lindex [dict get $result conv_darkn] $k]] V, lit\
            [format %.4f [lindex [dict get $result conv_litp] $k]] and\
            [format %.4f [lindex [dict get $result conv_litn] $k]] V, behind\
            [format %.1f [lindex [dict get $result conv_rout_ohm] $k]] ohm a side"
        foreach name $eye_figures {
            puts [format "%s = %.6g" $name [lindex [dict get $result $name] $k]]
        }
        incr k
    }
    puts "# last stage's low, middle and high levels (V):\
        [lmap v [dict get $result stage_levels_v] {format %.4f $v}]"
    foreach name $figures {
        if {$name eq "rout_ohm"} {
            puts "# output resistance of padp and padn balanced, then switched"
        }
        foreach value [dict get $result $name] {
            puts [format "%s = %.6g" $name $value]
        }
    }
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch driver::main message]} {
        puts stderr "driver: $message"
        exit 1
    }
}
