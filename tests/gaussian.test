# Seeded Gaussian noise for the PWL noise source

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools gaussian.tcl]

proc moments {values} {
    set count [llength $values]
    set sum 0.0
    set square 0.0
    foreach value $values {
        set sum [expr {$sum + $value}]
        set square [expr {$square + $value * $value}]
    }
    set mean [expr {$sum / $count}]
    return [list $mean [expr {sqrt($square / $count - $mean * $mean)}]]
}

# draws

# 20000 draws: the standard error of the mean is 0.007 and of the
# deviation 0.005, so three of each bound them
test gaussian-1.1 {draws of a fixed seed have mean 0 and deviation 1} -body {
    lassign [moments [gaussian::sequence 12345 20000]] mean deviation
    list [expr {abs($mean) < 0.021}] [expr {abs($deviation - 1) < 0.015}]
} -result {1 1}

test gaussian-1.2 {the same seed gives the same draws} -body {
    expr {[gaussian::sequence 7 500] eq [gaussian::sequence 7 500]}
} -result 1

test gaussian-1.3 {another seed gives other draws} -body {
    expr {[gaussian::sequence 7 500] eq [gaussian::sequence 8 500]}
} -result 0

test gaussian-1.4 {a fraction of the draws above one sigma} -body {
    set above 0
    foreach value [gaussian::sequence 12345 20000] {
        incr above [expr {abs($value) > 1}]
    }
    expr {abs($above / 20000.0 - 0.3173) < 0.01}
} -result 1

test gaussian-1.5 {a seed of zero fails} -body {
    gaussian::sequence 0 10
} -returnCodes error -result {seed must be a whole number from 1 to 2147483646, not '0'}

test gaussian-1.6 {a garbled count fails} -body {
    gaussian::sequence 1 1O
} -returnCodes error -result {count must be a whole number of at least 2, not '1O'}

# PWL shape and scaling

test gaussian-2.1 {ramp from 0 to 1} -body {
    lmap value [gaussian::shape {0 1}] {format %.6g $value}
} -result {0.5 0.288675}

test gaussian-2.2 {triangle of +-1} -body {
    lmap value [gaussian::shape {1 -1 1 -1}] {format %.6g $value}
} -result {0 0.57735}

test gaussian-2.3 {scaled draws give the PWL exactly the rms, with no mean} -body {
    lassign [gaussian::shape [gaussian::scaled 12345 3000 2.5e-3]] mean rms
    list [expr {abs($mean) < 1e-15}] [format %.6g $rms]
} -result {1 0.0025}

test gaussian-2.4 {a negative rms fails} -body {
    gaussian::scaled 1 100 -1e-3
} -returnCodes error -result {rms must be a positive number, not '-1e-3'}

# sample interval and include

test gaussian-3.1 {Nyquist interval of 350 MHz} -body {
    format %.6g [gaussian::interval 350e6]
} -result 1.42857e-09

test gaussian-3.2 {a band of zero fails} -body {
    gaussian::interval 0
} -returnCodes error -result {band must be a positive number, not '0'}

test gaussian-3.3 {include: both pins about the level, at the interval} -setup {
    set path [makeFile {} noise.inc]
} -body {
    set count [gaussian::write_include $path noise_pattern 5 10e-9 2e-3 1.4]
    set text [viewFile noise.inc]
    set plus [regexp -all -inline -line {^\+ (\S+)n (\S+)$} $text]
    set times {}
    set sums {}
    foreach {line time value} [lrange $plus 0 [expr {3 * $count - 1}]] {
        lappend times $time
    }
    foreach {a ta va} [lrange $plus 0 [expr {3 * $count - 1}]] \
            {b tb vb} [lrange $plus [expr {3 * $count}] end] {
        lappend sums [format %.4f [expr {$va + $vb}]]
    }
    list $count [lrange $times 0 2] [lsort -unique $sums] \
        [regexp -line {^\.subckt noise_pattern plus minus vss$} $text]
} -cleanup {
    removeFile noise.inc
} -result {8 {0.0000 1.4286 2.8571} 2.8000 1}

test gaussian-3.4 {include: a garbled level fails} -body {
    gaussian::write_include [file join [temporaryDirectory] never.inc] n 5 10e-9 2e-3 high
} -returnCodes error -result {level must be a number, not 'high'}

cleanupTests
