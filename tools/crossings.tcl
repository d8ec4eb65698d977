# Block benches at the crossings of the specification's ranges, and their report

source [file join [file dirname [file normalize [info script]]] pool.tcl]

namespace eval crossings {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable benches {ac noise headroom loops tia_loop offset startup eye los driver}

    # crossings at once, each on two cores
    variable jobs 4

    # Each name is the locked corner that a crossing departs from, then what differs.
    # name, process, vdd, temp, res and cap
    variable crossings {
        ss_cold_1v89        ss 1.89 -40 high
        ff_hot_1v71         ff 1.71 125 low
        ff_hot_1v71_rc_high ff 1.71 125 high
        ss_cold_rc_low      ss 1.71 -40 low
        ss_hot_rc_low       ss 1.71 125 low
        ff_cold_rc_high     ff 1.89 -40 high
        ff_hot_rc_high      ff 1.89 125 high
        sf_typical          sf 1.8  27  typical
        fs_typical          fs 1.8  27  typical
    }
}

proc crossings::fail {message} {
    return -code error $message
}

proc crossings::is_number {text} {
    return [regexp {^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$} $text]
}

proc crossings::read_lines {path} {
    if {![file isfile $path]} {
        fail "$path: no such file"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return [split [string trimright $text \n] \n]
}

# Configuration for signoff sim, the locked corners plus the crossings
proc crossings::config {crossings} {
    set lines [list "# written by tools/crossings.tcl" {include = "signoff/oshtia.toml"}]
    foreach {name process vdd temp passives} $crossings {
        lappend lines "" {[[corner]]} "name = \"$name\"" "process = \"$process\"" \
            "vdd = $vdd" "temp = $temp"
        if {$passives ne "typical"} {
            lappend lines "res = \"$passives\"" "cap = \"$passives\""
        }
    }
    return [join $lines \n]\n
}

# Rows of spec/table.md, each a dict of label, limit, worst, unit and status
proc crossings::read_table {path} {
    set columns {Row label Limit limit Worst worst Unit unit Status status}
    set header {}
    set separator 0
    set rows {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\|(.*)\|\s*$} $line -> inner]} {
            fail "$path:$number: not a table line: $line"
        }
        set cells [lmap cell [split $inner |] {string trim $cell}]

        if {$header eq ""} {
            set header $cells
            dict for {title key} $columns {
                if {$title ni $header} {
                    fail "$path:$number: no column $title"
                }
            }
            continue
        }
        if {!$separator} {
            foreach cell $cells {
                if {![regexp {^:?-+:?$} $cell]} {
                    fail "$path:$number: no separator under the header"
                }
            }
            set separator 1
            continue
        }

        if {[llength $cells] != [llength $header]} {
            fail "$path:$number: [llength $cells] cells, the header has [llength $header]"
        }
        set row {}
        dict for {title key} $columns {
            dict set row $key [lindex $cells [lsearch -exact $header $title]]
        }
        lappend rows $row
    }
    if {$header eq ""} {
        fail "$path: no table"
    }
    if {![llength $rows]} {
        fail "$path: no rows"
    }
    return $rows
}

# Figures that a run printed as name = value, in order, repeats kept
proc crossings::read_figures {path} {
    set figures {}
    set number 0
    foreach line [read_lines $path] {
        incr number
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=\s*(.*?)\s*$} $line -> name value]} {
            continue
        }
        if {![is_number $value]} {
            fail "$path:$number: garbled figure: $line"
        }
        lappend figures $name $value
    }
    return $figures
}

# Run folders sort nominal first, then by the value of their parameter
proc crossings::compare_at {a b} {
    set nameA [lindex [split $a =] 0]
    set nameB [lindex [split $b =] 0]
    set valueA [lindex [split $a =] end]
    set valueB [lindex [split $b =] end]
    if {$nameA eq $nameB && [is_number $valueA] && [is_number $valueB]} {
        return [expr {$valueA < $valueB ? -1 : $valueA > $valueB}]
    }
    return [string compare $a $b]
}

# One bench at one crossing: a list of at-label and figures for each run.
# A folder NAME_ipp_1e-05 is the run at ipp=1e-05, and the eye figures come
# from its post.log. A command bench writes command.log in place of run.log.
proc crossings::bench_runs {spec bench name} {
    set folder [file join $spec $bench]
    set found {}
    foreach path [glob -nocomplain -type d -directory $folder $name ${name}_*] {
        set at [string range [file tail $path] [string length $name] end]
        dict set found [regsub {^_(.*)_([^_]+)$} $at {\1=\2}] $path
    }
    if {![dict size $found]} {
        fail "$bench: no run in $folder"
    }

    set runs {}
    foreach at [lsort -command [namespace which compare_at] [dict keys $found]] {
        set path [dict get $found $at]
        set log [file join $path run.log]
        if {![file exists $log] && [file exists [file join $path command.log]]} {
            set log [file join $path command.log]
        }
        set figures [read_figures $log]
        if {[file exists [file join $path post.log]]} {
            lappend figures {*}[read_figures [file join $path post.log]]
        }
        if {![llength $figures]} {
            fail "$bench: no figures in $log"
        }
        lappend runs $at $figures
    }
    return $runs
}

# Repeats of a figure that agree to five digits show once
proc crossings::show {values} {
    set shown {}
    foreach value $values {
        set text [format %.5g $value]
        if {$text ni $shown} {
            lappend shown $text
        }
    }
    return [join $shown ", "]
}

# Bench lines of the signoff output that carry an error, not figures. signoff
# shortens a long line of figures with "and N more".
proc crossings::bench_errors {log name benches} {
    set errors {}
    if {![file isfile $log]} {
        return $errors
    }
    foreach line [read_lines $log] {
        if {[regexp {^(\S+) ([^\s:]+)( [^:]*)?: (.*)$} $line -> bench corner at text]
                && $bench in $benches && $corner eq $name
                && ![regexp {^\w+=\S+(, \w+=\S+)*( and \d+ more)?$} $text]} {
            lappend errors $line
        }
    }
    return $errors
}

proc crossings::last_line {path} {
    if {![file isfile $path]} {
        return "no output"
    }
    set last ""
    foreach line [read_lines $path] {
        if {[string trim $line] ne ""} {
            set last [string trim $line]
        }
    }
    return $last
}

# Everything that the runs under dir left, with every failure found
proc crossings::collect {dir crossings benches} {
    set names {}
    set rows {}
    set cells {}
    set figures {}
    set failures {}
    foreach bench $benches {
        dict set figures $bench {}
    }

    foreach {name process vdd temp passives} $crossings {
        lappend names $name
        set spec [file join $dir $name spec]
        set missed 0
        set broken 0
        set first [llength $failures]

        # rows
        if {[catch {read_table [file join $spec table.md]} table]} {
            lappend failures $name $table
            dict set cells $name {}
            set table {}
            incr broken
        }
        foreach row $table {
            set label [dict get $row label]
            # a row not measured has no unit
            if {![dict exists $rows $label] || [dict get $rows $label unit] eq ""} {
                dict set rows $label [dict filter $row key limit unit]
            }
            dict set cells $name $label [dict filter $row key worst status]
            set status [dict get $row status]
            # a stretch row gates nothing, so its miss leaves the exit status alone
            if {[regexp {^missed( on the schematic)?$} $status]} {
                incr missed
            } elseif {![regexp {^(met|missed)( on the schematic)?( \(stretch\))?$} $status]} {
                lappend failures $name "row \"$label\": $status"
                incr broken
            }
        }

        # figures
        foreach bench $benches {
            if {[catch {bench_runs $spec $bench $name} runs]} {
                lappend failures $name $runs
                incr broken
                continue
            }
            foreach {at values} $runs {
                set grouped {}
                foreach {figure value} $values {
                    set label $figure
                    if {$at ne ""} {
                        append label " ($at)"
                    }
                    dict lappend grouped $label $value
                }
                dict for {label list} $grouped {
                    dict set figures $bench $label $name [show $list]
                }
            }
        }

        # signoff's own account
        foreach line [bench_errors [file join $dir $name.log] $name $benches] {
            lappend failures $name $line
            incr broken
        }

        # exit status, listed ahead of what it caused
        set exit [file join $dir $name.exit]
        set reason ""
        if {![file isfile $exit]} {
            set reason "no exit status of signoff sim"
        } else {
            set code [string trim [join [read_lines $exit]]]
            if {$code ni {0 1}} {
                set reason "signoff sim exited with $code: [last_line [file join $dir $name.log]]"
            } elseif {$code == 1 && !$missed && !$broken} {
                set reason "signoff sim exited with 1, yet no row missed"
            }
        }
        if {$reason ne ""} {
            set failures [linsert $failures $first $name $reason]
        }
    }

    # a row or figure that one crossing has and another lacks
    foreach name $names {
        if {![dict size [dict get $cells $name]]} {
            continue
        }
        foreach label [dict keys $rows] {
            if {![dict exists $cells $name $label]} {
                lappend failures $name "row \"$label\" is not in table.md"
            }
        }
    }
    dict for {bench labels} $figures {
        set ran {}
        dict for {label values} $labels {
            lappend ran {*}[dict keys $values]
        }
        foreach name $names {
            if {$name ni $ran} {
                continue
            }
            foreach label [dict keys $labels] {
                if {![dict exists $labels $label $name]} {
                    lappend failures $name "$bench: no figure $label"
                }
            }
        }
    }

    return [dict create crossings $crossings rows $rows cells $cells \
        figures $figures failures $failures]
}

# Most frequent status, ties to the first in sort order
proc crossings::common_status {statuses} {
    set counts {}
    foreach status $statuses {
        dict incr counts $status
    }
    set best ""
    set most 0
    foreach status [lsort [dict keys $counts]] {
        if {[dict get $counts $status] > $most} {
            set best $status
            set most [dict get $counts $status]
        }
    }
    return $best
}

proc crossings::cell {text} {
    return [string map {| \\|} $text]
}

proc crossings::table_line {cells} {
    return "| [join [lmap cell $cells {cell $cell}] { | }] |"
}

proc crossings::duration {seconds} {
    if {$seconds < 60} {
        return "$seconds s"
    }
    return "[expr {$seconds / 60}] min [expr {$seconds % 60}] s"
}

# The page; info holds date, commit and seconds
proc crossings::report {data info benches} {
    set crossings [dict get $data crossings]
    set rows [dict get $data rows]
    set cells [dict get $data cells]
    set failures [dict get $data failures]
    set names {}
    foreach {name process vdd temp passives} $crossings {
        lappend names $name
    }

    set lines {}
    lappend lines "# Crossings" ""
    lappend lines "Generated by `make crossings` with `tools/crossings.tcl`. Edit the generator\
        and rerun the target rather than editing this page. It was run on [dict get $info date]\
        at commit [dict get $info commit] and took [duration [dict get $info seconds]]." ""
    set list "[join [lrange $benches 0 end-1] {, }] and [lindex $benches end]"
    lappend lines "CI judges the five locked corners only. Before those count as closed, the\
        short benches of every block run once at the crossings that the specification's ranges\
        allow (supply, temperature, process, and the resistor and capacitor corners), and this\
        page records them. Each crossing is one `signoff sim` call with the benches $list,\
        so every row is judged at that crossing alone, including the rows that the limits hold\
        to tt. The offset bench runs nominal only (`--samples 0`), so the offset row, which\
        needs mismatch samples, is not judged. The eye runs at 10 and 500 uApp. mb_sweep,\
        res_noise and the model are not run." ""
    lappend lines "Each crossing is named after the locked corner that it departs from,\
        followed by what differs." ""

    lappend lines [table_line {Crossing Process Supply Temperature {R and C}}]
    lappend lines [table_line {--- --- --- --- ---}]
    foreach {name process vdd temp passives} $crossings {
        lappend lines [table_line [list $name $process "$vdd V" "$temp C" $passives]]
    }
    lappend lines ""

    # rows
    set statuses {}
    foreach name $names {
        foreach row [dict values [dict get $cells $name]] {
            lappend statuses [regsub { \(stretch\)$} [dict get $row status] ""]
        }
    }
    set common [common_status $statuses]
    set stretch "$common (stretch)"

    lappend lines "## Rows" ""
    set misses {}
    dict for {label row} $rows {
        foreach name $names {
            if {[dict exists $cells $name $label]
                    && [string match missed* [dict get $cells $name $label status]]} {
                set figure [string trim "[dict get $cells $name $label worst] [dict get $row unit]"]
                dict lappend misses $label "$figure at $name"
            }
        }
    }
    if {[dict size $misses]} {
        lappend lines "Rows missed at a crossing, with the worst figure of each:" ""
        dict for {label list} $misses {
            lappend lines "- $label ([dict get $rows $label limit]): [join $list {, }]"
        }
        lappend lines ""
    } else {
        lappend lines "No row was missed at any crossing." ""
    }
    lappend lines "Each cell holds the worst figure at that crossing and its status as signoff\
        printed it. Where no status is given, it is \"$common\", or \"$stretch\" on a stretch\
        row." ""

    lappend lines [table_line [list Row Limit Unit {*}$names]]
    lappend lines [table_line [lrepeat [expr {[llength $names] + 3}] ---]]
    dict for {label row} $rows {
        set line [list $label [dict get $row limit] [dict get $row unit]]
        foreach name $names {
            if {![dict size [dict get $cells $name]]} {
                lappend line "**no table**"
            } elseif {![dict exists $cells $name $label]} {
                lappend line "**absent**"
            } else {
                set worst [dict get $cells $name $label worst]
                set status [dict get $cells $name $label status]
                if {$worst eq ""} {
                    lappend line "**$status**"
                } elseif {$status in [list $common $stretch]} {
                    lappend line $worst
                } elseif {[string match met* $status]} {
                    lappend line "$worst, $status"
                } else {
                    lappend line "**$worst, $status**"
                }
            }
        }
        lappend lines [table_line $line]
    }
    lappend lines ""

    # failures
    lappend lines "## Failures" ""
    if {[llength $failures]} {
        lappend lines "These runs could not give a result, so `make crossings` exited non-zero:" ""
        foreach {name reason} $failures {
            lappend lines "- $name: $reason"
        }
    } else {
        lappend lines "Every bench ran at every crossing and printed its figures."
    }
    lappend lines ""

    # figures
    lappend lines "## Figures" ""
    lappend lines "Figures as each run printed them (run.log, and post.log for the eye), to five\
        digits. A figure printed twice with different values shows both." ""
    dict for {bench labels} [dict get $data figures] {
        lappend lines "### $bench" ""
        lappend lines [table_line [list Figure {*}$names]]
        lappend lines [table_line [lrepeat [expr {[llength $names] + 1}] ---]]
        dict for {label values} $labels {
            set line [list $label]
            foreach name $names {
                if {[dict exists $values $name]} {
                    lappend line [dict get $values $name]
                } else {
                    lappend line "**none**"
                }
            }
            lappend lines [table_line $line]
        }
        lappend lines ""
    }
    return [join $lines \n]
}

proc crossings::commit {doc} {
    variable root
    set commit [exec git -C $root rev-parse --short HEAD]
    set changes [exec git -C $root status --porcelain -- . ":!$doc"]
    if {$changes ne ""} {
        append commit " with uncommitted changes"
    }
    return $commit
}

proc crossings::write {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc crossings::run {build doc} {
    variable root
    variable benches
    variable crossings
    cd $root

    set info [dict create date [clock format [clock seconds] -format %Y-%m-%d] \
        commit [commit $doc]]
    set config [file join $build crossings.toml]
    write $config [config $crossings]

    variable jobs
    set start [clock seconds]
    set list {}
    foreach {name process vdd temp passives} $crossings {
        file delete -force [file join $build $name] [file join $build $name.log] \
            [file join $build $name.exit]
        lappend list $name $root [file join $build $name.log] \
            [list signoff sim $config {*}$benches --corner $name --samples 0 -j 2 \
                --out [file join $build $name]]
    }
    set codes [long::pool $list $jobs]
    foreach {name process vdd temp passives} $crossings {
        write [file join $build $name.exit] [dict get $codes $name]\n
        puts "$name: signoff sim exited with [dict get $codes $name]"
    }
    dict set info seconds [expr {[clock seconds] - $start}]

    set data [collect $build $crossings $benches]
    write $doc [report $data $info $benches]\n
    set failures [dict get $data failures]
    foreach {name reason} $failures {
        puts "failure at $name: $reason"
    }
    puts "wrote $doc, [expr {[llength $failures] / 2}] failures"
    return [expr {[llength $failures] / 2}]
}

proc crossings::main {arguments} {
    if {[llength $arguments] != 2} {
        fail "usage: tclsh tools/crossings.tcl BUILD DOC"
    }
    return [run {*}$arguments]
}

if {[info exists ::argv0]
        && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $::argv} failures]} {
        puts stderr "crossings: $failures"
        exit 1
    }
    exit [expr {$failures > 0}]
}
