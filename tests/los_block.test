# LOS block bench: drive, step and noise figures

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools los_block.tcl]

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

# A wave of every column from (time, value) corners, sampled every 10 ns
proc wave {columns stop} {
    set wave [dict create time {}]
    for {set k 0} {$k * 10e-9 <= $stop + 1e-15} {incr k} {
        dict lappend wave time [expr {$k * 10e-9}]
    }
    dict for {name corners} $columns {
        set times [lmap {t v} $corners {set t}]
        set values [lmap {t v} $corners {set v}]
        dict set wave $name [lmap time [dict get $wave time] {eye::at $times $values $time}]
    }
    return $wave
}

# drive

test block-1.1 {both sides about the level, a quarter of the swing each} -body {
    set plus [block::drive 1.4 0.04 1e-6 1.1e-6 2e-6 1]
    set minus [block::drive 1.4 0.04 1e-6 1.1e-6 2e-6 -1]
    list [rounded [lsort -unique -real [lmap {t v} $plus {set v}]]] \
        [rounded [lsort -unique -real [lmap {t v} $minus {set v}]]] \
        [lmap value [lrange $plus 0 5] {format %.6g $value}] [rounded [lrange $plus end-3 end]]
} -result {{1.39 1.4 1.41} {1.39 1.4 1.41} {0 1.4 9.9995e-07 1.4 1.00005e-06 1.41} {1.1e-06 1.4 2e-06 1.4}}

test block-1.2 {first bit of PRBS7 is a one on the plus side} -body {
    set plus [block::drive 1.4 0.04 1e-6 1.1e-6 2e-6 1]
    set minus [block::drive 1.4 0.04 1e-6 1.1e-6 2e-6 -1]
    rounded [list [lindex $plus 5] [lindex $minus 5]]
} -result {1.41 1.39}

test block-1.3 {light that ends before it starts fails} -body {
    block::drive 1.4 0.04 2e-6 1e-6 3e-6 1
} -returnCodes error -result {light from 2e-6 to 1e-6 s does not fit in 3e-6 s}

# step figures

# los falls 0.5 us after light at 1 us and rises 1 us after dark at 5 us;
# filt rises from 0.9 to 1.0 V while lit and falls back
set step [wave {
    los {0 1.8 1.49e-6 1.8 1.51e-6 0 5.99e-6 0 6.01e-6 1.8 8e-6 1.8}
    filt {0 0.9 1e-6 0.9 2e-6 1.0 5e-6 1.0 7e-6 0.9 8e-6 0.9}
    fref {0 0.95 8e-6 0.95}
    drive {0 0 8e-6 0}
} 8e-6]

test block-2.1 {delays and levels of a known step} -body {
    set figures [block::step_figures $step 1.8 1e-6 5e-6]
    list [rounded [lmap delay [dict get $figures delays] {dict get $delay delay}]] \
        [rounded [lmap name {filt_idle filt_lit fref filt_found filt_lost} {dict get $figures $name}]]
} -result {{5e-07 1e-06} {0.9 1 0.95 0.95 0.95}}

test block-2.2 {a detector that never asserts is a problem} -body {
    set low [dict replace $step los [lrepeat [llength [dict get $step time]] 0.0]]
    set figures [block::step_figures $low 1.8 1e-6 5e-6]
    lmap delay [dict get $figures delays] {dict get $delay problem}
} -result {{los is 0 V in the dark, not asserted} {no rise before 8e-06 s}}

# noise figures

test block-3.1 {a dip that stays asserted} -body {
    set quiet [wave {los {0 1.8 1e-6 1.0 2e-6 1.8 5e-6 1.8} filt {0 0.9 5e-6 0.92}
        fref {0 0.95 5e-6 0.95} drive {0 0 5e-6 0}} 5e-6]
    set figures [block::noise_figures $quiet 1.8]
    list [rounded [dict get $figures lowest]] [dict get $figures crossings] \
        [dict get $figures problem] [rounded [dict get $figures filt_high]]
} -result {1 0 {} 0.92}

test block-3.2 {the lowest value, in the other order} -body {
    set quiet [wave {los {0 1.0 1e-6 1.8 5e-6 1.4} filt {0 0.92 5e-6 0.9}
        fref {0 0.95 5e-6 0.95} drive {0 0 5e-6 0}} 5e-6]
    set figures [block::noise_figures $quiet 1.8]
    rounded [list [dict get $figures lowest] [dict get $figures filt_high]]
} -result {1 0.92}

test block-3.3 {a toggle fails} -body {
    set toggle [wave {los {0 1.8 1e-6 0 2e-6 1.8 5e-6 1.8} filt {0 0.9 5e-6 0.9}
        fref {0 0.95 5e-6 0.95} drive {0 0 5e-6 0}} 5e-6]
    dict get [block::noise_figures $toggle 1.8] problem
} -result {los crosses half the supply 2 times, first at 5e-07 s}

test block-3.4 {deasserted throughout fails} -body {
    set low [wave {los {0 0 5e-6 0} filt {0 0.9 5e-6 0.9} fref {0 0.95 5e-6 0.95}
        drive {0 0 5e-6 0}} 5e-6]
    dict get [block::noise_figures $low 1.8] problem
} -result {los is deasserted throughout}

# supply of a run

test block-4.1 {supply from the run's header} -body {
    block::supply [file join $cases los_run]
} -result 1.89

test block-4.2 {a garbled supply fails} -body {
    block::supply [file join $cases los_run_no_supply]
} -returnCodes error -match glob -result {*los_run_no_supply/header.spice: no supply line}

test block-4.3 {no header fails} -body {
    block::supply [file join $cases no_such_run]
} -returnCodes error -match glob -result {*no_such_run/header.spice*}

cleanupTests
