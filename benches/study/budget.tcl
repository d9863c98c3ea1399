#!/usr/bin/env tclsh
# ============================================================================
# budget.tcl  Seconds and simulated time of every signoff run
# ============================================================================
# Run from the project root after make signoff:
#   tclsh benches/study/budget.tcl ?FOLDER?
# FOLDER is signoff's output of the configuration (build/signoff/dco). A
# run's seconds and simulated time are the sums of the elapsed time and the
# simulated_ns that its decks printed. signoff writes a run's command file
# before the run gets a core, so file times would count the wait.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Sum of one printed figure over every deck log under a folder
proc printed_sum {folder pattern} {
    set total 0.0
    set found 0
    foreach path [glob -nocomplain -directory $folder -type f *.log */*.log */*/*.log] {
        foreach {- value} [regexp -all -inline -line $pattern [read_text $path]] {
            if {![string is double -strict $value]} {
                error "budget: $path prints '$value' where a number belongs"
            }
            set total [expr {$total + $value}]
            incr found
        }
    }
    if {!$found} {
        error "budget: no deck log under $folder prints it"
    }
    return $total
}

proc simulated {folder} {
    return [printed_sum $folder {^simulated_ns\s*=\s*(\S+)\s*$}]
}

proc run_seconds {folder} {
    return [printed_sum $folder {^Total elapsed time \(seconds\) = (\S+)\s*$}]
}

proc main {folder} {
    if {![file isdirectory [file join $folder spec]]} {
        error "budget: $folder holds no spec runs"
    }
    puts [format "%-12s %-14s %8s %10s %8s" bench run seconds sim_ns s_per_ns]
    set benches {}
    foreach run [lsort [glob -directory [file join $folder spec] -type d */* */*/*]] {
        if {![file exists [file join $run run.log.cmd]] && ![file exists [file join $run command.log.cmd]]} {
            continue
        }
        set parts [file split [string range $run [string length [file join $folder spec]/] end]]
        set bench [lindex $parts 0]
        set seconds [run_seconds $run]
        set ns [simulated $run]
        puts [format "%-12s %-14s %8.0f %10.1f %8.2f" $bench [join [lrange $parts 1 end] /] $seconds \
            $ns [expr {$seconds / $ns}]]
        dict set benches $bench [expr {([dict exists $benches $bench] ? [dict get $benches $bench] : 0) + $seconds}]
    }
    puts ""
    dict for {bench seconds} $benches {
        puts [format "%-12s %6.1f core-minutes" $bench [expr {$seconds / 60.0}]]
    }
    puts ""
    foreach fault [lsort [glob -nocomplain -directory [file join $folder faults] -type d *]] {
        set start [file join $fault patch.log.cmd]
        set built [file join $fault build.log]
        set end [file join $fault run.log]
        if {![file exists $start] || ![file exists $end]} {
            puts [format "fault %-22s not finished" [file tail $fault]]
            continue
        }
        set build [expr {[file exists $built] ? [file mtime $built] - [file mtime $start] : "-"}]
        puts [format "fault %-22s %6d s, of which build %s s" [file tail $fault] \
            [expr {[file mtime $end] - [file mtime $start]}] $build]
    }
}

if {[catch {main [expr {[llength $argv] ? [lindex $argv 0] : "build/signoff/dco"}]} message]} {
    puts stderr $message
    exit 1
}
