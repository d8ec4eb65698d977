package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here .. tools deck.tcl]

set parent {title
.include ../cells/oshtia_rx.spice
.include board.inc
r1 a 0 1k
.end}

test deck-headroom {sign-off cells in, the parent's wiring kept, includes made whole} -body {
    set lines [split [deck::compose [terminals::contents [file join $root benches headroom.sp]] \
        /run/header.spice ".include /run/cells.spice" headroom_devices.inc] \n]
    list [lindex $lines 0] [lrange $lines 1 2] \
        [llength [lsearch -all -regexp $lines {^\.subckt oshtia_(core|rx) }]] \
        [lsearch -all -inline -regexp $lines {^\.include .*(bias.spice|\.inc)$}]
} -result [list \
    {oshtia headroom: least VDS - VDSAT in the signal path, dark to full light} \
    {{.include /run/header.spice} {.include /run/cells.spice}} 2 \
    [list ".include $root/benches/board.inc" ".include $root/benches/supply.inc" \
        ".include headroom_devices.inc"]]

test deck-inline {a netlist given as text goes where the parent was, ahead of its wiring} -body {
    set lines [split [deck::compose $parent /run/header.spice "* cells\n.subckt a x\n.ends a"] \n]
    list [lrange $lines 0 5] [lsearch -all -inline -regexp $lines {^\.include}] \
        [lrange $lines end-1 end]
} -result [list \
    {title {.include /run/header.spice} {* cells} {.subckt a x} {.ends a}\
        {* oshtia_rx: one receiver channel, leaf blocks and estimated wire loads}} \
    [list {.include /run/header.spice} ".include $root/benches/board.inc"] \
    {{r1 a 0 1k} .end}]

test deck-quoted {a quoted include in upper case is the parent too} -body {
    set text [string map {".include ../cells/oshtia_rx.spice" {.INCLUDE "../cells/oshtia_rx.spice"}} $parent]
    lrange [split [deck::compose $text /run/header.spice "* cells"] \n] 1 2
} -result {{.include /run/header.spice} {* cells}}

test deck-local {a local include stays as written} -body {
    set text [string map {board.inc devices.inc} $parent]
    lsearch -all -inline -regexp [split [deck::compose $text h.spice "" {devices.inc}] \n] {^\.include}
} -result {{.include h.spice} {.include devices.inc}}

test deck-not-local {the same include, not named local, fails} -body {
    deck::compose [string map {board.inc devices.inc} $parent] h.spice ""
} -returnCodes error -result {benches/devices.inc does not exist}

test deck-missing {an include that does not exist fails} -body {
    deck::compose "title\n.include nothing.inc\n.end" /run/header.spice ""
} -returnCodes error -result {benches/nothing.inc does not exist}

# echoed figures and the ngspice log

test deck-figures-last {figures, the last of a name wins} -body {
    deck::figures "a = 1\nb = 2.5e-3\na = 3\nab = 7\n" {a b}
} -result {a 3.0 b 0.0025}

test deck-figures-absent {a missing value fails} -body {
    deck::figures "a = 1\n" {a b}
} -returnCodes error -result {no b in the log}

test deck-figures-unset {an unset vector echoed as text fails} -body {
    deck::figures "a = \$&a\n" {a}
} -returnCodes error -result {a is '$&a', not a number}

test deck-figures-whole {a name is matched whole} -body {
    deck::figures "xa = 1\n" {a}
} -returnCodes error -result {no a in the log}

test deck-log-error {an error line of ngspice fails the run} -body {
    deck::check_log deck "fine\nError: measure trip_up_fast_upper failed!\n"
} -returnCodes error -result {ngspice on deck.sp: Error: measure trip_up_fast_upper failed!}

test deck-log-clean {a clean log passes} -body {
    deck::check_log deck "up_fast_upper = 0.98\n"
} -result "up_fast_upper = 0.98\n"

test deck-log-every {every kind of ngspice error fails the run} -body {
    lmap line {
        "Error: no such node" "simulation aborted" "Timestep too small; time = 1e-9"
        "no such command: meas" "unable to open file" "run failed!"
        "measure up failed" "no such vector filt"
    } {catch {deck::check_log deck "fine\n$line\n"}}
} -result {1 1 1 1 1 1 1 1}

test deck-figures-by-name {figures are read by name, the last one counts} -body {
    deck::figures "level_in = 0.6\nother = 3\nlevel_in = 0.65\n" level_in
} -result {level_in 0.65}

test deck-figures-missing {a figure that is not in the log fails} -body {
    deck::figures "level_in = 0.65\n" {level_in level_tia}
} -returnCodes error -result {no level_tia in the log}

test deck-figures-garbled {a figure that is not a number fails} -body {
    deck::figures "swing_low = 0.9.1\n" swing_low
} -returnCodes error -result {swing_low is '0.9.1', not a number}

cleanupTests
