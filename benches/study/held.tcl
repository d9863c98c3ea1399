# ============================================================================
# held.tcl  Options, corner and netlist of the held studies
# ============================================================================

namespace eval ::study {
    variable netlist build/extracted/dco.spice
}

# Pins of the dco subcircuit, continuation lines joined
proc ::study::pins {text} {
    variable netlist
    regsub -all {\n\+} $text { } joined
    if {![regexp -line {^\.subckt\s+dco\s+(.*)$} $joined -> pins]} {
        error "study: $netlist holds no .subckt dco"
    }
    return $pins
}

# Options over DEFAULTS, the corner named by -corner with the period guess
# of -guess, and the text of the extracted block
proc ::study::setup {words defaults usage} {
    variable netlist
    set options $defaults
    foreach {key value} $words {
        if {![dict exists $options $key]} {
            error "usage: $usage"
        }
        dict set options $key $value
    }
    set loaded [::spec::load specs/dco.spec specs/corners.tcl]
    set name [dict get $options -corner]
    if {![dict exists $loaded corners $name]} {
        error "study: no corner $name in specs/corners.tcl"
    }
    set corner [dict get $loaded corners $name]
    dict set corner name $name
    dict set corner period_guess [dict get $options -guess]
    if {![file isfile $netlist]} {
        error "study: no $netlist; run make extracted"
    }
    set channel [open $netlist]
    set text [read $channel]
    close $channel
    return [dict create options $options corner $corner name $name text $text]
}
