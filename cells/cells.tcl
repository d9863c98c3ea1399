# ============================================================================
# cells.tcl  Unit cell procedures of the ring DCO
# ============================================================================

set here [file dirname [file normalize [info script]]]
source [file join $here .. lib sizes.tcl]
source [file join $here .. lib layout.tcl]

namespace eval ::cells {
    variable gds_folder build/gds
}

# Column shorthand: C net, G net width length, D, X
proc ::cells::col {p n} {
    return [::layout::column $p $n]
}

# Finger count of a set of widths, then each width per finger
proc ::cells::per_finger {size keys} {
    set widths [lmap key $keys {dict get $size $key}]
    set fingers [::sizes::fingers {*}$widths]
    return [list $fingers {*}[lmap width $widths {expr {$width / $fingers}}]]
}

# The plan of a cell from its checked sizes
proc ::cells::plan {cell sizes {kit ihp-sg13g2}} {
    set checked [::sizes::check $cell $sizes $kit]
    set plan [::cells::plan_[::sizes::base $cell] $checked]
    dict set plan cell $cell
    return $plan
}

proc ::cells::shape {cell sizes {kit ihp-sg13g2}} {
    return [::layout::geometry [plan $cell $sizes $kit]]
}

# Draws a row cell in Magic and writes its GDS
proc ::cells::draw {cell sizes kit} {
    variable gds_folder
    return [::layout::write_gds [::layout::draw [shape $cell $sizes $kit]] $gds_folder]
}

foreach file [lsort [glob -directory $here dco_*.tcl]] {
    source $file
}
