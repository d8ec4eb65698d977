package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
source [file join $here .. tools mb_sweep.tcl]

proc case {name} {
    return [terminals::contents [file join $::here cases $name]]
}
set netlist [case mb_netlist.spice]
set cells [terminals::parse $netlist]
set probes [mb::probes $cells]

test mb-probes {every device that the noise model reads, MB in both fingers} -body {
    set probes
} -result {mb {{x0 sky130_fd_pr__nfet_01v8} {x3 sky130_fd_pr__nfet_01v8}} m1 {{x1 sky130_fd_pr__nfet_01v8}} ms {{x5 sky130_fd_pr__nfet_01v8}} cb {{x6 sky130_fd_pr__cap_mim_m3_1}}}

test mb-probes-m1-swapped {M1 with drain and source swapped is not taken for MS} -body {
    set swapped [mb::probes [terminals::parse [string map {"X1 x gate in in" "X1 in gate x in"} $netlist]]]
    list [dict get $swapped m1] [dict get $swapped ms]
} -result {{{x1 sky130_fd_pr__nfet_01v8}} {{x5 sky130_fd_pr__nfet_01v8}}}

test mb-probes-no-mb {a netlist with no MB fails} -body {
    mb::probes [terminals::parse [string map {"sense vss vss" "gate vss vss" "vss sense boost" "vss gate boost"} $netlist]]
} -returnCodes error -result {MB (nfet, drain boost, gate sense, source vss) not found in rgc_input}

test mb-probes-no-mim {a netlist without the booster MIM fails with its name} -body {
    mb::probes [terminals::parse [string map {"X6 boost vss" "X6 gate vss"} $netlist]]
} -returnCodes error -result {CB (cap_mim_m3_1, ends boost and vss) not found in rgc_input}

test mb-scale-width {MB width and junctions doubled, the swapped finger on its continuation} -body {
    set lines [split [mb::scale $netlist {x0 x3} 2.0] \n]
    list [lindex $lines 3] [lindex $lines 7]
} -result [list \
    {X0 boost sense vss vss sky130_fd_pr__nfet_01v8 ad=1.74 pd=13.16 as=1.74 ps=13.16 w=6 l=0.15} \
    {+ ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=0.15}]

test mb-scale-others {other devices and cells untouched, the same names included} -body {
    set before [split $netlist \n]
    set after [split [mb::scale $netlist {x0 x3} 0.5] \n]
    set changed {}
    foreach old $before new $after {
        if {$old ne $new} {lappend changed [lindex $old 0]}
    }
    set changed
} -result {X0 +}

test mb-scale-joined {a plus sign joined to the first parameter} -body {
    lindex [split [mb::scale [string map {"+ ad" "+ad"} $netlist] {x3} 2.0] \n] 7
} -result {+ ad=2.9 pd=21.16 as=2.9 ps=21.16 w=10 l=0.15}

test mb-scale-garbled {a width that is not a plain number fails} -body {
    mb::scale [string map {"w=5 " "w=5u "} $netlist] {x0 x3} 2.0
} -returnCodes error -result {x3 has w=5u, not a number}

test mb-width {MB width summed over its fingers, and scaled} -body {
    list [mb::width $netlist {x0 x3}] [mb::width [mb::scale $netlist {x0 x3} 2.0] {x0 x3}]
} -result {8.0 16.0}

test mb-width-by-name {each finger by its own name} -body {
    list [mb::width $netlist {x0}] [mb::width $netlist {x3}]
} -result {3.0 5.0}

test mb-width-missing {a finger without a width fails} -body {
    mb::width [string map {" w=5 " " "} $netlist] {x0 x3}
} -returnCodes error -result {x3 in rgc_input has no width}

test mb-width-twice {a finger with two widths fails} -body {
    mb::width [string map {" w=5 " " w=5 w=9 "} $netlist] {x0 x3}
} -returnCodes error -result {x3 has two widths}

test mb-ratio-least-wide {least at the widest point} -body {
    format %.4f [mb::ratio {0.5 130.0 1.0 110.0 2.0 100.0}]
} -result 1.1000

test mb-ratio-least-narrow {least at the narrowest point} -body {
    format %.4f [mb::ratio {0.5 100.0 1.0 110.0 2.0 130.0}]
} -result 1.1000

test mb-ratio-chosen {chosen width at the least} -body {
    format %.4f [mb::ratio {0.5 120.0 1.0 100.0 2.0 105.0}]
} -result 1.0000

test mb-ratio-zero {a zero noise is refused} -body {
    mb::ratio {0.5 0.0 1.0 100.0}
} -returnCodes error -match glob -result {*not a noise*}

test mb-deck-probes {the deck asks for every finger} -body {
    set deck [split [mb::deck header.spice $netlist $probes shape.data] \n]
    list \
        [expr {[lsearch -exact $deck {let probe = @m.xdut.xcore.xrgc.x3.msky130_fd_pr__nfet_01v8[vdsat]}] >= 0}] \
        [expr {[lsearch -exact $deck {let probe = @c.xdut.xcore.xrgc.x6.c1[capacitance]}] >= 0}] \
        [expr {[lsearch -glob $deck "let mb_na = *x0.msky130_fd_pr__nfet_01v8^2 + *x3.msky130_fd_pr__nfet_01v8^2)*"] >= 0}]
} -result {1 1 1}

test mb-deck-cells {the netlist and the parent's wiring in place of the parent} -body {
    set deck [split [mb::deck header.spice $netlist $probes shape.data] \n]
    list [lrange $deck 0 2] \
        [llength [lsearch -all -regexp $deck {^\.subckt oshtia_(core|rx) }]] \
        [lsearch -all -inline -regexp $deck {^\.include}]
} -result [list \
    {{mb sweep point} {.include header.spice} {* rgc_input as an extraction would give it, MB in two fingers, the second one}} 2 \
    [list {.include header.spice} ".include $root/benches/board.inc" ".include $root/benches/supply.inc"]]

# One transistor's operating point, zero where not given
proc fet {args} {
    set params [dict create]
    foreach name $mb::fet_params {
        dict set params $name 0.0
    }
    return [dict merge $params $args]
}

proc op_log {skip value} {
    set lines {}
    dict for {role devices} $::probes {
        set params [expr {$role eq "cb" ? {capacitance} : $mb::fet_params}]
        foreach device $devices {
            foreach param $params {
                set line "op $role [lindex $device 0] $param = $value"
                if {$line ne $skip} {
                    lappend lines $line
                }
            }
        }
    }
    lappend lines "op node v in = 0.65" "op node v boost = 1.4" "op node v vdd = 1.775"
    return [join $lines \n]
}

test mb-read-op {operating point read back by role, device and parameter} -body {
    set op [mb::read_op "Note: noise\n[op_log {} 1.5E-05]\nin_na = 329" $probes]
    list [dict keys [dict get $op mb]] [dict get $op mb x3 gm] [dict get $op node v boost]
} -result {{x0 x3} 1.5E-05 1.4}

test mb-read-op-missing {a missing parameter fails} -body {
    mb::read_op [op_log {op mb x3 vdsat = 0.05} 0.05] $probes
} -returnCodes error -match glob -result {*no op mb x3 vdsat*}

test mb-read-op-garbled {a value that is not a number fails} -body {
    mb::read_op [op_log {} nan] $probes
} -returnCodes error -match glob -result {*is 'nan', not a number*}

test mb-forward {a finger drawn source for drain reads as a forward one} -body {
    set op [dict create \
        ms [dict create \
            x7 [fet vds -0.58 id -2e-5 cgs -3e-14 cgd -1e-16 cgso 1e-15 cgdo 2e-15 capbd 4e-15 capbs 9e-15] \
            x8 [fet vds 0.58 id 2e-5 cgs -3e-14 cgd -1e-16 cgso 1e-15 cgdo 2e-15 capbd 4e-15 capbs 9e-15]] \
        node [dict create v [dict create in 0.65]]]
    set op [mb::forward $op]
    lmap name {x7 x8} {
        dict with op ms $name {}
        list $vds $id $cgs $cgd $cgso $cgdo $capbd $capbs
    }
} -result {{0.58 2e-5 -1e-16 -3e-14 2e-15 1e-15 9e-15 4e-15} {0.58 2e-5 -3e-14 -1e-16 1e-15 2e-15 4e-15 9e-15}}

set stage [dict create \
    mb [dict create \
        x0 [fet gm 6e-4 gds 1e-5 id 2.5e-5 cgg 6e-15 cgd 1e-17 cgso 2.5e-15 cgdo 2.5e-15 capbd 2e-15] \
        x3 [fet gm 6e-4 gds 1e-5 id 2.5e-5 cgg 6e-15 cgd 1e-17 cgso 2.5e-15 cgdo 2.5e-15 capbd 2e-15]] \
    m1 [dict create x1 [fet cgg 2e-13 cgs -1.5e-13 cgb -4e-14 cgso 3e-14 cgdo 3e-14]] \
    ms [dict create x5 [fet gds 2e-6 cgd -1e-15 cgdo 2.5e-14 capbd 3e-14]] \
    cb [dict create x6 {capacitance 4e-12}] \
    node [dict create v {in 0.65 boost 1.4 vdd 1.775}]]

test mb-booster {booster load, input and load capacitances from the op} -body {
    set booster [mb::booster $stage 300.0]
    lmap key {gm rb g ctot cb sink} {format %.4e [dict get $booster $key]}
} -result {1.2000e-03 7.5000e+03 1.5333e-04 1.3330e-12 4.2740e-12 2.0000e-06}

test mb-booster-dead {an MB without current fails} -body {
    set dead $stage
    dict set dead mb x0 id 0.0
    dict set dead mb x3 id 0.0
    mb::booster $dead 300.0
} -returnCodes error -match glob -result {*no current*}

# 1/(2 pi) GHz, so that w = 1e9 rad/s
set radian_ghz [expr {1e9 / (2 * acos(-1))}]

test mb-density-full {full bandwidth: 8kT/(3 gmB) (w Ctot)^2} -body {
    format %.4e [mb::density {kelvin 300.0 gm 1e-3 g 0.0 cb 4e-12 ctot 1e-12 sink 0.0} $radian_ghz 1]
} -result 1.1045e-23

test mb-density-built {above its pole the booster passes gmB / (w CB)} -body {
    format %.4e [mb::density {kelvin 300.0 gm 1e-3 g 0.0 cb 4e-12 ctot 1e-12 sink 0.0} $radian_ghz 0]
} -result 6.4972e-25

test mb-density-gain {finite booster gain and the sink conductance} -body {
    format %.4e [mb::density {kelvin 300.0 gm 1e-3 g 1e-3 cb 4e-12 ctot 0.0 sink 1e-3} $radian_ghz 1]
} -result 2.7613e-24

test mb-referred {flat density over 1 MHz at twice the 50 MHz gain} -body {
    format %.4f [mb::referred {kelvin 300.0 gm 1e-3 g 0.0 cb 0.0 ctot 0.0 sink 1e-3} {0.0 2.0 1e6 2.0} 1]
} -result 6.6469

test mb-next-middle {both grid neighbours of a least in the middle} -body {
    mb::next {0.09 300.0 0.35 280.0 1.0 250.0 4.0 260.0 16.0 290.0 64.0 320.0} $mb::scales
} -result {0.7 1.4}

test mb-next-reversed {the same noise in the other order of sizes moves the least} -body {
    mb::next {0.09 320.0 0.35 290.0 1.0 260.0 4.0 250.0 16.0 280.0 64.0 300.0} $mb::scales
} -result {2.8 5.6}

test mb-next-narrow {least at the narrow end, only its upper neighbour} -body {
    mb::next {0.09 250.0 0.35 260.0 1.0 280.0} $mb::scales
} -result 0.125

test mb-next-wide {least at the wide end, only its lower neighbour} -body {
    mb::next {4.0 280.0 16.0 260.0 64.0 250.0} $mb::scales
} -result 32.0

test mb-next-moved {a neighbour lower than the least before becomes the least} -body {
    mb::next {0.35 280.0 0.7 240.0 1.0 250.0 1.4 260.0 4.0 270.0} $mb::scales
} -result 0.5

test mb-next-done {nothing more once both neighbours of the least are run} -body {
    mb::next {0.35 280.0 0.7 255.0 1.0 250.0 1.4 260.0 4.0 270.0} $mb::scales
} -result {}

test mb-next-empty {no coarse pass fails} -body {
    mb::next {} $mb::scales
} -returnCodes error -match glob -result {*nothing to pick*}

test mb-next-off-grid {a least that is no point of the grid fails} -body {
    mb::next {0.6 200.0 1.0 250.0} $mb::scales
} -returnCodes error -match glob -result {*not a point of the grid*}

test mb-least-first {least of three, smallest first} -body {
    mb::least {1.8 1.0 20.0 3.0 80.0 2.0}
} -result 1.8

test mb-least-middle {least of three, smallest in the middle} -body {
    mb::least {1.8 3.0 20.0 1.0 80.0 2.0}
} -result 20.0

test mb-least-none {nothing to pick from fails} -body {
    mb::least {}
} -returnCodes error -match glob -result {*nothing to pick*}

test mb-margin {least VDS - VDSAT over fingers, in both orders} -body {
    list \
        [mb::margin {mb {x0 {vds 1.0 vdsat 0.2} x3 {vds 1.0 vdsat 0.3}}} mb] \
        [mb::margin {mb {x0 {vds 1.0 vdsat 0.3} x3 {vds 1.0 vdsat 0.2}}} mb]
} -result {700.0 700.0}

test mb-triode {only the device with VDS below VDSAT is named} -body {
    set op {
        ms {x5 {vds 0.30 vdsat 0.31}}
        m1 {x1 {vds 0.60 vdsat 0.10}}
        mb {x0 {vds 1.30 vdsat 0.05}}
    }
    list [mb::triode $op] [mb::triode [dict set op ms x5 vds 0.32]]
} -result {MS {}}

proc shape {name} {
    file join [file dirname [file normalize [info script]]] cases $name
}

test mb-shape {gain shape read from wrdata} -body {
    lmap value [mb::read_shape [shape shape.data]] {format %g $value}
} -result {1000 2e-05 1e+06 0.5 5e+07 1}

test mb-shape-missing {a missing shape file fails} -body {
    mb::read_shape [shape no_such_shape.data]
} -returnCodes error -match glob -result {*no such file*}

test mb-shape-not-number {a garbled value fails} -body {
    mb::read_shape [shape shape_not_number.data]
} -returnCodes error -match glob -result {*line 2: 'n/a' is not a number*}

test mb-shape-backwards {frequencies out of order fail} -body {
    mb::read_shape [shape shape_backwards.data]
} -returnCodes error -match glob -result {*line 3: frequency 1.0e+06 does not increase*}

test mb-shape-one-row {a single row fails} -body {
    mb::read_shape [shape shape_one_row.data]
} -returnCodes error -match glob -result {*fewer than two rows*}

test mb-shape-complex {a complex column fails} -body {
    mb::read_shape [shape shape_complex.data]
} -returnCodes error -match glob -result {*line 1: 2 values expected, found 3*}

test mb-main-env {no sign-off environment fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
} -body {
    mb::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_HEADER is not set*}

test mb-main-temperature {no corner temperature fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_DIR} {
        set ::env($name) unused
    }
    unset -nocomplain ::env(SIGNOFF_TEMP)
} -body {
    mb::main
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $saved
} -returnCodes error -match glob -result {*SIGNOFF_TEMP is not set*}

test mb-main-no-netlist {a netlist that can't be read fails} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
        set ::env($name) unused
    }
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_NETLIST) [file join $here cases no_such.spice]
} -body {
    mb::main
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $saved
} -returnCodes error -match glob -result {cannot read */no_such.spice}

test mb-main-included {rgc_input behind an include fails, because it could not be scaled} -setup {
    set saved [array get ::env SIGNOFF_*]
    foreach name {SIGNOFF_HEADER SIGNOFF_DIR} {
        set ::env($name) unused
    }
    set ::env(SIGNOFF_TEMP) 27
    set ::env(SIGNOFF_NETLIST) [file join $here cases included_cells.spice]
} -body {
    mb::main
} -cleanup {
    foreach name [array names ::env SIGNOFF_*] {unset ::env($name)}
    array set ::env $saved
} -returnCodes error -result {MB (nfet, drain boost, gate sense, source vss): no cell rgc_input in the netlist}

cleanupTests
