# ============================================================================
# dco_fine_bank.tcl  Row of NAND loads on the fine trunk
# ============================================================================

namespace eval ::cells::bank {
    variable trunk_height 240
}

proc ::cells::plan_dco_fine_bank {size} {
    set load [dict remove $size count]
    return [dict create cell dco_fine_bank count [dict get $size count] load $load]
}

# Load pitch, trunk and pin places of a bank, from the load's own geometry
proc ::cells::bank_shape {sizes {kit ihp-sg13g2}} {
    set checked [::sizes::check dco_fine_bank $sizes $kit]
    set count [dict get $checked count]
    set load_sizes [dict remove $sizes count]
    set load [shape dco_nand_load $load_sizes $kit]
    dict set load cell dco_fine_bank_load
    set pitch [dict get $load width]
    set height [dict get $load height]
    foreach wire [dict get $load wires] {
        lassign $wire name x1 y1 x2 y2
        if {$name eq "a"} {
            set via_x [expr {($x1 + $x2) / 2}]
            set trunk_y [expr {($y1 + $y2) / 2}]
        }
        if {$name eq "b"} {
            set pin $wire
        }
    }
    set half [expr {$::cells::bank::trunk_height / 2}]
    set rects [list [list m3 0 [expr {$trunk_y - $half}] [expr {$count * $pitch}] [expr {$trunk_y + $half}]]]
    set labels {}
    for {set index 0} {$index < $count} {incr index} {
        set offset [expr {$index * $pitch}]
        set x [expr {$offset + $via_x}]
        lappend rects [list v2 [expr {$x - 100}] [expr {$trunk_y - 100}] [expr {$x + 100}] [expr {$trunk_y + 100}]]
        lassign $pin name x1 y1 x2 y2
        lappend rects [list m2 [expr {$offset + $x1}] 0 [expr {$offset + $x2}] 200]
        lappend labels [list fine_$index m2 [expr {$offset + ($x1 + $x2) / 2}] 100]
    }
    set right [expr {$count * $pitch}]
    lappend rects [list m1 0 0 $right 360] [list m1 0 3940 $right 4480]
    set labels [linsert $labels 0 [list fine m3 [expr {$right / 2}] $trunk_y]]
    lappend labels [list vdd m1 [expr {$right / 2}] 4210] [list vss m1 [expr {$right / 2}] 180]
    return [dict create cell dco_fine_bank width $right height $height rects $rects labels $labels \
        count $count pitch $pitch load $load]
}

proc dco_fine_bank {sizes {kit ihp-sg13g2} {name dco_fine_bank}} {
    set bank [::cells::bank_shape $sizes $kit]
    set load [::layout::draw [dict get $bank load]]
    load $name -silent
    for {set index 0} {$index < [dict get $bank count]} {incr index} {
        set x [::layout::um [expr {$index * [dict get $bank pitch]}]]
        box values $x 0 $x 0
        getcell $load
    }
    ::layout::paint_rects [dict get $bank rects]
    ::layout::paint_labels [dict get $bank labels]
    return [::layout::write_gds $name $::cells::gds_folder]
}
