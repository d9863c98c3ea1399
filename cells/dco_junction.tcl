# ============================================================================
# dco_junction.tcl  Inverting 2:1 tap junction
# ============================================================================

# Side a drives y while sel is high, side b while it is low. The enable
# gates of the two sides have opposite senses in each strip, so sel and
# selb each have a low track for the NMOS gates and a high one for the
# PMOS gates, joined through the enable inverter's columns.
proc ::cells::plan_dco_junction {size} {
    if {[dict get $size wnb] != [dict get $size wn] || [dict get $size wpb] != [dict get $size wp]} {
        error "cells: dco_junction with its two sides sized apart is not drawn yet"
    }
    set l [dict get $size l]
    lassign [per_finger $size {wn wp}] fingers wn wp

    set inverter [enable_inverter sel selb [dict get $size wen] [dict get $size wep] $l]
    set side_a [tristate_finger a selb sel y $wn $wp $l]
    set side_b [tristate_finger b sel selb y $wn $wp $l]
    if {$fingers % 2} {
        set side_b [::layout::mirror $side_b]
    }
    set columns [::layout::chain $inverter [::layout::fold $side_a $fingers] \
        [::layout::fold $side_b $fingers]]

    set tracks [list {selb 1100 {fC nG}} {sel 1920 {sG nG}} {sel 2420 {sG pG}} {selb 3150 {fC pG}}]
    if {$fingers > 1} {
        lappend tracks {a 690 sG} {y 1510 fC} {b 3560 sG}
    }
    return [dict create cell dco_junction columns $columns tracks $tracks \
        ports {a b sel y vdd vss}]
}

proc dco_junction {sizes {kit ihp-sg13g2} {name dco_junction}} {
    return [::cells::draw $name $sizes $kit]
}
