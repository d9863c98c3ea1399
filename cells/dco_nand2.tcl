# ============================================================================
# dco_nand2.tcl  NAND2 unit cell, the enable gate
# ============================================================================

# Input a sits next to the output in the NMOS stack. With b low the stack
# is cut below a, which keeps the input capacitance of a low.
proc ::cells::nand2_plan {cell size edge_pin} {
    lassign [per_finger $size {wn wp}] fingers wn wp
    set l [dict get $size l]

    set pattern [list \
        [col {C vdd} {C y}] \
        [col [list G a $wp $l] [list G a $wn $l]] \
        [col {C y} {D}] \
        [col [list G b $wp $l] [list G b $wn $l]] \
        [col {C vdd} {C vss}]]
    set tracks [list {y 1920 {nC pC}} {a 2740 sG}]
    if {$edge_pin && $fingers == 1} {
        lappend tracks {b 690 sG edge}
    } else {
        lappend tracks {b 690 sG}
    }
    return [dict create cell $cell columns [::layout::fold $pattern $fingers] \
        tracks $tracks ports {a b y vdd vss}]
}

proc ::cells::plan_dco_nand2 {size} {
    return [nand2_plan dco_nand2 $size 0]
}

proc dco_nand2 {sizes {kit ihp-sg13g2} {name dco_nand2}} {
    return [::cells::draw $name $sizes $kit]
}
