# Crossings report from fake signoff runs

package require tcltest 2.5
namespace import ::tcltest::*
configure {*}$argv

set root [file dirname [file dirname [file normalize [info script]]]]
set cases [file join $root tests cases]
source [file join $root tools crossings.tcl]

set pair {fast ff 1.89 125 low slow ss 1.71 -40 high}
set benches {ac eye}
set info {date 2026-01-02 commit 0123abc seconds 75}

# Copy of the good runs that a test may damage
proc runs {} {
    set copy [file join [temporaryDirectory] runs]
    file delete -force $copy
    file copy [file join $::cases crossings] $copy
    return $copy
}

proc collect {dir} {
    return [crossings::collect $dir $::pair $::benches]
}

proc failures {dir} {
    return [dict get [collect $dir] failures]
}

# Lines of a page section from its heading up to the next one
proc section {page heading} {
    set lines [split $page \n]
    set start [lsearch -exact $lines $heading]
    set end [lsearch -start [expr {$start + 1}] -regexp $lines {^#}]
    if {$end < 0} {
        set end [llength $lines]
    }
    return [lrange $lines $start [expr {$end - 1}]]
}

proc table_lines {page} {
    return [lsearch -all -inline -regexp [section $page "## Rows"] {^\| }]
}

# configuration
test config-corners {one high and one typical crossing} -body {
    crossings::config {hot_high ss 1.71 125 high typical sf 1.8 27 typical}
} -result {# written by tools/crossings.tcl
include = "signoff/oshtia.toml"

[[corner]]
name = "hot_high"
process = "ss"
vdd = 1.71
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "typical"
process = "sf"
vdd = 1.8
temp = 27
}

test config-every-crossing {nine crossings, each named once} -body {
    set text [crossings::config $crossings::crossings]
    list [regexp -all {\[\[corner\]\]} $text] [regexp -all {res = "low"} $text] \
        [regexp -all {temp = -40} $text]
} -result {9 3 3}

# reading
test figures-known {repeats kept in order, ngspice lines passed over} -body {
    crossings::read_figures [file join $cases crossings fast spec ac fast run.log]
} -result {z50_dbohm 6.480012e+01 bw_hz 5.540000e+08 z50_dbohm 64.8001 bw_mhz 554 margin_mv -6.991}

test figures-garbled {a figure that is no number fails} -body {
    crossings::read_figures [file join $cases crossings_garbled.log]
} -returnCodes error -match glob -result {*:3: garbled figure: bw_mhz = 5.54x2}

test figures-missing {a missing run.log fails} -body {
    crossings::read_figures [file join $cases crossings nowhere run.log]
} -returnCodes error -match glob -result {*run.log: no such file}

test table-known {rows and their columns} -body {
    lindex [crossings::read_table [file join $cases crossings fast spec table.md]] 3
} -result {label Margin limit {at least 50} worst -6.991 unit mV status {missed on the schematic}}

test table-order {rows stay in the order of the file} -body {
    lmap row [crossings::read_table [file join $cases crossings_reversed.md]] {dict get $row label}
} -result {Jitter Margin Bandwidth {Gain at 50 MHz}}

test table-unparsed {a line outside the table fails} -body {
    crossings::read_table [file join $cases crossings_unparsed.md]
} -returnCodes error -match glob -result {*:4: not a table line: Bandwidth*}

test table-no-status {a table without a Status column fails} -body {
    crossings::read_table [file join $cases crossings_no_status.md]
} -returnCodes error -match glob -result {*:1: no column Status}

test table-missing {a missing table.md fails} -body {
    crossings::read_table [file join $cases crossings nowhere table.md]
} -returnCodes error -match glob -result {*table.md: no such file}

# ranks
test at-order-up {10 uA before 500 uA} -body {
    lsort -command crossings::compare_at {ipp=1e-05 ipp=0.0005 {}}
} -result {{} ipp=1e-05 ipp=0.0005}

test at-order-down {10 uA before 500 uA, other order in} -body {
    lsort -command crossings::compare_at {ipp=0.0005 {} ipp=1e-05}
} -result {{} ipp=1e-05 ipp=0.0005}

test common-first {most frequent status, rare one first} -body {
    crossings::common_status {missed met met}
} -result met

test common-last {most frequent status, rare one last} -body {
    crossings::common_status {missed missed met}
} -result missed

test show-repeats {equal repeats once, unequal ones all} -body {
    list [crossings::show {6.480012e+01 64.8001}] [crossings::show {-82.757 -83.864}]
} -result {64.8 {-82.757, -83.864}}

# good runs
test good-no-failures {the good runs have no failure} -body {
    failures [file join $cases crossings]
} -result {}

test good-rows {rows table, in file order, miss marked} -body {
    join [table_lines [crossings::report [collect [file join $cases crossings]] $info $benches]] \n
} -result {| Row | Limit | Unit | fast | slow |
| --- | --- | --- | --- | --- |
| Gain at 50 MHz | at least 60 | dBohm | 64.8 | 67.1 |
| Bandwidth | at least 350 | MHz | 554 | 702 |
| Bandwidth, stretch | at least 600 | MHz | **554, missed on the schematic (stretch)** | 702 |
| Margin | at least 50 | mV | **-6.991, missed on the schematic** | 64 |
| Jitter | at most 0.2 | UI | 0.047 | 0.069 |}

test good-misses {the miss is listed with its figure} -body {
    set page [crossings::report [collect [file join $cases crossings]] $info $benches]
    lsearch -all -inline [section $page "## Rows"] "- *"
} -result {{- Bandwidth, stretch (at least 600): 554 MHz at fast} {- Margin (at least 50): -6.991 mV at fast}}

test good-status-note {the status left out of the cells is named} -body {
    set page [crossings::report [collect [file join $cases crossings]] $info $benches]
    lsearch -inline [section $page "## Rows"] "Each cell*"
} -result {Each cell holds the worst figure at that crossing and its status as signoff printed it. Where no status is given, it is "met on the schematic", or "met on the schematic (stretch)" on a stretch row.}

test good-figures {figures of both runs of the eye, 10 uA first} -body {
    set page [crossings::report [collect [file join $cases crossings]] $info $benches]
    join [lrange [section $page "### eye"] 2 end-1] \n
} -result {| Figure | fast | slow |
| --- | --- | --- |
| errors (ipp=1e-05) | 0 | 0 |
| ddj_ui (ipp=1e-05) | 0.021 | 0.03 |
| errors (ipp=0.0005) | 0 | 0 |
| ddj_ui (ipp=0.0005) | 0.047 | 0.069 |}

test good-ac-figures {repeated figure once, every crossing} -body {
    set page [crossings::report [collect [file join $cases crossings]] $info $benches]
    lrange [section $page "### ac"] 4 5
} -result {{| z50_dbohm | 64.8 | 67.1 |} {| bw_hz | 5.54e+08 | 7.02e+08 |}}

test good-header {generated, with command, generator, date and commit} -body {
    set page [crossings::report [collect [file join $cases crossings]] $info $benches]
    set second [lindex [split $page \n] 2]
    list [string match "Generated by `make crossings` with `tools/crossings.tcl`*" $second] \
        [string match "*on 2026-01-02 at commit 0123abc and took 1 min 15 s.*" $second]
} -result {1 1}

# broken runs
test broken-no-table {a missing table.md is a failure, the page still written} -body {
    set dir [runs]
    file delete [file join $dir fast spec table.md]
    set data [collect $dir]
    list [dict get $data failures] \
        [lindex [table_lines [crossings::report $data $info $benches]] 2]
} -match glob -result {{fast {*fast/spec/table.md: no such file}} {| Gain at 50 MHz | at least 60 | dBohm | **no table** | 67.1 |}}

test command-log {a command bench's command.log serves as its run.log} -body {
    set dir [runs]
    set folder [file join $dir fast spec ac fast]
    set before [crossings::bench_runs [file join $dir fast spec] ac fast]
    file rename [file join $folder run.log] [file join $folder command.log]
    expr {[crossings::bench_runs [file join $dir fast spec] ac fast] eq $before}
} -result 1

test command-log-missing {no run.log and no command.log fails} -body {
    set dir [runs]
    file delete [file join $dir fast spec ac fast run.log]
    crossings::bench_runs [file join $dir fast spec] ac fast
} -returnCodes error -match glob -result {*fast/spec/ac/fast/run.log: no such file}

test broken-no-run-log {a missing run.log is a failure} -body {
    set dir [runs]
    file delete [file join $dir slow spec ac slow run.log]
    failures $dir
} -match glob -result {slow {*slow/spec/ac/slow/run.log: no such file}}

test broken-no-run {a bench with no run folder is a failure} -body {
    set dir [runs]
    file delete -force [file join $dir slow spec eye]
    failures $dir
} -match glob -result {slow {eye: no run in *}}

test broken-garbled {a garbled figure is a failure} -body {
    set dir [runs]
    file copy -force [file join $cases crossings_garbled.log] [file join $dir fast spec ac fast run.log]
    failures $dir
} -match glob -result {fast {*:3: garbled figure: bw_mhz = 5.54x2}}

test broken-figure-missing {a figure that one crossing lacks is a failure} -body {
    set dir [runs]
    file copy -force [file join $cases crossings_short.log] [file join $dir slow spec ac slow run.log]
    set data [collect $dir]
    list [dict get $data failures] [dict get $data figures ac bw_mhz]
} -result {{slow {ac: no figure bw_hz} slow {ac: no figure bw_mhz}} {fast 554}}

test broken-not-measured {a row not measured is a failure with its reason} -body {
    set dir [runs]
    file copy -force [file join $cases crossings_not_measured.md] [file join $dir fast spec table.md]
    file copy -force [file join $cases crossings_error.log] [file join $dir fast.log]
    set data [collect $dir]
    list [dict get $data failures] \
        [lindex [table_lines [crossings::report $data $info $benches]] 3]
} -result {{fast {row "Bandwidth": not measured} fast {row "Bandwidth, stretch": not measured} fast {ac fast: ngspice: meas_nonsense: no such command available in ngspice; see build/crossings/fast/spec/ac/fast/run.log}} {| Bandwidth | at least 350 | MHz | **not measured** | 702 |}}

test figures-shortened {a line of figures that signoff shortened is no failure} -body {
    set dir [runs]
    set log [file join $dir slow.log]
    set channel [open $log r]
    set text [read $channel]
    close $channel
    set channel [open $log w]
    puts -nonewline $channel [string map {"margin_mv=64\n" "margin_mv=64 and 6 more\n"} $text]
    close $channel
    failures $dir
} -result {}

test broken-shortened {an error line that ends like a shortened one is still a failure} -body {
    set dir [runs]
    set channel [open [file join $dir slow.log] a]
    puts $channel "ac slow: ngspice: Error: no such vector and 6 more"
    close $channel
    failures $dir
} -result {slow {ac slow: ngspice: Error: no such vector and 6 more}}

test broken-row-absent {a row that one crossing lacks is a failure} -body {
    set dir [runs]
    set channel [open [file join $dir slow spec table.md] r]
    set lines [lrange [split [read $channel] \n] 0 5]
    close $channel
    set channel [open [file join $dir slow spec table.md] w]
    puts $channel [join $lines \n]
    close $channel
    failures $dir
} -result {slow {row "Jitter" is not in table.md}}

test broken-exit {signoff ending in error is a failure with its last line} -body {
    set dir [runs]
    crossings::write [file join $dir slow.exit] 2\n
    failures $dir
} -result {slow {signoff sim exited with 2: Not a sign-off. Schematic of bias and 1 more; runs in build/crossings/slow/spec}}

test broken-exit-first {the exit status is listed ahead of what it caused} -body {
    set dir [runs]
    crossings::write [file join $dir slow.exit] 2\n
    file delete [file join $dir slow spec table.md]
    failures $dir
} -match glob -result {slow {signoff sim exited with 2: *} slow {*slow/spec/table.md: no such file}}

test broken-exit-no-miss {exit 1 with every row met is a failure} -body {
    set dir [runs]
    crossings::write [file join $dir slow.exit] 1\n
    failures $dir
} -result {slow {signoff sim exited with 1, yet no row missed}}

test broken-exit-stretch {exit 1 with only a stretch row missed is a failure} -body {
    set dir [runs]
    file copy -force [file join $cases crossings_stretch_only.md] [file join $dir fast spec table.md]
    failures $dir
} -result {fast {signoff sim exited with 1, yet no row missed}}

test broken-no-exit {no exit status is a failure} -body {
    set dir [runs]
    file delete [file join $dir fast.exit]
    failures $dir
} -result {fast {no exit status of signoff sim}}

test broken-page {failures are listed on the page} -body {
    set dir [runs]
    file delete [file join $dir fast.exit]
    section [crossings::report [collect $dir] $info $benches] "## Failures"
} -result {{## Failures} {} {These runs could not give a result, so `make crossings` exited non-zero:} {} {- fast: no exit status of signoff sim} {}}

test no-signoff {signoff missing from the path stops the runs} -setup {
    set path $::env(PATH)
    set ::env(PATH) [file join [temporaryDirectory] empty]
} -body {
    set dir [file join [temporaryDirectory] nosignoff]
    file mkdir $dir
    list [catch {long::pool [list fast $dir [file join $dir fast.log] \
        [list signoff sim [file join $dir crossings.toml] --corner fast]] 2} message] $message
} -cleanup {
    set ::env(PATH) $path
} -match glob -result {1 {couldn't execute "signoff"*}}

test usage {wrong arguments fail} -body {
    crossings::main {build/crossings}
} -returnCodes error -result {usage: tclsh tools/crossings.tcl BUILD DOC}

file delete -force [file join [temporaryDirectory] runs] [file join [temporaryDirectory] nosignoff]
cleanupTests
