# Eye records in doc/ from runs of signoff sim outside CI: the channel's eye at
# its pads (make chan-eye), the victim's eye with the other channel running
# (make dual-eye), and the channel's eye on a rippled or stepped supply
# (make ripple)

source [file join [file dirname [file dirname [file normalize [info script]]]] model los_times.tcl]

namespace eval record {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable jobs 2

    # Each record: its configuration, bench and parameter, parameters held for
    # every run (every parameter that the bench's rows set, so that theirs do not
    # multiply the runs), the corners, the figures that each value of the parameter
    # prints, and how a value is labelled (its scale and unit). ff_hot gives
    # the driver's slowest edges (at 10 uApp, where the last stage swings
    # least) and the chain's least gain; ff_cold the dual channel's worst AC
    # crosstalk.
    variable eye {errors ddj_ui one_mv zero_mv height_mv power_mw}
    variable records [dict create \
        chan [dict create config signoff/oshtia.toml bench chan param ipp fixed {} \
            corners {tt ff_hot} label {1e6 uApp} \
            runs [dict create 10e-6 $eye 500e-6 $eye]] \
        dual [dict create config signoff/rgc_pair.toml bench dual_eye param victim fixed {} \
            corners {tt ff_cold} label {1e6 uApp} \
            runs {
                10e-6 {pads_errors pads_ddj_ui pads_one_mv pads_zero_mv pads_height_mv
                    outputs_errors outputs_ddj_ui outputs_height_mv pads_power_mw}
                0 {los_least_share los_asserted}
            }] \
        ripple [dict create config signoff/oshtia.toml bench ripple param ripple_mhz \
            fixed {ipp 10e-6 ripple_vpp 10e-3} corners {tt ss_cold ss_hot ff_cold ff_hot} \
            label {1 MHz} runs [dict create 1 $eye 10 $eye 100 $eye 250 $eye]] \
        step [dict create config signoff/oshtia.toml bench ripple param step_mv \
            fixed {ipp 10e-6 ripple_vpp 0 ripple_mhz 1} corners {tt ss_cold ss_hot ff_cold ff_hot} \
            label {1 mV} runs [dict create 10 $eye 50 $eye]]]
}

proc record::get {name key} {
    variable records
    if {![dict exists $records $name]} {
        error "no record '$name', known: [join [dict keys $records] {, }]"
    }
    return [dict get $records $name $key]
}

# A value as signoff sim names it in a run folder, as Python writes a float
proc record::value_name {value} {
    set text [format %g $value]
    if {![regexp {[.e]} $text]} {
        append text .0
    }
    return $text
}

# A value with its unit, as the record labels it
proc record::label {name value} {
    lassign [get $name label] scale unit
    return "[format %g [expr {$value * $scale}]] $unit"
}

# Folder of one run below signoff sim's --out, named by every parameter in
# the order of their names
proc record::folder {name out corner value} {
    set parameters [dict merge [get $name fixed] [list [get $name param] $value]]
    set parts [list $corner]
    foreach key [lsort [dict keys $parameters]] {
        lappend parts $key [value_name [dict get $parameters $key]]
    }
    return [file join $out spec [get $name bench] [join $parts _]]
}

proc record::runs {name build} {
    variable root
    variable jobs
    set at [list --at [get $name param]=[join [dict keys [get $name runs]] ,]]
    dict for {key value} [get $name fixed] {
        lappend at --at $key=$value
    }
    set list {}
    foreach corner [get $name corners] {
        set out [file join $build $corner]
        file delete -force $out
        file mkdir $build
        lappend list $corner $root [file join $build $corner.log] \
            [list signoff sim [get $name config] [get $name bench] --corner $corner \
                {*}$at --samples 0 -j 2 --out $out]
    }
    return [long::pool $list $jobs]
}

# Figures of each corner and value, and the failures
proc record::collect {name build codes} {
    set results {}
    set failures {}
    foreach corner [get $name corners] {
        # a missed row exits 1, yet leaves the figures
        if {[dict get $codes $corner] ni {0 1}} {
            lappend failures "$corner: signoff sim exited with [dict get $codes $corner]\
                ([file join $build $corner.log])"
        }
        dict for {value figures} [get $name runs] {
            set log [file join [folder $name [file join $build $corner] $corner $value] post.log]
            if {[catch {
                deck::figures [terminals::contents $log] $figures
            } values]} {
                lappend failures "$corner at [label $name $value]: $values"
            } else {
                dict set results $corner [value_name $value] $values
            }
        }
    }
    return [list $results $failures]
}

proc record::header {title command info} {
    return [list "# $title" "" \
        "Written by `$command` (tools/eye_record.tcl) at commit [dict get $info commit] on\
        [dict get $info date], in [lostimes::minutes [dict get $info minutes]]. Do not edit." ""]
}

# Row cells of each corner and value: label cells, then the figures by
# format, or "no figures" where the run gave none
proc record::rows {name results formats} {
    set rows {}
    foreach corner [get $name corners] {
        dict for {value figures} [get $name runs] {
            set label [list $corner [lindex [label $name $value] 0]]
            set key [value_name $value]
            if {![dict exists $results $corner $key]} {
                lappend rows [list {*}$label "no figures" {*}[lrepeat [expr {[llength $formats] - 1}] ""]]
                continue
            }
            set v [dict get $results $corner $key]
            lappend rows [list {*}$label {*}[lmap script $formats {dict with v $script}]]
        }
    }
    return $rows
}

proc record::report_chan {info results failures} {
    set lines [header "Eye of the channel at its pads" "make chan-eye" $info]
    lappend lines \
        "The figures come from `benches/chan.sp` through `signoff sim` at each corner: the whole\
        `oshtia_chan` with the RGC core extracted from its layout and the other blocks as\
        schematics, the supply and ground pins on their bond wires, a PRBS7 of 254 bits at\
        500 Mb/s from the photodiode, the pads into the board's load (0.5 pF, 1 nH, 0.5 pF and\
        50 ohm to the supply on each side). The last PRBS7 period is measured by\
        `tools/eye.tcl -pads`, which fails the run if `los` is above half the supply anywhere in\
        it, so every run listed here kept `los` low over the measured bits. Swing is the mean one\
        level less the mean zero level of padp - padn at the eye centre. Power counts the\
        far-end terminations, which hang on the supply's source." ""
    set formats {
        {format %.0f $errors} {format %.4f $ddj_ui} {format %.1f [expr {$one_mv - $zero_mv}]}
        {format %.1f $height_mv} {format %.2f $power_mw} {format low}
    }
    lappend lines [long::table {Corner "Light (uApp)" "Wrong bits" "Jitter (UI)"
        "Swing (mVppd)" "Eye height (mVppd)" "Power (mW)" "los over the measured bits"} \
        [rows chan $results $formats]] ""
    lappend lines {*}[long::failure_lines $failures]
    return [join $lines \n]
}

# The channel's eye on a disturbed supply: a sine (ripple) or a step (step)
proc record::report_supply {name info results failures} {
    if {$name eq "ripple"} {
        set lines [header "Eye of the channel with supply ripple" "make ripple" $info]
        lappend lines \
            "A sine of 10 mVpp rides on the board's supply before its bond wire, and rises\
            through its mean at 385 ns, the middle of the measured PRBS7 period."
        set column "Ripple (MHz)"
    } else {
        set lines [header "Eye of the channel after a supply step" "make ripple" $info]
        lappend lines \
            "The board's supply steps up before its bond wire at 300 ns, in 1 ns, inside\
            the measured PRBS7 period (258 to 512 ns)."
        set column "Step (mV)"
    }
    lappend lines "" \
        "The figures come from `benches/chan.sp` (bench `ripple`) through `signoff sim` at each\
        corner: the whole `oshtia_chan` with the RGC core extracted from its layout and the\
        other blocks as schematics, the supply and ground pins on their bond wires, a PRBS7 of\
        254 bits at 500 Mb/s and 10 uApp from the photodiode, the pads into the board's load.\
        The last PRBS7 period is measured at the pads by `tools/eye.tcl -pads`, which fails\
        the run if `los` is above half the supply anywhere in it. The rows at tt with a sine\
        at 1, 10 and 100 MHz are in CI." ""
    set formats {
        {format %.0f $errors} {format %.4f $ddj_ui} {format %.1f [expr {$one_mv - $zero_mv}]}
        {format %.1f $height_mv}
    }
    lappend lines [long::table [list Corner $column "Wrong bits" "Jitter (UI)" \
        "Swing (mVppd)" "Eye height (mVppd)"] [rows $name $results $formats]] ""
    lappend lines {*}[long::failure_lines $failures]
    return [join $lines \n]
}

proc record::report_ripple {info results failures} {
    return [report_supply ripple $info $results $failures]
}

proc record::report_step {info results failures} {
    return [report_supply step $info $results $failures]
}

proc record::report_dual {info results failures} {
    set lines [header "Eye of one channel with the other running" "make dual-eye" $info]
    lappend lines \
        "The figures come from `benches/dual_eye.sp` through `signoff sim` of\
        `signoff/rgc_pair.toml` at each corner: `oshtia_dual`, two channels whose RGC cores are\
        the extracted `rgc_pair` and whose other blocks are schematics, on one pair of supply and\
        ground pins with their bond wires and one decoupling cell in each channel. Channel 1,\
        the aggressor, carries a PRBS7 of 500 uApp that runs 64 bits behind channel 2's, the\
        victim's, which carries the light in the table. Lit, the victim's last PRBS7 period is\
        measured at its pads and at its receiver outputs by `tools/eye.tcl`, which fails the\
        run if the victim's `los` is above half the supply anywhere in it. Dark, the victim's\
        `los` must stay above half the supply over the same bits. Substrate coupling is not\
        in these runs, because Magic extracts no substrate network." ""
    set lit {}
    set dark {}
    foreach corner [get dual corners] {
        foreach value [dict keys [get dual runs]] {
            set key [value_name $value]
            if {![dict exists $results $corner $key]} {
                lappend [expr {$value > 0 ? "lit" : "dark"}] [list $corner "no figures"]
                continue
            }
            set v [dict get $results $corner $key]
            if {$value > 0} {
                lappend lit [list $corner [format %g [expr {$value * 1e6}]] \
                    [format %.0f [dict get $v pads_errors]] [format %.4f [dict get $v pads_ddj_ui]] \
                    [format %.1f [expr {[dict get $v pads_one_mv] - [dict get $v pads_zero_mv]}]] \
                    [format %.0f [dict get $v outputs_errors]] [format %.4f [dict get $v outputs_ddj_ui]] \
                    [format %.1f [dict get $v outputs_height_mv]] low]
            } else {
                lappend dark [list $corner [format %.3f [dict get $v los_least_share]] \
                    [expr {[dict get $v los_asserted] ? "asserted throughout" : "fell"}]]
            }
        }
    }
    lappend lines [long::table {Corner "Victim (uApp)" "Wrong bits, pads" "Jitter, pads (UI)"
        "Swing, pads (mVppd)" "Wrong bits, outputs" "Jitter, outputs (UI)"
        "Eye height, outputs (mVppd)" "Victim's los"} $lit] ""
    lappend lines "With the victim dark, its `los` over the measured bits, as the least share of the\
        supply:" ""
    lappend lines [long::table {Corner "Least los / supply" "Victim's los"} $dark] ""
    lappend lines {*}[long::failure_lines $failures]
    return [join $lines \n]
}

proc record::run {name build doc} {
    variable root
    get $name config
    cd $root
    set began [clock seconds]
    set info [dict create date [clock format $began -format %Y-%m-%d] commit [crossings::commit $doc]]
    file mkdir $build
    set build [file normalize $build]
    lassign [collect $name $build [runs $name $build]] results failures
    if {$name eq "dual"} {
        dict for {corner values} $results {
            if {[dict exists $values 0.0] && ![dict get $values 0.0 los_asserted]} {
                lappend failures "$corner: the dark victim's los fell below half the supply"
            }
        }
    }
    dict set info minutes [expr {([clock seconds] - $began + 59) / 60}]
    fit::write [file join $root $doc] [string trimright [report_$name $info $results $failures] \n]
    return [llength $failures]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 3} {
        puts stderr "usage: tclsh tools/eye_record.tcl chan|dual|ripple|step BUILD DOC"
        exit 1
    }
    if {[catch {record::run {*}$::argv} failed]} {
        puts stderr "eye record: $failed"
        exit 1
    }
    if {$failed} {
        puts stderr "eye record: $failed failures, listed in [lindex $::argv 2]"
        exit 1
    }
}
