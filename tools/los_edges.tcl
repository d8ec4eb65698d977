# Edges of the los pin after each change of light

source [file join [file dirname [file normalize [info script]]] eye.tcl]

namespace eval edges {}

proc edges::fail {message} {
    return -code error $message
}

# Crossings of level, each a time (linear interpolation) and rise or fall.
# A sample exactly at the level counts once, on the side that it leaves to.
proc edges::crossings {times values level} {
    if {[llength $times] != [llength $values]} {
        fail "[llength $times] times and [llength $values] values"
    }
    if {[llength $times] < 2} {
        fail "fewer than two samples"
    }
    set result {}
    set side [expr {[lindex $values 0] > $level}]
    set t0 [lindex $times 0]
    set v0 [lindex $values 0]
    foreach t1 [lrange $times 1 end] v1 [lrange $values 1 end] {
        if {$v1 == $level} {
            set t0 $t1
            set v0 $v1
            continue
        }
        set now [expr {$v1 > $level}]
        if {$now != $side} {
            set time [expr {$v0 == $v1 ? $t1 : $t0 + ($level - $v0) * ($t1 - $t0) / ($v1 - $v0)}]
            lappend result [list $time [expr {$now ? "rise" : "fall"}]]
            set side $now
        }
        set t0 $t1
        set v0 $v1
    }
    return $result
}

# Value of the wave at a time, linear between samples
proc edges::value_at {times values time} {
    if {$time < [lindex $times 0] || $time > [lindex $times end]} {
        fail "time $time is outside the wave"
    }
    return [eye::at $times $values $time]
}

# Delay of the los edge after each event. events is a list of time and
# expected edge (rise while the signal is lost, fall when it is found), in
# time order. Each event's window runs to the next event or the wave's end,
# and must hold exactly one crossing, of the expected direction. Gives one
# dict for each event: time, edge, delay ("" when missing) and problem.
proc edges::delays {wave level events} {
    foreach key {time los} {
        if {![dict exists $wave $key]} {
            fail "the wave has no $key"
        }
    }
    set times [dict get $wave time]
    set all [crossings $times [dict get $wave los] $level]
    if {![llength $events]} {
        fail "no events"
    }
    set previous -inf
    foreach {time edge} $events {
        if {![eye::is_number $time]} {
            fail "event time '$time' is not a number"
        }
        if {$edge ni {rise fall}} {
            fail "event edge '$edge' is neither rise nor fall"
        }
        if {$time <= $previous} {
            fail "event at $time does not follow $previous"
        }
        if {$time < [lindex $times 0] || $time >= [lindex $times end]} {
            fail "event at $time is outside the wave"
        }
        set previous $time
    }

    set result {}
    set ends [concat [lmap {time edge} [lrange $events 2 end] {set time}] [lindex $times end]]
    foreach {time edge} $events end $ends {
        set inside [lmap crossing $all {
            if {[lindex $crossing 0] < $time || [lindex $crossing 0] >= $end} {
                continue
            }
            set crossing
        }]
        set delay ""
        set problem ""
        if {![llength $inside]} {
            set problem "no $edge before [format %.4g $end] s"
        } else {
            lassign [lindex $inside 0] at direction
            if {$direction ne $edge} {
                set problem "first edge is a $direction at [format %.6g $at] s"
            } else {
                set delay [expr {$at - $time}]
                if {[llength $inside] > 1} {
                    set problem "[expr {[llength $inside] - 1}] more edges before [format %.4g $end] s"
                }
            }
        }
        lappend result [dict create time $time edge $edge delay $delay problem $problem]
    }
    return $result
}
