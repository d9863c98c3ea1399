# ============================================================================
# dco_inv.tcl  Inverter unit cell
# ============================================================================

proc ::cells::plan_dco_inv {size} {
    lassign [per_finger $size {wn wp}] fingers wn wp
    set l [dict get $size l]

    set pattern [list \
        [col {C vdd} {C vss}] \
        [col [list G a $wp $l] [list G a $wn $l]] \
        [col {C y} {C y}]]
    # Every port has a metal 2 track, which the top cell reaches from above
    set tracks {{a 2135 sG} {y 1100 fC}}
    return [dict create cell dco_inv columns [::layout::fold $pattern $fingers] \
        tracks $tracks ports {a y vdd vss}]
}

proc dco_inv {sizes {kit ihp-sg13g2} {name dco_inv}} {
    return [::cells::draw $name $sizes $kit]
}
