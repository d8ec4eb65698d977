package require tcltest
namespace import ::tcltest::*
set here [file dirname [file normalize [info script]]]
source [file join $here .. tools noise.tcl]

set run [file join $here cases noise_run]

# A run folder of the known run, with every signature device in its cells
proc folder {name {cells ""}} {
    global run here
    set dir [makeDirectory $name]
    foreach file {run.sp noise_sources.raw} {
        file copy -force [file join $run $file] $dir
    }
    if {$cells eq ""} {
        set cells [terminals::contents [file join $here cases noise_cells.spice]]
    }
    makeFile $cells cells.spice $dir
    return $dir
}

set stage {
.subckt la_stage inp inn outp outn nbias vdd vss
x0 outn inp tail vss sky130_fd_pr__nfet_01v8
x1 tail inp outn vss sky130_fd_pr__nfet_01v8
x2 outp inn tail vss sky130_fd_pr__nfet_01v8
x3 tail nbias vss vss sky130_fd_pr__nfet_01v8
x4 vdd outp vss sky130_fd_pr__res_high_po
.ends la_stage
}

proc rounded {pairs} {
    set result {}
    foreach {name value} $pairs {
        lappend result $name [format %.3g $value]
    }
    return $result
}

test noise-raw {vectors of a raw file, v() taken off} -body {
    set vectors [noise::raw [file join $run noise_sources.raw]]
    list [dict size $vectors] [dict get $vectors onoise_total_rpd] [dict get $vectors z] \
        [dict exists $vectors i(inoise_total)]
} -result {18 1.414213562373095e-06 1.0e+02 1}

test noise-raw-short {a raw file with values missing fails} -body {
    noise::raw [file join $here cases garbled.raw]
} -returnCodes error -match glob -result {*garbled.raw: 2 values for 3 vectors}

test noise-raw-other {a file that is no raw file fails} -body {
    noise::raw [file join $run cells.spice]
} -returnCodes error -match glob -result {*not a one-point real ascii raw file}

test noise-raw-missing {a missing raw file fails} -body {
    noise::raw [file join $here cases no_such.raw]
} -returnCodes error -match glob -result {cannot read *}

test noise-elements {element totals, their sources and the input noise left out} -body {
    rounded [noise::elements [noise::raw [file join $run noise_sources.raw]]]
} -result {m.xdut.xcore.xrgc.x0.msky130_fd_pr__nfet_01v8 3e-06\
    m.xdut.xcore.xrgc.x1.msky130_fd_pr__nfet_01v8 4e-06\
    m.xdut.xcore.xrgc.x2.msky130_fd_pr__pfet_01v8 1.2e-05\
    m.xdut.xcore.xrgc.x3.msky130_fd_pr__nfet_01v8 2e-06\
    r.xdut.xcore.xfb.x0.rbody 3e-06 r.xdut.xcore.xfb.x0.rhead 4e-06 rpd 1.41e-06}

test noise-group {3 and 4 in one device give 5} -body {
    rounded [noise::devices {r.a.x2.rbody 3.0 r.a.x2.rhead 4.0} {a.x2}]
} -result {a.x2 5}

test noise-group-apart {devices apart, and an element outside the kit alone} -body {
    rounded [noise::devices {
        m.a.x1.msky130_fd_pr__nfet_01v8 3.0 r.a.x2.rbody 4.0 rpd 2.0 r.a.rplain 1.0
    } {a.x1 a.x2}]
} -result {a.x1 3 a.x2 4 rpd 2 a.rplain 1}

test noise-group-nested {a fixed-width resistor counts to its own instance} -body {
    rounded [noise::devices {r.a.x5.x0.rbody 3.0 r.a.x5.x0.rhead 4.0} {a.x5}]
} -result {a.x5 5}

test noise-group-fingers {two fingers of 3 and 4 give one line of 5} -body {
    set netlist [terminals::parse "$stage\nxla1 a b c d e f 0 la_stage"]
    rounded [noise::group $netlist {
        xla1.x0 3.0 xla1.x1 4.0 xla1.x2 2.0 xla1.x3 1.0 xla1.x4 6.0 rpd 7.0
    }]
} -result {{xla1 M1} 5 {xla1 M2} 2 {xla1 M3} 1 xla1.x4 6 rpd 7}

test noise-group-instances {each instance of a cell keeps its own lines} -body {
    set netlist [terminals::parse [join [list $stage \
        "xla1 a b c d e f 0 la_stage" "xla2 c d g h e f 0 la_stage" \
        "xla3 g h i j e f 0 la_stage"] \n]]
    rounded [noise::group $netlist {
        xla1.x0 1.0 xla2.x0 2.0 xla3.x0 3.0 xla3.x3 4.0
    }]
} -result {{xla1 M1} 1 {xla2 M1} 2 {xla3 M1} 3 {xla3 M3} 4}

test noise-group-missing {a signature device that is gone fails} -body {
    set netlist [terminals::parse "[string map {"nbias vss vss" "nbias tail vss"} $stage]
        xla1 a b c d e f 0 la_stage"]
    noise::group $netlist {xla1.x0 1.0}
} -returnCodes error -result {M3 (nfet, drain tail, gate nbias, source vss) not found in la_stage}

test noise-rank {largest first} -body {
    noise::rank {a 1.0 b 3.0 c 2.0}
} -result {b 3.0 c 2.0 a 1.0}

test noise-rank-reversed {the same values in the other order} -body {
    noise::rank {c 2.0 a 1.0 b 3.0}
} -result {b 3.0 c 2.0 a 1.0}

test noise-rank-ten {ten of twelve} -body {
    set devices {}
    foreach value {5 12 1 7 3 11 9 2 10 4 8 6} {
        lappend devices d$value $value
    }
    dict keys [noise::rank $devices]
} -result {d12 d11 d10 d9 d8 d7 d6 d5 d4 d3}

test noise-rank-few {fewer than ten} -body {
    noise::rank {a 1.0 b 2.0}
} -result {b 2.0 a 1.0}

test noise-main {shares and ranking of a run with known sources} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [folder noise_main]
} -body {
    noise::main
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory noise_main
} -output {ms_na = 50
mp_na = 120
rf_na = 50
mb_na = 20
rank 1: xrgc MP 120.0 nA (72.0 %)
rank 2: xrgc MS 50.0 nA (12.5 %)
rank 3: xfb RF 50.0 nA (12.5 %)
rank 4: xrgc MB 20.0 nA (2.0 %)
rank 5: rpd 14.1 nA (1.0 %)
}

test noise-main-instances {every instance ranked in the run folder} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set dir [folder noise_instances]
    set ::env(SIGNOFF_DIR) $dir
} -body {
    noise::main
    terminals::contents [file join $dir noise_instances.txt]
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory noise_instances
} -output * -match glob -result {rank 1: xrgc.x2 120.0 nA (72.0 %)
rank 2: xfb.x0 50.0 nA (12.5 %)
rank 3: xrgc.x1 40.0 nA (8.0 %)
rank 4: xrgc.x0 30.0 nA (4.5 %)
rank 5: xrgc.x3 20.0 nA (2.0 %)
rank 6: rpd 14.1 nA (1.0 %)
}

test noise-main-sum {sources that do not add up to the total fail} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set dir [folder noise_sum]
    set raw [terminals::contents [file join $run noise_sources.raw]]
    makeFile [string map {" 0\t1.414213562373095e-05" " 0\t2.0e-05"} $raw] \
        noise_sources.raw $dir
    set ::env(SIGNOFF_DIR) $dir
} -body {
    noise::main
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory noise_sum
} -returnCodes error -match glob -result {device noise adds up to 0.5000 *}

test noise-main-missing-device {a share whose device is gone fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set cells [terminals::contents [file join $here cases noise_cells.spice]]
    set ::env(SIGNOFF_DIR) [folder noise_missing [string map {"x pg vdd" "x pgate vdd"} $cells]]
} -body {
    noise::main
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory noise_missing
} -returnCodes error -output {}\
    -result {MP (pfet, drain x, gate pg, source vdd) not found in rgc_input}

test noise-main-no-signature {a cell without its signature devices fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    set ::env(SIGNOFF_DIR) [folder noise_partial \
        [terminals::contents [file join $run cells.spice]]]
} -body {
    noise::main
} -cleanup {
    unset ::env(SIGNOFF_DIR)
    array set ::env $saved
    removeDirectory noise_partial
} -returnCodes error -output {}\
    -result {M1 (nfet, drain x, gate gate, source in, body in) not found in rgc_input}

test noise-main-env {no run folder fails} -setup {
    set saved [array get ::env SIGNOFF_DIR]
    unset -nocomplain ::env(SIGNOFF_DIR)
} -body {
    noise::main
} -cleanup {
    array set ::env $saved
} -returnCodes error -result {SIGNOFF_DIR is not set}

cleanupTests
