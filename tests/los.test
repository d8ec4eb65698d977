# LOS bench arithmetic: mean currents, crossings, trips and parsing (tools/los.tcl)

package require tcltest 2.5
namespace import ::tcltest::*
testConstraint knownMiss 0
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root tools los.tcl]

proc near {a b {tolerance 1e-9}} {
    expr {abs($a - $b) <= $tolerance * max(1.0, abs($b))}
}

proc temporary {text} {
    set channel [file tempfile path .dat]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# crossing

# From -1 at 1 uApp to 1 at 2 uApp the zero is half way in log amplitude:
# exp(ln 2 / 2) = sqrt(2).
test los-1.1 {crossing of a rising current, both ends} -body {
    list [near [los::crossing {1 2 4} {-1 1 3} highest] [expr {sqrt(2)}]] \
        [near [los::crossing {1 2 4} {-1 1 3} lowest] [expr {sqrt(2)}]]
} -result {1 1}

# Unequal steps either way: -1 to 3 puts the zero a quarter of the way,
# -3 to 1 three quarters: 2^(1/4) and 2^(3/4).
test los-1.2 {crossing of unequal steps, both orders} -body {
    list [near [los::crossing {1 2} {-1 3} highest] [expr {2 ** 0.25}]] \
        [near [los::crossing {1 2} {-3 1} highest] [expr {2 ** 0.75}]]
} -result {1 1}

# Not monotonic, -2 1 -1 2 at 1 2 4 8: the highest crossing is from -1 at 4
# to 2 at 8 (a third of the way, 4 * 2^(1/3)), the lowest from -2 at 1 to
# 1 at 2 (two thirds, 2^(2/3)).
test los-1.3 {highest and lowest crossings of a current that turns back} -body {
    list [near [los::crossing {1 2 4 8} {-2 1 -1 2} highest] [expr {4 * 2 ** (1.0 / 3)}]] \
        [near [los::crossing {1 2 4 8} {-2 1 -1 2} lowest] [expr {2 ** (2.0 / 3)}]]
} -result {1 1}

# The same turning current mirrored in position: -1 2 -2 1 at 1 2 4 8 gives
# 4 * 2^(2/3) from the top and 2^(1/3) from the bottom.
test los-1.4 {crossings of the turning current in the other order} -body {
    list [near [los::crossing {1 2 4 8} {-1 2 -2 1} highest] [expr {4 * 2 ** (2.0 / 3)}]] \
        [near [los::crossing {1 2 4 8} {-1 2 -2 1} lowest] [expr {2 ** (1.0 / 3)}]]
} -result {1 1}

test los-1.5 {a current of exactly zero counts as positive} -body {
    list [los::crossing {1 2 4} {-1 0 1} highest] [los::crossing {1 2 4} {-1 0 1} lowest]
} -result {2.0 2.0}

test los-1.6 {no crossing: positive everywhere} -body {
    los::crossing {1 2 4} {1 2 3} highest
} -returnCodes error -match glob -result {*not negative at the lowest amplitude*}

test los-1.7 {no crossing: negative everywhere} -body {
    los::crossing {1 2 4} {-3 -2 -1} lowest
} -returnCodes error -match glob -result {*negative at the highest amplitude*}

test los-1.8 {the highest crossing needs a positive top} -body {
    los::crossing {1 2 4} {-3 2 -1} highest
} -returnCodes error -match glob -result {*negative at the highest amplitude, 4 uApp}

test los-1.9 {lengths must agree} -body {
    los::crossing {1 2 4} {-1 1} highest
} -returnCodes error -result {3 amplitudes and 2 currents}

test los-1.10 {a garbled current fails} -body {
    los::crossing {1 2} {-1 1.2.3} highest
} -returnCodes error -result {'1.2.3' is not a number}

test los-1.11 {amplitudes must rise} -body {
    los::crossing {1 4 2} {-1 1 2} highest
} -returnCodes error -result {amplitude 2 does not rise after 4}

test los-1.12 {amplitudes must be positive} -body {
    los::crossing {0 1} {-1 1} lowest
} -returnCodes error -result {amplitude 0 is not positive}

test los-1.13 {one amplitude is not enough} -body {
    los::crossing {1} {-1} lowest
} -returnCodes error -result {fewer than two amplitudes}

test los-1.14 {which must be highest or lowest} -body {
    los::crossing {1 2} {-1 1} middle
} -returnCodes error -result {which must be highest or lowest, not 'middle'}

test los-1.15 {an empty current fails} -body {
    los::crossing {1 2} {-1 {}} highest
} -returnCodes error -result {'' is not a number}

# hysteresis

test los-2.1 {hysteresis in dB, both orders} -body {
    list [format %.4f [los::hysteresis 10 5]] [format %.4f [los::hysteresis 5 10]]
} -result {6.0206 -6.0206}

test los-2.2 {levels must be positive} -body {
    los::hysteresis 5 0
} -returnCodes error -result {levels must be positive, not 5 and 0}

# extrapolation of the ramp trips

# power 1, ratio 4: k = 4, (4 * 7 - 10) / 3 = 6; power 1/2: k = 2, 14 - 10 = 4
test los-3.1 {static trip from a fast and a slow ramp} -body {
    list [los::extrapolate 10 7 4 1] [los::extrapolate 10 7 4 0.5]
} -result {6.0 4.0}

# a trip going down lags below: fast 7, slow 10 gives (40 - 7) / 3 = 11
test los-3.2 {static trip with the fast one lower} -body {
    los::extrapolate 7 10 4 1
} -result 11.0

test los-3.3 {the slow ramp must be longer} -body {
    los::extrapolate 10 7 1 1
} -returnCodes error -result {the slow ramp must be longer than the fast one, not 1 times}

test los-3.4 {a garbled trip fails} -body {
    los::extrapolate 10 abc 4 1
} -returnCodes error -result {'abc' is not a number}

test los-3.5 {the power must be positive} -body {
    los::extrapolate 10 7 4 0
} -returnCodes error -result {the power of the lag must be positive, not 0}

# means

# a ramp from 0 to 1 over the first second, then 1: 0.5 over the first
# second, 0.75 over two, 0.875 from 0.5 to 1.5
test los-4.1 {means of windows by trapezoids} -body {
    lmap value [los::means {0 0 1 1 2 1} {{0 1} {0 2} {0.5 1.5}}] {format %.6f $value}
} -result {0.500000 0.750000 0.875000}

test los-4.2 {windows in the other order give the same means} -body {
    lmap value [los::means {0 0 1 1 2 1} {{0.5 1.5} {0 2} {0 1}}] {format %.6f $value}
} -result {0.875000 0.750000 0.500000}

test los-4.3 {a negative current and a window between points} -body {
    format %.6f [lindex [los::means {0 -2 2 2} {{0.5 1}}] 0]
} -result -0.500000

test los-4.4 {a window outside the waveform fails} -body {
    los::means {0 0 1 1} {{0 2}}
} -returnCodes error -result {window 0 to 2 is outside 0 to 1}

test los-4.5 {an empty window fails} -body {
    los::means {0 0 1 1} {{0.5 0.5}}
} -returnCodes error -result {window 0.5 to 0.5 is empty}

test los-4.6 {an odd waveform fails} -body {
    los::means {0 0 1} {{0 1}}
} -returnCodes error -result {a waveform needs pairs of time and value, two at least}

test los-4.7 {time going back fails} -body {
    los::means {0 0 2 1 1 1 3 1} {{0 1}}
} -returnCodes error -result {time 1 follows 2}

test los-4.8 {a window needs two ends} -body {
    los::means {0 0 1 1} {{0.5}}
} -returnCodes error -result {a window needs a start and an end, not '0.5'}

# reading wrdata files

test los-5.1 {three columns, a row of names passed over} -setup {
    set path [temporary "time i(a) i(b)\n 0 1e-6 -2e-6\n 1e-9 2e-6 -1e-6 \n\n"]
} -body {
    los::read_currents $path
} -cleanup {
    file delete $path
} -result {{0 1e-6 1e-9 2e-6} {0 -2e-6 1e-9 -1e-6}}

test los-5.2 {a garbled number fails} -setup {
    set path [temporary " 0 1e-6 -2e-6\n 1e-9 2e-6x -1e-6\n"]
} -body {
    los::read_currents $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2: '2e-6x' is not a finite number}

test los-5.3 {a short row fails} -setup {
    set path [temporary " 0 1e-6 -2e-6\n 1e-9 2e-6\n"]
} -body {
    los::read_currents $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2: 3 numbers expected: *}

test los-5.4 {nan fails} -setup {
    set path [temporary " 0 1e-6 -2e-6\n 1e-9 nan 1\n"]
} -body {
    los::read_currents $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2: 'nan' is not a finite number}

test los-5.5 {time going back fails} -setup {
    set path [temporary " 1e-9 1 2\n 0 1 2\n"]
} -body {
    los::read_currents $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2: time 0 goes back}

test los-5.6 {one row is not a waveform} -setup {
    set path [temporary " 0 1 2\n"]
} -body {
    los::read_currents $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*fewer than two rows}

test los-5.7 {a missing file fails} -body {
    los::read_wave /nonexistent/los_c1.dat
} -returnCodes error -result {/nonexistent/los_c1.dat: no such file}

test los-5.8 {an unbalanced brace fails} -setup {
    set path [temporary " 0 1\n 1 \{2\n"]
} -body {
    los::read_wave $path
} -cleanup {
    file delete $path
} -returnCodes error -match glob -result {*line 2: 2 numbers expected: *}

test los-5.9 {spans of a waveform in windows} -body {
    los::spans {0 0 1 3 2 -1 3 2} {{0 1} {1 3}}
} -result {3 4}

test los-5.10 {a window with no point fails} -body {
    los::spans {0 0 1 3} {{0.2 0.8}}
} -returnCodes error -result {no point in the window 0.2 to 0.8}

# trips from a ramp log

proc ramp_log {up_fast up_slow down_fast down_slow} {
    set text ""
    foreach side {upper lower} {
        append text "fref_$side = 0.97\nmark_$side = 0.001\n"
        append text "up_fast_$side = $up_fast\nup_slow_$side = $up_slow\n"
        append text "down_fast_$side = $down_fast\ndown_slow_$side = $down_slow\n"
    }
    return $text
}

# power 0.8, ratio 4: k = 4^0.8; the up trip 0.98 fast and 0.975 slow
test los-7.1 {trips from the fast and slow ramps} -body {
    set trips [los::trips [ramp_log 0.98 0.975 0.95 0.953]]
    set k [expr {4 ** 0.8}]
    set up [expr {($k * 0.975 - 0.98) / ($k - 1)}]
    set down [expr {($k * 0.953 - 0.95) / ($k - 1)}]
    set upper [dict get $trips upper]
    list [near [dict get $upper up] $up] [near [dict get $upper down] $down] \
        [near [dict get $upper up_mv] [expr {1e3 * ($up - 0.97)}]] \
        [near [dict get $upper down_mv] [expr {1e3 * ($down - 0.97)}]] \
        [dict get $upper fref] [dict get $upper mark]
} -result {1 1 1 1 0.97 0.001}

test los-7.2 {trips the wrong way round fail} -body {
    los::trips [ramp_log 0.95 0.953 0.98 0.975]
} -returnCodes error -match glob -result {the upper detector has no hysteresis*}

test los-7.3 {a missing slow trip fails} -body {
    los::trips [string map {"up_slow_lower = 0.975" ""} [ramp_log 0.98 0.975 0.95 0.953]]
} -returnCodes error -result {no up_slow_lower in the log}

# windows and drive

test los-8.1 {windows follow the settling bits, one PRBS7 period each} -body {
    lmap window [los::windows 2] {lmap t $window {format %.1f [expr {$t * 1e9}]}}
} -result {{36.0 290.0} {290.0 544.0}}

# The drive's first flat top after the settling bits is bit 16 of the PRBS7
# (0, so -1 uApp * 1000 V/A / 2 at 2 uApp), and bit 143 opens the second
# level (0 again, -2 mV at 4 uApp).
test los-8.2 {drive amplitudes step at the period} -setup {
    set levels $los::levels
    set los::levels {2 4}
} -body {
    set text [los::drive vpattern pattern 1000]
    set bits [prbs::sequence 300]
    set points {}
    foreach line [lrange [split $text \n] 1 end-1] {
        lappend points [string range [lindex $line 1] 0 end-1] [lindex $line 2]
    }
    # time of the bit k's flat top start
    proc value {points time} {
        foreach {t v} $points {
            if {abs($t - $time) < 1e-6} {
                return $v
            }
        }
        error "no point at $time"
    }
    set first [expr {4.0 + 16 * 2 + 0.05}]
    set second [expr {4.0 + (16 + 127) * 2 + 0.05}]
    list [lindex $bits 16] [value $points $first] [lindex $bits 143] [value $points $second]
} -cleanup {
    set los::levels $levels
} -result {0 -0.001 0 -0.002}

# the chain's header in a mismatch sample

test los-9.1 {a mismatch header is copied with the mismatch off} -setup {
    set dir [file join [::tcltest::temporaryDirectory] los_nominal]
    file mkdir $dir
    set header [temporary "* run\n.param MC_MM_SWITCH=1\n.param MC_PR_SWITCH=0\n"]
} -body {
    set path [los::nominal $dir $header]
    list [expr {$path eq [file join $dir los_chain_header.spice]}] \
        [regexp -all -line {^\.param MC_MM_SWITCH=0$} [terminals::contents $path]] \
        [regexp -all -line {^\.param MC_PR_SWITCH=0$} [terminals::contents $path]]
} -cleanup {
    file delete -force $dir $header
} -result {1 1 1}

test los-9.2 {a nominal header is used as it is} -setup {
    set header [temporary "* run\n.param MC_MM_SWITCH=0\n"]
} -body {
    expr {[los::nominal /nonexistent $header] eq $header}
} -cleanup {
    file delete $header
} -result 1

cleanupTests
