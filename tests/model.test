package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. model fit.tcl]

set cases [file join $here cases]

# responses written as fit::read_response returns them
proc response {frequencies shape} {
    lmap f $frequencies {
        lassign [{*}$shape $f] real imaginary
        list $f $real $imaginary
    }
}

proc sweep {from to per_decade} {
    set result {}
    set count [expr {int(round(log10($to / $from) * $per_decade))}]
    for {set i 0} {$i <= $count} {incr i} {
        lappend result [expr {$from * 10 ** (double($i) / $per_decade)}]
    }
    return $result
}

# gain g, a high-pass at low and a low-pass at high
proc band {g low high f} {
    set a [expr {$f / $low}]
    set b [expr {$f / $high}]
    # g (j a) / ((1 + j a) (1 + j b))
    set real [expr {1 - $a * $b}]
    set imaginary [expr {$a + $b}]
    set square [expr {$real * $real + $imaginary * $imaginary}]
    return [list [expr {$g * $a * $imaginary / $square}] [expr {$g * $a * $real / $square}]]
}

# gain g, one pole at pole
proc pole {g pole f} {
    set x [expr {$f / $pole}]
    return [list [expr {$g / (1 + $x * $x)}] [expr {-$g * $x / (1 + $x * $x)}]]
}

proc within {value expected share} {
    expr {abs($value - $expected) <= $share * abs($expected)}
}

# measurement

test model-one-pole {a one-pole table gives its gain and -3 dB frequency} -body {
    set curve [fit::magnitude [fit::read_response [file join $cases model_one_pole.data]]]
    set gain [fit::at $curve 1e6]
    list [within $gain 5.0 0.01] [within [fit::upper $curve $gain] 100e6 0.02]
} -result {1 1}

test model-band {a band-pass gives both corners and its mid-band gain} -body {
    set curve [fit::magnitude [response [sweep 1e3 1e10 40] {band 4.7 0.5e6 1.3e9}]]
    set gain [fit::at $curve 20e6]
    list [within $gain 4.7 0.01] [within [fit::lower $curve $gain] 0.5e6 0.02] \
        [within [fit::upper $curve $gain] 1.3e9 0.02]
} -result {1 1 1}

test model-pole {the pole that gives the magnitude of a one-pole table at 400 MHz} -body {
    set curve [fit::magnitude [fit::read_response [file join $cases model_one_pole.data]]]
    within [fit::pole $curve [fit::at $curve 1e6] 400e6] 100e6 0.02
} -result 1

test model-pole-flat {a curve with no fall at the frequency has no pole} -body {
    fit::pole {1e6 1.0 1e9 1.0} 1.0 4e8
} -returnCodes error -match glob -result {magnitude 1 at 4e+08 Hz is not below the flat 1}

test model-at-between {magnitude between two points, in log frequency and dB} -body {
    format %.4f [fit::at {1e6 1.0 1e8 0.01} 1e7]
} -result 0.1000

test model-at-outside {a frequency outside the table fails} -body {
    fit::at {1e6 1.0 1e8 0.01} 1e9
} -returnCodes error -result {1e9 Hz is outside 1e6 to 1e8 Hz}

test model-tia-poles {the tia fit finds the pair and the real pole of a known shape} -body {
    set frequencies [sweep 1e4 1e10 40]
    set curve {}
    foreach f $frequencies {
        lappend curve $f [expr {583.0 * [fit::tia_shape $f 450e6 1.1 520e6]}]
    }
    lassign [fit::tia_poles $curve 583.0] f0 q fr
    list [within $f0 450e6 0.03] [within $q 1.1 0.03] [within $fr 520e6 0.03]
} -result {1 1 1}

test model-tia-two-poles {a plain two-pole shape leaves the real pole far above} -body {
    set curve {}
    foreach f [sweep 1e4 1e10 40] {
        lappend curve $f [expr {[fit::tia_shape $f 600e6 0.7 1e15]}]
    }
    lassign [fit::tia_poles $curve 1.0] f0 q fr
    list [within $f0 600e6 0.03] [within $q 0.7 0.03] [expr {$fr > 10 * $f0}]
} -result {1 1 1}

test model-simplex {the search finds the least of a known bowl} -body {
    proc bowl {values} {
        lassign $values x y
        expr {($x - 3) ** 2 + 10 * ($y + 1) ** 2}
    }
    lmap value [fit::simplex bowl {0 0} 1 500] {format %.3f $value}
} -result {3.000 -1.000}

# crossings and worst cases, unequal values in both orders

test model-upper-fall {a fall is an upper corner} -body {
    format %.4g [fit::upper {1e6 1.0 1e7 0.5} 1.0]
} -result 3.162e+06

test model-upper-rise {a rise is no upper corner} -body {
    fit::upper {1e6 0.5 1e7 1.0} 1.0
} -returnCodes error -match glob -result {no fall through 0.7071 *}

test model-lower-rise {a rise is a lower corner} -body {
    format %.4g [fit::lower {1e6 0.5 1e7 1.0} 1.0]
} -result 3.162e+06

test model-lower-fall {a fall is no lower corner} -body {
    fit::lower {1e6 1.0 1e7 0.5} 1.0
} -returnCodes error -match glob -result {no rise through 0.7071 *}

test model-upper-last {the last fall counts, after a dip and a peak} -body {
    format %.4g [fit::upper {1e6 1.0 2e6 0.6 3e6 1.2 5e6 0.3} 1.0]
} -result 3.646e+06

test model-swing-orders {the smaller output level, either way round} -body {
    list [fit::swing 0.9 -1.0] [fit::swing 1.0 -0.9]
} -result {0.9 0.9}

test model-error-orders {the error is a magnitude in percent of the transistors} -body {
    list [format %.3f [fit::error_pct 380.0 400.0]] [format %.3f [fit::error_pct 420.0 400.0]] \
        [format %.3f [fit::error_pct 400.0 380.0]]
} -result {5.000 5.000 5.263}

test model-divide {a complex quotient, point by point} -body {
    fit::divide {{1e6 1.0 2.0}} {{1e6 0.0 1.0}}
} -result {{1e6 2.0 -1.0}}

test model-divide-frequencies {responses on other frequencies fail} -body {
    fit::divide {{1e6 1.0 2.0}} {{2e6 0.0 1.0}}
} -returnCodes error -result {frequencies 1e6 and 2e6 do not match}

# the whole fit on known block responses

proc blocks {loop_sign} {
    set frequencies [sweep 1e-3 1e10 20]
    set tia {}
    set conv {}
    foreach f $frequencies {
        set z [expr {583.0 * [fit::tia_shape $f 450e6 1.1 520e6]}]
        lappend tia [list $f $z 0.0]
        lassign [band 4.7 0.5e6 1.3e9 $f] real imaginary
        lappend conv [list $f [expr {$z * $real}] [expr {$z * $imaginary}]]
    }
    set front [dict create level_in 0.65 level_tia 1.3 level_iref 0.7 \
        input [response $frequencies {pole 14.0 1e12}] tia $tia conv $conv]

    # output pole from rout 800 Ohm into 200 fF and 100 fF of its own
    set middle [response $frequencies {pole 5.0 1.3e9}]
    set output [response $frequencies [list pole 5.0 [expr {1 / (2 * acos(-1) * 800 * 300e-15)}]]]
    set stage [dict create swing_low -0.97 swing_high 0.98 level_out 1.32 \
        drive [response $frequencies {pole 1.0 1e15}] middle $middle \
        output $output test [response $frequencies {pole 1600.0 1e12}]]
    set offset [dict create \
        correction [response $frequencies [list pole [expr {$loop_sign * 4.7}] 100.0]] \
        drive [response $frequencies {pole 1.0 1e15}]]
    return [list $front $stage $offset]
}

test model-parameters {every parameter from known block responses} -body {
    set values [fit::parameters {*}[blocks -1]]
    set expected {
        rin 14.0 vin 0.65 riref 14e3 ztia 583.0 ftia 450e6 qtia 1.1 ftia_real 520e6
        gconv 4.7 fref 0.5e6 fconv 1.3e9 gla 5.0 swing 0.97 fla 1.3e9
        rout 800.0 cout 100e-15 vocm 1.32 aos 4.7 fos 100.0
    }
    set wrong {}
    dict for {name value} $expected {
        if {![within [dict get $values $name] $value 0.03]} {
            lappend wrong "$name [dict get $values $name]"
        }
    }
    set wrong
} -result {}

test model-parameters-sign {an offset loop that does not invert fails} -body {
    fit::parameters {*}[blocks 1]
} -returnCodes error -match glob -result {the offset loop does not invert *}

test model-card {the card lists every parameter in order} -body {
    set values {}
    foreach name $fit::parameters {
        dict set values $name 1.5
    }
    fit::card $values
} -result ".model oshtia_fit oshtia_rx [join [lmap name $fit::parameters {string cat $name =1.5}]]"

# missing and garbled input

test model-read-missing {a missing table fails} -body {
    fit::read_response [file join $cases nothere.data]
} -returnCodes error -match glob -result {*nothere.data: no such file}

test model-read-garbled {a value that is not a number fails} -body {
    fit::read_response [file join $cases model_garbled.data]
} -returnCodes error -match glob -result {*line 2: 'n/a' is not a number}

test model-read-two-columns {a real table in place of a complex one fails} -body {
    fit::read_response [file join $cases shape.data]
} -returnCodes error -match glob -result {*line 1: 3 values expected, found 2}

test model-read-backwards {a frequency that does not increase fails} -body {
    fit::read_response [file join $cases model_backwards.data]
} -returnCodes error -match glob -result {*line 2: frequency 1.00000000e+05 does not increase}

test model-read-empty {an empty table fails} -body {
    fit::read_response [file join $cases empty.data]
} -returnCodes error -match glob -result {*empty.data: fewer than two rows}

test model-simulate-error {an ngspice error fails the run} -setup {
    set dir [makeDirectory model_error]
} -body {
    fit::simulate $dir broken "broken deck\nv1 a 0 1\n.control\nop\nlet x = v(nothere)\n.endc\n.end"
} -cleanup {
    removeDirectory model_error
} -returnCodes error -match glob -result {ngspice on broken.sp: *}

test model-main-env {no sign-off environment fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
} -body {
    fit::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_HEADER is not set}

cleanupTests
