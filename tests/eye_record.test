# Eye records: runs' figures and the reports (tools/eye_record.tcl, tools/dual_eye.tcl)

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools eye_record.tcl]
source [file join $root tools dual_eye.tcl]

# A build folder with one post.log for each corner and amplitude, text from
# the dict texts keyed by "corner amplitude"; absent keys get no file
proc build_folder {texts} {
    set build [file join [temporaryDirectory] record_[incr ::builds]]
    file delete -force $build
    dict for {key text} $texts {
        lassign $key corner amplitude
        set folder [record::folder $::name [file join $build $corner] $corner $amplitude]
        file mkdir $folder
        set channel [open [file join $folder post.log] w]
        puts $channel $text
        close $channel
    }
    return $build
}

proc figures {errors ddj one zero height power} {
    return "errors = $errors\nheight_mv = $height\none_mv = $one\nzero_mv = $zero\nswing_mvpp = 1\nddj_ui = $ddj\npower_mw = $power"
}

# the corners of these cases, whichever the record runs
set name chan
dict set record::records chan corners {tt ss_hot}
dict set record::records dual corners {tt ss_hot}
set builds 0
set good [dict create \
    {tt 1e-05} [figures 0 0.0425 187.8 -187.6 373.2 25.604] \
    {tt 0.0005} [figures 0 0.061 190.0 -180.0 360.0 25.9] \
    {ss_hot 1e-05} [figures 0 0.05 160.0 -170.0 320.0 24.0] \
    {ss_hot 0.0005} [figures 2 0.31 150.0 -150.0 -10.0 24.1]]

test eye_record-1.1 {run folders as signoff sim names them} -body {
    list [record::folder chan out tt 10e-6] [record::folder chan out ss_hot 500e-6] [record::folder dual out tt 0]
} -result {out/spec/chan/tt_ipp_1e-05 out/spec/chan/ss_hot_ipp_0.0005 out/spec/dual_eye/tt_victim_0.0}

test eye_record-1.2 {figures of every run} -body {
    set build [build_folder $good]
    lassign [record::collect chan $build {tt 0 ss_hot 1}] results failures
    list [dict get $results ss_hot 0.0005 errors] [dict get $results tt 1e-05 power_mw] $failures
} -cleanup {
    file delete -force $build
} -result {2.0 25.604 {}}

test eye_record-1.3 {a missing run and a garbled one} -body {
    set texts [dict remove $good {ss_hot 1e-05}]
    dict set texts {tt 0.0005} "errors = 0\nheight_mv = nan"
    set build [build_folder $texts]
    lassign [record::collect chan $build {tt 0 ss_hot 0}] results failures
    list [dict exists $results tt 0.0005] [dict exists $results ss_hot 1e-05] [llength $failures] \
        [string match "tt at 500 uApp: *" [lindex $failures 0]] \
        [string match "ss_hot at 10 uApp: cannot read *post.log" [lindex $failures 1]]
} -cleanup {
    file delete -force $build
} -result {0 0 2 1 1}

test eye_record-1.4 {signoff sim that crashed} -body {
    set build [build_folder $good]
    lassign [record::collect chan $build {tt 2 ss_hot 0}] results failures
    set failures
} -cleanup {
    file delete -force $build
} -match glob -result {{tt: signoff sim exited with 2 *}}

test eye_record-2.1 {report rows: swing from the levels, a run without figures} -body {
    set build [build_folder [dict remove $good {ss_hot 1e-05}]]
    lassign [record::collect chan $build {tt 0 ss_hot 0}] results failures
    set text [record::report_chan {commit abc date 2026-12-21 minutes 3} $results $failures]
    regexp -all -inline -line {^\| (?:tt|ss_hot) .*$} $text
} -cleanup {
    file delete -force $build
} -result {{| tt | 10 | 0 | 0.0425 | 375.4 | 373.2 | 25.60 | low |} {| tt | 500 | 0 | 0.0610 | 370.0 | 360.0 | 25.90 | low |} {| ss_hot | 10 | no figures |  |  |  |  |  |} {| ss_hot | 500 | 2 | 0.3100 | 300.0 | -10.0 | 24.10 | low |}}

# dual record

test eye_record-3.1 {values as signoff sim writes them} -body {
    lmap value {10e-6 500e-6 0 1} {record::value_name $value}
} -result {1e-05 0.0005 0.0 1.0}

proc dual_logs {dark} {
    set ::name dual
    set lit "pads_errors = 0\npads_ddj_ui = 0.05\npads_one_mv = 170\npads_zero_mv = -175\npads_height_mv = 330\noutputs_errors = 0\noutputs_ddj_ui = 0.03\noutputs_height_mv = 1700\npads_power_mw = 50.2"
    set texts [dict create {tt 1e-05} $lit {tt 0} $dark {ss_hot 1e-05} $lit {ss_hot 0} "los_least_share = 0.98\nlos_asserted = 1"]
    set build [build_folder $texts]
    set ::name chan
    return $build
}

test eye_record-3.2 {dual report: a dark victim whose los fell is a failure} -body {
    set build [dual_logs "los_least_share = 0.2\nlos_asserted = 0"]
    lassign [record::collect dual $build {tt 0 ss_hot 0}] results failures
    set text [record::report_dual {commit abc date 2026-12-21 minutes 3} $results $failures]
    list $failures [regexp -all -inline -line {^\| (?:tt|ss_hot) \| [0-9.]+ \| (?:asserted|fell).*$} $text] \
        [regexp -all -inline -line {^\| tt \| 10 .*$} $text]
} -cleanup {
    file delete -force $build
} -result {{} {{| tt | 0.200 | fell |} {| ss_hot | 0.980 | asserted throughout |}} {{| tt | 10 | 0 | 0.0500 | 345.0 | 0 | 0.0300 | 1700.0 | low |}}}

# victim figures of a dual_eye run folder

proc dual_folder {los} {
    set dir [file join [temporaryDirectory] dual_[incr ::builds]]
    file delete -force $dir
    file mkdir $dir
    set channel [open [file join $dir dual_pads.dat] w]
    puts $channel " time padp padn vsup isup los"
    foreach {t l} $los {
        puts $channel "$t 1.7 1.8 1.8 0.02 $l"
    }
    close $channel
    return $dir
}

test eye_record-4.1 {dark victim, los high throughout the measured bits} -body {
    set dir [dual_folder {0 1.8 100e-9 1.8 300e-9 1.62 520e-9 1.8}]
    dual::figures $dir 0
} -cleanup {
    file delete -force $dir
} -result {los_least_share 0.9000 los_asserted 1}

test eye_record-4.2 {dark victim, los low inside the measured bits} -body {
    set dir [dual_folder {0 1.8 300e-9 1.8 300.1e-9 0.1 300.5e-9 0.1 300.6e-9 1.8 520e-9 1.8}]
    dual::figures $dir 0
} -cleanup {
    file delete -force $dir
} -result {los_least_share 0.0556 los_asserted 0}

test eye_record-4.3 {dark victim, los low only before the measured bits} -body {
    set dir [dual_folder {0 0 200e-9 0 200.1e-9 1.8 520e-9 1.8}]
    dual::figures $dir 0
} -cleanup {
    file delete -force $dir
} -result {los_least_share 1.0000 los_asserted 1}

test eye_record-4.4 {missing run files and a garbled light} -body {
    list [catch {dual::figures /nonexistent 0} a] $a [catch {dual::figures /nonexistent x} b] $b
} -result {1 {/nonexistent/dual_pads.dat: no such file} 1 {the victim's light 'x' is not a number}}



# supply records

test eye_record-5.1 {run folders of the supply records, every parameter by name} -body {
    list [record::folder ripple out tt 1] [record::folder ripple out ff_hot 250] \
        [record::folder step out ss_cold 50]
} -result {out/spec/ripple/tt_ipp_1e-05_ripple_mhz_1.0_ripple_vpp_0.01 out/spec/ripple/ff_hot_ipp_1e-05_ripple_mhz_250.0_ripple_vpp_0.01 out/spec/ripple/ss_cold_ipp_1e-05_ripple_mhz_1.0_ripple_vpp_0.0_step_mv_50.0}

test eye_record-5.2 {ripple report: rows by frequency, a failure labelled in MHz} -setup {
    set ::name ripple
    set saved [dict get $record::records ripple corners]
    dict set record::records ripple corners {tt}
} -body {
    set build [build_folder [dict create {tt 1} [figures 0 0.03 173.6 -173.4 342.2 24.9] \
        {tt 10} [figures 0 0.04 173.5 -173.4 341.9 24.9] {tt 100} [figures 1 0.25 150.0 -150.0 -5.0 24.9]]]
    lassign [record::collect ripple $build {tt 0}] results failures
    set text [record::report_ripple {commit abc date 2026-12-21 minutes 3} $results $failures]
    list [regexp -all -inline -line {^\| tt .*$} $text] $failures
} -cleanup {
    file delete -force $build
    dict set record::records ripple corners $saved
    set ::name chan
} -match glob -result {{{| tt | 1 | 0 | 0.0300 | 347.0 | 342.2 |} {| tt | 10 | 0 | 0.0400 | 346.9 | 341.9 |} {| tt | 100 | 1 | 0.2500 | 300.0 | -5.0 |} {| tt | 250 | no figures |  |  |  |}} {{tt at 250 MHz: cannot read *post.log*}}}

cleanupTests
