#!/usr/bin/env tclsh
# ============================================================================
# loop_wiring.tcl  Highest code against loop-net wiring, held
# ============================================================================
# Run from the project root after make extracted fits:
#   tclsh benches/study/loop_wiring.tcl ?-corner NAME? ?-scales LIST? ?-workers N?

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root lib spec.tcl]
source [file join $root lib characterise.tcl]
source [file join $root benches study held.tcl]
source [file join $root lib wires.tcl]

namespace eval ::study {
    variable loop     {fine r_0 mid mid_b mid_c}
    variable folder   build/study/loop_wiring
    variable step     5e-12
    variable settle   1e-9

    # Periods measured after the start-up edges have died out
    variable first    4
    variable periods  3
}

# ----------------------------------------------------------------------------
# Netlist with the loop-net capacitors scaled
# ----------------------------------------------------------------------------

# Text of the extracted block with every capacitor that touches a loop net
# scaled by FACTOR, and the loop capacitance before scaling in fF
proc ::study::scaled {text factor} {
    variable loop
    set lines {}
    set total 0.0
    foreach line [split $text \n] {
        if {[regexp {^(C\S*)\s+(\S+)\s+(\S+)\s+(\S+)(.*)$} $line -> name a b value rest]} {
            if {$a in $loop || $b in $loop} {
                set farads [expr {[::wires::femtofarads $value] * 1e-15}]
                set total [expr {$total + $farads * 1e15}]
                set line [format "%s %s %s %.6g%s" $name $a $b [expr {$farads * $factor}] $rest]
            }
        }
        lappend lines $line
    }
    if {$total <= 0} {
        error "study: no capacitor of the extracted block touches [join $loop {, }]"
    }
    return [list [join $lines \n] $total]
}

# ----------------------------------------------------------------------------
# Deck of the highest code, held from time zero
# ----------------------------------------------------------------------------
# Tap 0, every mid unit on and every fine load off. en rises after settle,
# which launches one edge from the static ring.

proc ::study::deck {corner factor text} {
    variable step
    variable settle
    variable first
    variable periods
    set pins [pins $text]
    set lines [::characterise::header "loop wiring study, loop capacitors times $factor" $corner]
    lappend lines $text ""
    foreach pin $pins {
        switch -glob -- $pin {
            en      { lappend lines [format "Ven en 0 pwl(0 0 %g 0 %g {supply})" $settle [expr {$settle + 10e-12}]] }
            tap_0   -
            mid_*   { lappend lines "V$pin $pin 0 {supply}" }
            tap_*   -
            fine_*  { lappend lines "V$pin $pin 0 0" }
        }
    }
    lappend lines "Xdco [join $pins] dco"
    set half [expr {[dict get $corner vdd] / 2.0}]
    set measures {}
    for {set index 0} {$index < $periods} {incr index} {
        set edge [expr {$first + $index}]
        lappend measures "meas tran m$index trig v(xdco.fine) val=$half rise=$edge targ v(xdco.fine) val=$half rise=[expr {$edge + 1}]"
    }
    set stop [expr {$settle + ($first + $periods + 1) * [dict get $corner period_guess]}]
    return [::characterise::control $lines $stop $measures $step]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc ::study::main {words} {
    variable folder
    variable periods
    set setup [setup $words [dict create -corner ss_cold -scales {1.0 0.5 0.0} -workers 3 -guess 2.2e-9] \
        "loop_wiring.tcl ?-corner NAME? ?-scales LIST? ?-workers N? ?-guess SECONDS?"]
    dict with setup {}

    set jobs {}
    set loop_ff {}
    foreach factor [dict get $options -scales] {
        lassign [scaled $text $factor] deck_text total
        set figures {}
        for {set index 0} {$index < $periods} {incr index} {
            dict set figures m$index [list [list scale $factor period $index] period_ps 1e12]
        }
        lappend jobs [dict create name scale_$factor corner $name deck [deck $corner $factor $deck_text] \
            figures $figures]
        dict set loop_ff $factor [expr {$total * $factor}]
    }
    set done [::characterise::run $jobs $folder [dict get $options -workers]]

    set rows {}
    foreach job $done {
        set values [lmap record [dict get $job records] {lindex $record end}]
        set factor [string range [dict get $job name] 6 end]
        set mean [expr {[tcl::mathop::+ {*}$values] / [llength $values]}]
        set spread [expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}]
        lappend rows [list $factor [dict get $loop_ff $factor] $mean $spread]
    }
    puts [format "%-8s %10s %12s %12s" scale loop_ff period_ps spread_ps]
    foreach row [lsort -real -decreasing -index 0 $rows] {
        puts [format "%-8s %10.1f %12.1f %12.2f" {*}$row]
    }
}

if {[catch {::study::main $argv} message]} {
    puts stderr "loop_wiring: $message"
    exit 1
}
