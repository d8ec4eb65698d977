# Runs every tests/*.test, each in its own tclsh

set here [file dirname [file normalize [info script]]]
set passed 0
set failed 0
set skipped 0
set misses {}

foreach file [lsort [glob -directory $here *.test]] {
    set summary 0
    set pipe [open |[list [info nameofexecutable] $file \
        -verbose {body error skip} {*}$argv 2>@1] r]
    while {[gets $pipe line] >= 0} {
        if {[regexp {^\S+:\tTotal\t\d+\tPassed\t(\d+)\tSkipped\t(\d+)\tFailed\t(\d+)} \
                $line -> filePassed fileSkipped fileFailed]} {
            incr passed $filePassed
            incr skipped $fileSkipped
            incr failed $fileFailed
            set summary 1
            puts $line
        } elseif {[regexp {^\+\+\+\+ (\S+) SKIPPED: knownMiss$} $line -> name]} {
            lappend misses $name
        } elseif {![string match "++++ *SKIPPED:*" $line]} {
            puts $line
        }
    }

    # a file that dies counts as one failure
    if {[catch {close $pipe} message]} {
        puts "[file tail $file]: $message"
        incr failed
    } elseif {!$summary} {
        puts "[file tail $file]: no summary line"
        incr failed
    }
}

if {[llength $misses]} {
    puts "known misses: [join $misses]"
}
set line "tcltest: $passed passed, $failed failed"
if {$skipped} {
    append line ", $skipped skipped"
}
puts $line
exit [expr {$failed > 0}]
