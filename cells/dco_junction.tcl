# ============================================================================
# dco_junction.tcl  Inverting 2:1 tap junction
# ============================================================================

# Side a drives y while sel is high, side b while it is low. The enable
# gates of the two sides have opposite senses in each strip, so sel and
# selb each have a low track for the NMOS gates and a high one for the
# PMOS gates, joined through the enable inverter's columns. The last
# junction of the chain takes vss on b, drawn as gate stubs to the rail.
proc ::cells::plan_dco_junction {size {b b}} {
    if {[dict get $size wnb] != [dict get $size wn] || [dict get $size wpb] != [dict get $size wp]} {
        error "cells: dco_junction with its two sides sized apart is not drawn yet"
    }
    set l [dict get $size l]
    lassign [per_finger $size {wn wp}] fingers wn wp

    set inverter [enable_inverter sel selb [dict get $size wen] [dict get $size wep] $l]
    set side_a [tristate_finger a selb sel y $wn $wp $l]
    set side_b [tristate_finger $b sel selb y $wn $wp $l]
    if {$fingers % 2} {
        set side_b [::layout::mirror $side_b]
    }
    set columns [::layout::chain $inverter [::layout::fold $side_a $fingers] \
        [::layout::fold $side_b $fingers]]

    set tracks [list {selb 1100 {fC nG}} {sel 1920 {sG nG}} {sel 2420 {sG pG}} {selb 3150 {fC pG}} \
        {a 690 sG} {y 1510 fC}]
    set ports {a b sel y vdd vss}
    if {$b eq "vss"} {
        set ports {a sel y vdd vss}
    } else {
        lappend tracks {b 3560 sG}
    }
    return [dict create cell dco_junction columns $columns tracks $tracks ports $ports]
}

proc dco_junction {sizes {kit ihp-sg13g2} {name dco_junction}} {
    return [::cells::draw $name $sizes $kit]
}
