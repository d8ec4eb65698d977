# LOS part of the model fit: time constants of filt, envelope and levels

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root model fit.tcl]

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

# time constants

# R = 500 kOhm, C = 2 pF, so RC = 1 us: over 100 ns the free fall keeps
# exp(-0.1) of its level. A node conductance of 42 uS leaves 40 uS of
# followers and an attack of 2 pF / 40 uS = 50 ns.
test los-1.1 {decay and attack from a known node} -body {
    set early 1.2
    set late [expr {1.2 * exp(-0.1)}]
    set times [fit::los_times 42e-6 2e-12 $early $late]
    rounded [list [dict get $times los_decay] [dict get $times los_attack]]
} -result {1e-06 5e-08}

test los-1.2 {twice the capacitance, twice the attack} -body {
    set times [fit::los_times 42e-6 4e-12 1.2 [expr {1.2 * exp(-0.05)}]]
    rounded [list [dict get $times los_decay] [dict get $times los_attack]]
} -result {2e-06 1e-07}

test los-1.3 {levels in the other order: filt that rises fails} -body {
    fit::los_times 42e-6 2e-12 [expr {1.2 * exp(-0.1)}] 1.2
} -returnCodes error -result {filt does not fall: 1.086 V, then 1.2 V}

test los-1.4 {no conductance beside the resistor fails} -body {
    fit::los_times 1e-6 2e-12 1.2 [expr {1.2 * exp(-0.1)}]
} -returnCodes error -match glob -result {filt: the followers' conductance is not positive *}

test los-1.5 {a garbled capacitance fails} -body {
    fit::los_times 42e-6 2p 1.2 1.1
} -returnCodes error -result {filt: capacitance must be a positive number, not '2p'}

# floor

# filt rises 80 mV from a difference of 20 to 60 mV, a slope of 2, so an
# idle level of 0.9 V is 0.45 V of envelope
test los-1.6 {floor from a known slope} -body {
    format %.4g [dict get [fit::los_floor 0.9 0.95 1.03] los_floor]
} -result 0.45

test los-1.7 {twice the slope, half the floor} -body {
    format %.4g [dict get [fit::los_floor 0.9 0.95 1.11] los_floor]
} -result 0.225

test los-1.8 {levels in the other order fail} -body {
    fit::los_floor 0.9 1.03 0.95
} -returnCodes error -result {filt: idle at 0.9 V with a slope of -2}

test los-1.9 {a garbled level fails} -body {
    fit::los_floor 0.9 0.95 x
} -returnCodes error -result {filt: the high level must be a number, not 'x'}

# levels

test los-2.1 {deassert above assert} -body {
    fit::los_levels 0.041 0.028
} -result {los_deassert 0.041 los_assert 0.028}

test los-2.2 {assert above deassert fails} -body {
    fit::los_levels 0.028 0.041
} -returnCodes error -result {envelope at deassert 0.028 V is not above that at assert 0.041 V}

test los-2.3 {a missing level fails} -body {
    fit::los_levels "" 0.028
} -returnCodes error -result {envelope at the deassert level must be a positive number, not ''}

# envelope read from a run

test los-3.1 {mean over the last PRBS7 period only} -body {
    format %.6g [fit::envelope_level [file join $cases los_envelope.data]]
} -result 0.02

test los-3.2 {a run shorter than a period fails} -body {
    fit::envelope_level [file join $cases los_envelope_short.data]
} -returnCodes error -match glob -result {*los_envelope_short.data: shorter than a PRBS7 period}

test los-3.3 {a garbled row fails} -body {
    fit::envelope_level [file join $cases los_envelope_garbled.data]
} -returnCodes error -match glob -result {*line 2*O.01*}

test los-3.4 {a missing run fails} -body {
    fit::envelope_level [file join $cases no_such_envelope.data]
} -returnCodes error -match glob -result {*no_such_envelope.data: no such file}

# card

test los-4.1 {a card without the LOS parameters leaves them out} -body {
    fit::card {rin 14 los_decay 1e-6}
} -result {.model oshtia_fit oshtia_rx rin=14 los_decay=1e-06}

cleanupTests
