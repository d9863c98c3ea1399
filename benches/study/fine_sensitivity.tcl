#!/usr/bin/env tclsh
# ============================================================================
# fine_sensitivity.tcl  Loop sensitivity of the fine node, held
# ============================================================================
# Run from the project root after make extracted:
#   tclsh benches/study/fine_sensitivity.tcl ?-corner NAME? ?-workers N? ?-guess SECONDS?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root lib spec.tcl]
source [file join $root lib characterise.tcl]
source [file join $root benches study held.tcl]

namespace eval ::study {
    variable folder  build/study/fine_sensitivity
    variable settle  1e-9

    # A single step is about 2 ps, so the runs take 1 ps steps
    variable step    1e-12

    # Periods measured after the start-up edges have died out
    variable first   4
    variable periods 3

    # Runs at tap 0: {name mid_on loads_on extra_ff}
    variable runs {
        mid0_drawn  0 {}   0
        mid0_cap    0 {}   1
        mid0_load   0 {30} 0
        top_drawn   1 {}   0
        top_cap     1 {}   1
        top_load    1 {30} 0
    }
}

# Tap 0 held from time zero with every mid unit off or on and the listed
# fine loads on; en rises after settle and launches one edge
proc ::study::deck {corner text mid loads extra} {
    variable step
    variable settle
    variable first
    variable periods
    set pins [pins $text]
    set lines [::characterise::header "fine sensitivity study, mid [expr {$mid ? "top" : 0}], loads on: $loads, extra $extra fF" $corner]
    lappend lines $text ""
    foreach pin $pins {
        switch -glob -- $pin {
            en      { lappend lines [format "Ven en 0 pwl(0 0 %g 0 %g {supply})" $settle [expr {$settle + 10e-12}]] }
            tap_0   { lappend lines "V$pin $pin 0 {supply}" }
            tap_*   { lappend lines "V$pin $pin 0 0" }
            mid_*   { lappend lines "V$pin $pin 0 [expr {$mid ? "{supply}" : 0}]" }
            fine_*  { lappend lines "V$pin $pin 0 [expr {[string range $pin 5 end] in $loads ? "{supply}" : 0}]" }
        }
    }
    lappend lines "Xdco [join $pins] dco"
    if {$extra > 0} {
        lappend lines "Cextra xdco.fine 0 ${extra}f"
    }
    set half [expr {[dict get $corner vdd] / 2.0}]
    set measures {}
    for {set index 0} {$index < $periods} {incr index} {
        set edge [expr {$first + $index}]
        lappend measures "meas tran m$index trig v(xdco.fine) val=$half rise=$edge targ v(xdco.fine) val=$half rise=[expr {$edge + 1}]"
    }
    set stop [expr {$settle + ($first + $periods + 1) * [dict get $corner period_guess]}]
    return [::characterise::control $lines $stop $measures $step]
}

proc ::study::main {words} {
    variable folder
    variable periods
    variable runs
    set setup [setup $words [dict create -corner tt -workers 6 -guess 2.5e-9] \
        "fine_sensitivity.tcl ?-corner NAME? ?-workers N? ?-guess SECONDS?"]
    dict with setup {}

    set jobs {}
    foreach {run mid loads extra} $runs {
        set figures {}
        for {set index 0} {$index < $periods} {incr index} {
            dict set figures m$index [list [list run $run period $index] period_ps 1e12]
        }
        lappend jobs [dict create name $run corner $name deck [deck $corner $text $mid $loads $extra] figures $figures]
    }

    # A run that fails is reported, and the pool of the runner still holds
    # the runs that finished, so they print
    if {[catch {::characterise::run $jobs $folder [dict get $options -workers]} done]} {
        if {![info exists ::characterise::pool]} {
            error $done
        }
        puts stderr "study: $done"
        set done [dict get $::characterise::pool done]
    }
    set periods_of {}
    foreach job $done {
        set values [lmap record [dict get $job records] {lindex $record end}]
        dict set periods_of [dict get $job name] [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
    }

    puts [format "%-12s %12s" run period_ps]
    dict for {run period} $periods_of {
        puts [format "%-12s %12.3f" $run $period]
    }
    foreach code {mid0 top} {
        if {[dict exists $periods_of ${code}_drawn] && [dict exists $periods_of ${code}_cap]} {
            puts [format "%-5s sensitivity %.3f ps per fF" $code \
                [expr {[dict get $periods_of ${code}_cap] - [dict get $periods_of ${code}_drawn]}]]
        }
        if {[dict exists $periods_of ${code}_drawn] && [dict exists $periods_of ${code}_load]} {
            puts [format "%-5s one load on  %.3f ps" $code \
                [expr {[dict get $periods_of ${code}_load] - [dict get $periods_of ${code}_drawn]}]]
        }
    }
}

if {[catch {::study::main $argv} message]} {
    puts stderr "fine_sensitivity: $message"
    exit 1
}
