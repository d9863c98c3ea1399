#!/usr/bin/env tclsh
# ============================================================================
# fine.tcl  Fine bench at the step limit of the corner that signoff names
# ============================================================================
# Usage: tclsh benches/fine.tcl fine|fine_tap_1. The step limit of each
# corner is in benches/limits.tcl, so the bench is a command and not a deck:
# a deck does not see the corner's name.

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib bench.tcl]
source [file join $root lib model.tcl]

if {[llength $argv] != 1 || [lindex $argv 0] ni {fine fine_tap_1}} {
    puts stderr "usage: fine.tcl fine|fine_tap_1"
    exit 2
}
set bench [lindex $argv 0]

if {[catch {
    set lines [::bench::run_command $bench $root]
    if {$bench eq "fine"} {
        set steps [::bench::read_text [file join $root build dco bench fine.steps]]
        set text [::bench::read_text [file join $::env(SIGNOFF_DIR) fine.log]]
        set prediction [::model::read_prediction [file join $root build dco predict.tcl] $::env(SIGNOFF_CORNER)]
        lappend lines {*}[::bench::prediction_figures $steps $text $prediction]
    }
    puts [join $lines \n]
} message]} {
    puts stderr "fine: $bench: $message"
    exit 1
}
