# Edges of the los pin after changes of light

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools los_edges.tcl]

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

# A los wave from (time, value) corners, sampled every 0.1 us
proc wave {corners stop} {
    set times {}
    set values {}
    for {set k 0} {$k * 0.1e-6 <= $stop + 1e-12} {incr k} {
        set time [expr {$k * 0.1e-6}]
        lappend times $time
        lappend values [eye::at [lmap {t v} $corners {set t}] [lmap {t v} $corners {set v}] $time]
    }
    return [dict create time $times los $values]
}

# asserted at 1.8 V, found 1 us after light at 10 us (ramp over 0.2 us
# centred on 11 us), lost 3 us after dark at 20 us
set normal [wave {0 1.8 10.9e-6 1.8 11.1e-6 0 22.9e-6 0 23.1e-6 1.8 30e-6 1.8} 30e-6]

# crossings

test edges-1.1 {fall then rise at the middle of each ramp} -body {
    lmap crossing [edges::crossings [dict get $normal time] [dict get $normal los] 0.9] {
        list [format %.4g [lindex $crossing 0]] [lindex $crossing 1]
    }
} -result {{1.1e-05 fall} {2.3e-05 rise}}

test edges-1.2 {interpolated between two samples} -body {
    rounded [lindex [edges::crossings {0 1e-6} {1.8 0} 0.45] 0 0]
} -result 7.5e-07

test edges-1.3 {a sample on the level counts once} -body {
    edges::crossings {0 1 2 3 4} {1.8 0.9 0 0.9 1.8} 0.9
} -result {{1.0 fall} {3.0 rise}}

test edges-1.4 {unequal lengths fail} -body {
    edges::crossings {0 1 2} {0 1} 0.5
} -returnCodes error -result {3 times and 2 values}

# delays

test edges-2.1 {deassert and assert delays} -body {
    lmap result [edges::delays $normal 0.9 {10e-6 fall 20e-6 rise}] {
        list [dict get $result edge] [format %.4g [dict get $result delay]] [dict get $result problem]
    }
} -result {{fall 1e-06 {}} {rise 3e-06 {}}}

test edges-2.2 {an assert faster than the deassert, the other order} -body {
    set other [wave {0 1.8 12.9e-6 1.8 13.1e-6 0 20.9e-6 0 21.1e-6 1.8 30e-6 1.8} 30e-6]
    lmap result [edges::delays $other 0.9 {10e-6 fall 20e-6 rise}] {
        format %.4g [dict get $result delay]
    }
} -result {3e-06 1e-06}

test edges-2.3 {a missing edge is a problem, not a delay} -body {
    set stuck [wave {0 1.8 30e-6 1.8} 30e-6]
    lmap result [edges::delays $stuck 0.9 {10e-6 fall 20e-6 rise}] {
        list [dict get $result delay] [dict get $result problem]
    }
} -result {{{} {no fall before 2e-05 s}} {{} {no rise before 3e-05 s}}}

test edges-2.4 {an edge of the wrong direction} -body {
    set early [wave {0 0 10.9e-6 0 11.1e-6 1.8 30e-6 1.8} 30e-6]
    dict get [lindex [edges::delays $early 0.9 {10e-6 fall}] 0] problem
} -result {first edge is a rise at 1.1e-05 s}

test edges-2.5 {a toggle after the edge is a problem} -body {
    set toggle [wave {0 1.8 10.9e-6 1.8 11.1e-6 0 14.9e-6 0 15.1e-6 1.8 15.9e-6 1.8
        16.1e-6 0 30e-6 0} 30e-6]
    set result [lindex [edges::delays $toggle 0.9 {10e-6 fall}] 0]
    list [format %.4g [dict get $result delay]] [dict get $result problem]
} -result {1e-06 {2 more edges before 3e-05 s}}

test edges-2.6 {events out of order fail} -body {
    edges::delays $normal 0.9 {20e-6 rise 10e-6 fall}
} -returnCodes error -result {event at 10e-6 does not follow 20e-6}

test edges-2.7 {a garbled event edge fails} -body {
    edges::delays $normal 0.9 {10e-6 down}
} -returnCodes error -result {event edge 'down' is neither rise nor fall}

test edges-2.8 {an event after the wave fails} -body {
    edges::delays $normal 0.9 {40e-6 fall}
} -returnCodes error -result {event at 40e-6 is outside the wave}

test edges-2.9 {a wave without los fails} -body {
    edges::delays [dict create time {0 1} outp {0 1}] 0.9 {0.5 fall}
} -returnCodes error -result {the wave has no los}

# files

test edges-3.1 {a written wave is read and measured} -body {
    set wave [eye::read_wave [file join $cases los_wave.data] {time los}]
    rounded [lmap result [edges::delays $wave 0.9 {1e-6 fall 3e-6 rise}] {dict get $result delay}]
} -result {5e-07 1.5e-06}

test edges-3.2 {a garbled value fails} -body {
    eye::read_wave [file join $cases los_wave_garbled.data] {time los}
} -returnCodes error -match glob -result {*line 4: 'l.8' is not a number}

test edges-3.3 {a missing file fails} -body {
    eye::read_wave [file join $cases no_such_wave.data] {time los}
} -returnCodes error -match glob -result {*no_such_wave.data: no such file}

cleanupTests
