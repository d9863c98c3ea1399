#!/usr/bin/env tclsh
# ============================================================================
# post.tcl  Figures of a DCO bench run from its log
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib bench.tcl]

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
    puts [join [::bench::figures $steps $text] \n]
} message]} {
    puts stderr "post: $bench: $message"
    exit 1
}
