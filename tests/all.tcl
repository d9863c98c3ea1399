# ============================================================================
# all.tcl  Runs every tcltest suite of temring
# ============================================================================
# Tests named in tests/misses are known failures: they still run and are
# counted, but do not fail the run.

package require tcltest 2.5

set here [file dirname [file normalize [info script]]]
set misses {}
if {[file exists [file join $here misses]]} {
    set channel [open [file join $here misses]]
    foreach line [split [read $channel] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend misses [lindex $line 0]
        }
    }
    close $channel
}

set passed 0
set failed 0
set unlisted {}
foreach file [lsort [glob -directory $here *.test]] {
    catch {exec [info nameofexecutable] $file 2>@1} log
    puts $log
    set counted 0
    foreach line [split $log \n] {
        if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $line -> total pass skip fail]} {
            incr passed $pass
            incr failed $fail
            set counted 1
            if {$skip > 0} {
                puts "all.tcl: [file tail $file] skipped $skip tests"
                incr failed $skip
                lappend unlisted [file tail $file]
            }
        }
        if {[regexp {^==== (\S+) .*FAILED} $line -> name]} {
            if {$name ni $misses} {
                lappend unlisted $name
            }
        }
    }
    if {!$counted} {
        puts "all.tcl: [file tail $file] printed no totals"
        incr failed
        lappend unlisted [file tail $file]
    }
}

if {[llength $misses]} {
    puts "listed misses: [join $misses {, }]"
}
if {[llength $unlisted]} {
    puts "unlisted failures: [join $unlisted {, }]"
}
puts "$passed passed, $failed failed"
exit [expr {[llength $unlisted] > 0}]
