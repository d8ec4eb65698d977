# Long eyes of the fitted model and its sensitivity at a bit error ratio of 1e-12

source [file join [file dirname [file normalize [info script]]] fit.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools eye.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools crossings.tcl]
source [file join [file dirname [file dirname [file normalize [info script]]]] tools pool.tcl]

namespace eval long {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable config signoff/oshtia.toml
    variable corners {tt ss_cold ss_hot ff_cold ff_hot}

    # Q of a bit error ratio of 1e-12
    variable q 7.03

    # The sensitivity eye runs far inside the linear range of the limiting
    # stages, whose clipping would hide the ISI.
    variable linear 0.1e-6
    variable levels {10e-6 500e-6}

    # order, bits simulated and first bit measured of each pattern. The lead
    # is at least three time constants of the converter's reference low-pass.
    variable patterns {
        prbs7 {7 8382 254}
        prbs15 {15 33267 500}
    }
    variable step 50e-12
    variable jobs 2
}

proc long::fail {message} {
    return -code error $message
}

# Input-referred opening of the linear eye, as a fraction of the ISI-free
# swing ipp * gain, and the swing that puts q noise sigmas on each side of
# the decision level
proc long::sensitivity {noise height ipp gain} {
    variable q
    foreach {name value} [list noise $noise input $ipp gain $gain] {
        if {![fit::is_number $value] || $value <= 0} {
            fail "$name must be a positive number, not '$value'"
        }
    }
    if {![fit::is_number $height]} {
        fail "eye height must be a number, not '$height'"
    }
    if {$height <= 0} {
        fail "the linear eye is closed ([format %.4g [expr {$height * 1e3}]] mV)"
    }
    set opening [expr {double($height) / ($ipp * $gain)}]
    return [list $opening [expr {2 * $q * $noise / $opening}]]
}

# Name of the largest value, the first one on a tie
proc long::worst {values} {
    if {![dict size $values]} {
        fail "no values to compare"
    }
    set worst ""
    dict for {name value} $values {
        if {![fit::is_number $value]} {
            fail "$name: '$value' is not a number"
        }
        if {$worst eq "" || $value > [dict get $values $worst]} {
            set worst $name
        }
    }
    return $worst
}

# Supply of the corner that the fit ran at, from its model deck
proc long::fit_vdd {folder} {
    set text [terminals::contents [file join $folder model.sp]]
    if {![regexp -line {^\.param vdd=(\S+)$} $text -> vdd] || ![fit::is_number $vdd]} {
        fail "[file join $folder model.sp]: no supply line"
    }
    return $vdd
}

# Eye deck of the model; the fit card and the pattern sit in the run folder
proc long::deck {order ipp vdd stop} {
    variable root
    variable step
    return [join [list \
        "oshtia model eye: PRBS$order through the fitted model" \
        ".param vdd=$vdd ipp=$ipp" \
        ".include [file join $root benches board.inc]" \
        ".include [file join $root benches supply.inc]" \
        ".include [file join $root model decap.inc]" \
        ".include oshtia_fit.inc" \
        ".include pattern.inc" \
        "" \
        "* light: ipp times the 0 to 1 pattern, mean ipp/2 at the operating point" \
        "xpattern bits 0 prbs${order}_pattern" \
        "gpd pdbias in bits 0 {ipp}" \
        "ndut in pdbias outp outn los iref vdd vss oshtia_fit" \
        "" \
        "* test current for the transimpedance at 50 MHz, open in the transient" \
        "iac pdbias in dc 0 ac 1" \
        "" \
        "* Output on the step grid, because ngspice steps of a few fs near breakpoints" \
        "* print as equal times." \
        ".options interp" \
        "" \
        ".control" \
        "ac lin 1 50meg 50meg" \
        "let zmid = mag(v(outp) - v(outn))" \
        "echo \"zmid_ohm = \$&zmid\"" \
        "tran $step $stop" \
        "let outp = v(outp)" \
        "let outn = v(outn)" \
        "set wr_singlescale" \
        "set wr_vecnames" \
        "wrdata eye.dat outp outn" \
        ".endc" \
        ".end"] \n]
}

# signoff sim of benches at each corner into BUILD/CORNER/signoff, jobs at a
# time; gives the exit code of each corner
proc long::signoff_runs {build corners benches config jobs} {
    variable root
    set list {}
    foreach corner $corners {
        set out [file join $build $corner signoff]
        file delete -force $out
        file mkdir [file dirname $out]
        lappend list $corner $root [file join $build $corner signoff.log] \
            [list signoff sim $config {*}$benches --corner $corner --samples 0 -j 1 --out $out]
    }
    return [pool $list $jobs]
}

# Fit and .noise of every corner through signoff sim
proc long::fits {build} {
    variable config
    variable corners
    variable jobs
    set codes [signoff_runs $build $corners {model noise} $config $jobs]

    set fits {}
    set failures {}
    foreach corner $corners {
        set out [file join $build $corner signoff spec]
        set folder [file join $out model $corner]
        if {[catch {
            # a missed row exits 1, yet leaves the figures
            if {[dict get $codes $corner] ni {0 1}} {
                fail "signoff sim exited with [dict get $codes $corner]"
            }
            set model [deck::figures [terminals::contents [file join $folder command.log]] \
                {model_bw_mhz chain_bw_mhz bw_error_pct}]
            set noise [deck::figures [terminals::contents [file join $out noise $corner run.log]] in_rms_na]
            if {![file isfile [file join $folder oshtia_fit.inc]]} {
                fail "the fit wrote no oshtia_fit.inc"
            }
            dict create card [file join $folder oshtia_fit.inc] vdd [fit_vdd $folder] \
                noise [expr {[dict get $noise in_rms_na] * 1e-9}] {*}$model
        } result]} {
            lappend failures "$corner, fit and noise: $result"
        } else {
            dict set fits $corner $result
        }
    }
    return [list $fits $failures]
}

# Eye runs, each a list of corner, pattern and input level
proc long::eyes {build fits runs} {
    variable patterns
    variable jobs
    set list {}
    set names {}
    foreach run $runs {
        lassign $run corner pattern ipp
        lassign [dict get $patterns $pattern] order bits first
        set name ${corner}_${pattern}_[format %g $ipp]
        set folder [file join $build $corner ${pattern}_[format %g $ipp]]
        file delete -force $folder
        file mkdir $folder
        file copy [dict get $fits $corner card] [file join $folder oshtia_fit.inc]
        file copy [file join $build $pattern.inc] [file join $folder pattern.inc]
        fit::write [file join $folder .spiceinit] [join [list "set num_threads=1" \
            "set numdgt=12" "osdi '$fit::osdi'"] \n]
        set stop [expr {$prbs::start + $bits * $prbs::ui + 1e-9}]
        fit::write [file join $folder eye.sp] \
            [deck $order $ipp [dict get $fits $corner vdd] [format %.6g $stop]]
        lappend list $name $folder [file join $folder run.out] \
            [list ngspice -b -o eye.log eye.sp]
        lappend names $name $run $folder
    }
    set codes [pool $list $jobs]

    # one at a time, because a PRBS15 wave takes about 1 GB in Tcl
    set results {}
    set failures {}
    foreach {name run folder} $names {
        lassign $run corner pattern ipp
        lassign [dict get $patterns $pattern] order bits first
        if {[catch {
            if {[dict get $codes $name] != 0} {
                fail "ngspice exited with [dict get $codes $name]"
            }
            set log [deck::check_log eye [terminals::contents [file join $folder eye.log]]]
            set gain [dict get [deck::figures $log zmid_ohm] zmid_ohm]
            set wave [eye::read_wave [file join $folder eye.dat] {time outp outn}]
            set figures [eye::measure $wave $prbs::ui $prbs::start $bits $order $first]
            unset wave
            dict set figures gain_ohm $gain
            dict set figures bits [expr {$bits - $first}]
        } result]} {
            lappend failures "$corner, $pattern at [format %g [expr {$ipp * 1e6}]] uApp: $result"
        } else {
            dict set results $run $result
        }
    }
    return [list $results $failures]
}

proc long::failure_lines {failures} {
    set lines [list "## Failures" ""]
    if {[llength $failures]} {
        foreach failure $failures {
            lappend lines "- $failure"
        }
    } else {
        lappend lines "None."
    }
    return $lines
}

proc long::table {header rows} {
    set lines [list [crossings::table_line $header] "|[string repeat ---| [llength $header]]"]
    foreach row $rows {
        lappend lines [crossings::table_line $row]
    }
    return [join $lines \n]
}

proc long::report {info fits sensitivities worst eyes failures} {
    variable corners
    variable linear
    variable q
    variable patterns
    set microamps [format %g [expr {$linear * 1e6}]]
    set lines [list "# Long eyes and sensitivity of the model" "" \
        "Written by `make long-eyes` (model/long_eyes.tcl) at commit [dict get $info commit]\
        on [dict get $info date], in [dict get $info minutes] minutes. Do not edit." "" \
        "At each locked corner the model bench fits the Verilog-A model from the block\
        benches, with the RGC core extracted from its layout, and the noise bench gives the\
        input-referred noise of the transistors (1 kHz to 350 MHz, RGC core extracted).\
        The model then runs long PRBS eyes through the photodiode of the board (1 pF, 100 ps\
        edges, 500 Mb/s) into 200 fF per output. The noise is a `.noise` estimate of the\
        transistors, and every transient here is noiseless." "" \
        "## Sensitivity" "" \
        "The sensitivity is the photocurrent swing at which the eye opening, referred to the\
        input, equals 2 Q times the noise, with Q = $q for a bit error ratio of 1e-12. The\
        opening comes from a PRBS15 eye of the model at $microamps uApp, where every stage is\
        linear, divided by the swing without ISI (the input swing times the transimpedance at\
        50 MHz of the same run). The limiting stages would hide the ISI at 10 uApp." ""]

    set rows {}
    foreach corner $corners {
        if {![dict exists $fits $corner]} {
            lappend rows [list $corner "failed" "" "" "" "" ""]
            continue
        }
        set fit [dict get $fits $corner]
        set row [list $corner [format %.4g [dict get $fit model_bw_mhz]] \
            [format %.4g [dict get $fit chain_bw_mhz]] \
            [format %.1f [expr {[dict get $fit noise] * 1e9}]]]
        if {[dict exists $sensitivities $corner]} {
            lassign [dict get $sensitivities $corner] gain opening sensitivity
            lappend row [format %.1f [expr {$gain / 1e3}]] [format %.3f $opening] \
                [format %.2f [expr {$sensitivity * 1e6}]]
        } else {
            lappend row "failed" "" ""
        }
        lappend rows $row
    }
    lappend lines [table {Corner "Model bandwidth, in to outputs (MHz)" "Transistors, the same (MHz)"
        "Input noise (nA rms)" "Transimpedance at 50 MHz (kOhm)" "Linear eye opening"
        "Sensitivity (uApp)"} $rows] ""
    if {$worst ne ""} {
        lappend lines "The worst sensitivity is at $worst, so the long eyes run there and at tt." ""
    }

    lappend lines "## Long eyes" "" \
        "PRBS7 runs over [expr {([lindex [dict get $patterns prbs7] 1] - [lindex\
        [dict get $patterns prbs7] 2]) / [prbs::period 7]}] periods after a lead of two, and PRBS15\
        over one whole period after a lead of [lindex [dict get $patterns prbs15] 2] bits.\
        Every bit after the lead is measured at the eye centre. Swing is the smaller\
        peak-to-peak swing of outp and outn, single-ended." ""
    set rows {}
    dict for {run figures} $eyes {
        lassign $run corner pattern ipp
        if {$ipp == $linear} {
            continue
        }
        lappend rows [list $corner $pattern [format %g [expr {$ipp * 1e6}]] \
            [dict get $figures bits] [dict get $figures errors] \
            [format %.1f [dict get $figures height_mv]] [format %.1f [dict get $figures swing_mvpp]] \
            [format %.3f [dict get $figures ddj_ui]]]
    }
    lappend lines [table {Corner Pattern "Input (uApp)" "Bits measured" "Bits wrong"
        "Eye height (mV)" "Swing (mVpp)" "Data-dependent jitter (UI)"} $rows] ""

    lappend lines {*}[failure_lines $failures]
    return [join $lines \n]\n
}

proc long::run {build doc} {
    variable root
    variable corners
    variable patterns
    variable linear
    variable levels
    cd $root
    set began [clock seconds]
    set info [dict create date [clock format $began -format %Y-%m-%d] commit [crossings::commit $doc]]
    file mkdir $build
    set build [file normalize $build]

    # patterns
    dict for {pattern setting} $patterns {
        lassign $setting order bits
        prbs::write_include [file join $build $pattern.inc] $order $bits
    }

    # fits, then the linear eye of every corner
    lassign [fits $build] fits failures
    set runs [lmap corner $corners {
        if {![dict exists $fits $corner]} {
            continue
        }
        list $corner prbs15 $linear
    }]
    lassign [eyes $build $fits $runs] eyes eye_failures
    lappend failures {*}$eye_failures

    set sensitivities {}
    set values {}
    dict for {run figures} $eyes {
        set corner [lindex $run 0]
        set gain [dict get $figures gain_ohm]
        if {[catch {sensitivity [dict get $fits $corner noise] \
                [expr {[dict get $figures height_mv] * 1e-3}] $linear $gain} result]} {
            lappend failures "$corner, sensitivity: $result"
            continue
        }
        dict set sensitivities $corner [list $gain {*}$result]
        dict set values $corner [lindex $result 1]
    }

    # long eyes at tt and the worst corner
    set worst ""
    if {[dict size $values]} {
        set worst [worst $values]
    }
    set runs {}
    foreach corner [lsort -unique [list tt $worst]] {
        if {$corner eq "" || ![dict exists $fits $corner]} {
            continue
        }
        foreach pattern [dict keys $patterns] {
            foreach ipp $levels {
                lappend runs [list $corner $pattern $ipp]
            }
        }
    }
    lassign [eyes $build $fits $runs] long eye_failures
    lappend failures {*}$eye_failures
    set eyes [dict merge $eyes $long]

    dict set info minutes [expr {([clock seconds] - $began + 59) / 60}]
    fit::write [file join $root $doc] [string trimright \
        [report $info $fits $sensitivities $worst $eyes $failures] \n]
    return [llength $failures]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[llength $::argv] != 2} {
        puts stderr "usage: tclsh model/long_eyes.tcl BUILD DOC"
        exit 1
    }
    if {[catch {long::run {*}$::argv} failed]} {
        puts stderr "long eyes: $failed"
        exit 1
    }
    if {$failed} {
        puts stderr "long eyes: $failed failures, listed in [lindex $::argv 1]"
        exit 1
    }
}
