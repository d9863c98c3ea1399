# ============================================================================
# dco_junction.tcl  Inverting 2:1 tap junction
# ============================================================================

# Side a drives y while sel is high, side b while it is low, and each side
# takes its own widths. The enable gates of the two sides have opposite
# senses in each strip, so sel and selb each have a low track for the NMOS
# gates and a high one for the PMOS gates, joined through the enable
# inverter's columns. The last
# junction of the chain takes vss on b, drawn as gate stubs to the rail.
proc ::cells::plan_dco_junction {size {b b}} {
    set l [dict get $size l]
    lassign [per_finger $size {wn wp}] fingers wn wp
    lassign [per_finger $size {wnb wpb}] fingers_b wnb wpb

    # Side b starts on the column where side a ends, so it is mirrored
    # after an odd count of side a fingers, whatever its own count
    set inverter [enable_inverter sel selb [dict get $size wen] [dict get $size wep] $l]
    set side_a [tristate_finger a selb sel y $wn $wp $l]
    set side_b [tristate_finger $b sel selb y $wnb $wpb $l]
    if {$fingers % 2} {
        set side_b [::layout::mirror $side_b]
    }
    set columns [::layout::chain $inverter [::layout::fold $side_a $fingers] \
        [::layout::fold $side_b $fingers_b]]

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
