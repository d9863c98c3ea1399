#!/usr/bin/env tclsh
# ============================================================================
# post.tcl  Figures of a DCO bench run from its log
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib bench.tcl]
source [file join $root lib model.tcl]

if {[llength $argv] != 1} {
    puts stderr "usage: post.tcl BENCH"
    exit 2
}
set bench [lindex $argv 0]

if {[catch {
    if {![info exists ::env(SIGNOFF_DIR)]} {
        error "SIGNOFF_DIR is not set"
    }
    set description [file join $root build dco bench $bench.steps]
    set channel [open $description]
    set steps [read $channel]
    close $channel
    set channel [open [file join $::env(SIGNOFF_DIR) run.log]]
    set text [read $channel]
    close $channel
    set lines [::bench::figures $steps $text]

    # Prediction rows, from the corner that signoff names
    if {$bench in {range fine}} {
        if {![info exists ::env(SIGNOFF_CORNER)] || $::env(SIGNOFF_CORNER) eq ""} {
            error "SIGNOFF_CORNER is not set, so the prediction has no corner"
        }
        set prediction [::model::read_prediction [file join $root build dco predict.tcl] $::env(SIGNOFF_CORNER)]
        lappend lines {*}[::bench::prediction_figures $steps $text $prediction]
    }
    puts [join $lines \n]
} message]} {
    puts stderr "post: $bench: $message"
    exit 1
}
