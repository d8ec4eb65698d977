# LOS times of the model: light, events, delays and status

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root model los_times.tcl]

proc rounded {values} {
    lmap value $values {format %.4g $value}
}

proc delay {value {problem ""}} {
    dict create time 0 edge fall delay $value problem $problem
}

# light

test times-1.1 {events of two lit spans} -body {
    lostimes::events {{10e-6 60e-6 10e-6} {110e-6 150e-6 500e-6}}
} -result {10e-6 fall 60e-6 rise 110e-6 fall 150e-6 rise}

test times-1.2 {swing: edges of 100 ps centred on each change} -body {
    lmap value [lostimes::swing {{1e-6 2e-6 10e-6}} 3e-6] {format %.6g $value}
} -result {0 0 9.9995e-07 0 1.00005e-06 1e-05 1.99995e-06 1e-05 2.00005e-06 0 3e-06 0}

test times-1.3 {swing: spans out of order fail} -body {
    lostimes::swing {{5e-6 6e-6 10e-6} {1e-6 2e-6 10e-6}} 10e-6
} -returnCodes error -result {span '1e-6 2e-6 10e-6' is not a lit span after 6.00005e-06 s and before 10e-6 s}

test times-1.4 {swing: a span past the end fails} -body {
    lostimes::swing {{1e-6 12e-6 10e-6}} 10e-6
} -returnCodes error -result {span '1e-6 12e-6 10e-6' is not a lit span after 0 s and before 10e-6 s}

test times-1.5 {pattern: one PRBS7 period that joins its own start} -body {
    set points [lostimes::pattern]
    list [expr {[llength $points] / 2}] [format %.6g [lindex $points end-1]] \
        [expr {[lindex $points 1] == [lindex $points end]}] [rounded [lrange $points 2 5]]
} -result {256 2.54e-07 1 {5e-11 1 1.95e-09 1}}

# delays and status

# los falls 1 us after light at 10 us and rises 2 us after dark at 20 us
proc wave {corners} {
    set times {}
    for {set k 0} {$k <= 300} {incr k} {
        lappend times [expr {$k * 0.1e-6}]
    }
    set t [lmap {a b} $corners {set a}]
    set v [lmap {a b} $corners {set b}]
    dict create time $times los [lmap time $times {eye::at $t $v $time}] \
        envelope [lrepeat [llength $times] 0.0]
}

test times-2.1 {delays after a light span} -body {
    set lostimes::spans {{10e-6 20e-6 10e-6}}
    set result [lostimes::measure [wave {0 1.8 10.9e-6 1.8 11.1e-6 0 21.9e-6 0 22.1e-6 1.8 30e-6 1.8}] 1.8 3.0]
    list [rounded [lmap delay [dict get $result delays] {dict get $delay delay}]] \
        [lmap delay [dict get $result delays] {dict get $delay problem}] [dict get $result cpu]
} -result {{1e-06 2e-06} {{} {}} 3.0}

test times-2.2 {los low in the dark before the light is a problem} -body {
    set lostimes::spans {{10e-6 20e-6 10e-6}}
    set result [lostimes::measure [wave {0 0 30e-6 0}] 1.8 3.0]
    dict get [lindex [dict get $result delays] 0] problem
} -result {los is 0 V in the dark before the light, not asserted}

test times-2.3 {status from the longest delay, either order} -body {
    list [lostimes::status [list [delay 2e-6] [delay 20e-6]] 100e-6 10e-6] \
        [lostimes::status [list [delay 20e-6] [delay 2e-6]] 100e-6 10e-6] \
        [lostimes::status [list [delay 2e-6] [delay 3e-6]] 100e-6 10e-6]
} -result {{met, goal missed} {met, goal missed} met}

test times-2.4 {a delay past the limit, either order} -body {
    list [lostimes::status [list [delay 2e-6] [delay 120e-6]] 100e-6 10e-6] \
        [lostimes::status [list [delay 120e-6] [delay 2e-6]] 100e-6 10e-6]
} -result {missed missed}

test times-2.5 {a missing edge misses} -body {
    lostimes::status [list [delay 2e-6] [delay "" "no rise before 2e-4 s"]] 100e-6 10e-6
} -result missed

cleanupTests
