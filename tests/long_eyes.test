# Sensitivity, worst corner and job pool of the long eyes

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model long_eyes.tcl]

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

# sensitivity

# 300 nA of noise and an eye without ISI need 2 * 7.03 * 300 nA = 4.218 uApp
test long-1.1 {open eye without ISI} -body {
    rounded [long::sensitivity 300e-9 34.68e-3 0.1e-6 346.8e3]
} -result {1 4.218e-06}

test long-1.2 {eye half open needs twice the swing} -body {
    rounded [long::sensitivity 300e-9 17.34e-3 0.1e-6 346.8e3]
} -result {0.5 8.436e-06}

test long-1.3 {opening is relative to input and gain} -body {
    rounded [long::sensitivity 150e-9 20e-3 0.2e-6 200e3]
} -result {0.5 4.218e-06}

test long-1.4 {closed eye fails} -body {
    long::sensitivity 300e-9 -1e-3 0.1e-6 346.8e3
} -returnCodes error -result {the linear eye is closed (-1 mV)}

test long-1.5 {zero gain fails} -body {
    long::sensitivity 300e-9 1e-3 0.1e-6 0
} -returnCodes error -result {gain must be a positive number, not '0'}

test long-1.6 {garbled noise fails} -body {
    long::sensitivity 3OO 1e-3 0.1e-6 1e5
} -returnCodes error -result {noise must be a positive number, not '3OO'}

# worst corner

test long-2.1 {largest value, second of two} -body {
    long::worst {tt 5.9e-6 ff_hot 6.8e-6}
} -result ff_hot

test long-2.2 {largest value, first of two} -body {
    long::worst {ff_hot 6.8e-6 tt 5.9e-6}
} -result ff_hot

test long-2.3 {tie keeps the first} -body {
    list [long::worst {a 2 b 2}] [long::worst {b 2 a 2}]
} -result {a b}

test long-2.4 {garbled value fails} -body {
    long::worst {tt 5.9e-6 ss_hot n/a}
} -returnCodes error -result {ss_hot: 'n/a' is not a number}

test long-2.5 {nothing to compare fails} -body {
    long::worst {}
} -returnCodes error -result {no values to compare}

# supply of the fit

test long-3.1 {supply from the fit's model deck} -body {
    long::fit_vdd [file join $cases fit_run]
} -result 1.71

test long-3.2 {supply that is not a number} -body {
    long::fit_vdd [file join $cases fit_run_no_supply]
} -returnCodes error -match glob -result {*fit_run_no_supply/model.sp: no supply line}

test long-3.3 {no model deck} -body {
    long::fit_vdd [file join $cases no_such_run]
} -returnCodes error -match glob -result {cannot read *no_such_run/model.sp}

# eye deck

test long-4.1 {deck drives the model from the pattern of its order} -body {
    set text [long::deck 15 1e-05 1.71 6.6e-05]
    list [regexp -line {^xpattern bits 0 prbs15_pattern$} $text] \
        [regexp -line {^\.param vdd=1.71 ipp=1e-05$} $text] \
        [regexp -line {^ndut in pdbias outp outn los iref vdd vss oshtia_fit$} $text] \
        [regexp -line {^tran 50e-12 6.6e-05$} $text] [regexp -line {^\.options interp$} $text]
} -result {1 1 1 1 1}

# job pool

test long-5.1 {exit codes of every job, each in its own folder} -setup {
    set base [file join [temporaryDirectory] pool]
    file delete -force $base
    foreach name {first second third} {
        file mkdir [file join $base $name]
    }
} -body {
    set jobs {}
    foreach {name code} {first 3 second 0 third 1} {
        lappend jobs $name [file join $base $name] [file join $base $name.log] \
            [list sh -c "pwd; exit $code"]
    }
    set codes [long::pool $jobs 2]
    list [lsort -stride 2 $codes] \
        [string trim [terminals::contents [file join $base second.log]]] \
        [file tail [string trim [terminals::contents [file join $base third.log]]]]
} -cleanup {
    file delete -force $base
} -match glob -result {{first 3 second 0 third 1} */pool/second third}

test long-5.2 {a command that cannot start fails} -setup {
    set base [file join [temporaryDirectory] pool]
    file mkdir $base
} -body {
    long::pool [list broken $base [file join $base broken.log] no_such_command_here] 2
} -cleanup {
    file delete -force $base
} -returnCodes error -match glob -result {couldn't execute "no_such_command_here"*}

cleanupTests
