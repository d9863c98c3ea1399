#!/usr/bin/env tclsh
# ============================================================================
# power.tcl  Supply current at the code nearest 810 MHz
# ============================================================================

set root [file dirname [file dirname [file normalize [info script]]]]
source [file join $root lib bench.tcl]

if {[catch {
    foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST} {
        if {![info exists ::env($name)]} {
            error "$name is not set"
        }
    }
    set channel [open [file join $root build dco bench power.steps]]
    set description [read $channel]
    close $channel
    puts [join [::bench::power [dict get $description shape] $::env(SIGNOFF_DIR) \
        [file join $root build dco dco_decoder.v] $::env(SIGNOFF_HEADER) $::env(SIGNOFF_NETLIST) \
        [dict get $description driver_ohm]] \n]
} message]} {
    puts stderr "power: $message"
    exit 1
}
