# ============================================================================
# dco_csinv.tcl  Current-starved inverter of the coarse chain
# ============================================================================

# The starving devices sit at the outer ends of their stacks, with their
# gates tied to the rails. The two stacks are offset by two columns so
# that each starving gate reaches its rail without crossing the other.
proc ::cells::plan_dco_csinv {size} {
    lassign [per_finger $size {wn wp wsn wsp}] fingers wn wp wsn wsp
    set l [dict get $size l]
    set ls [dict get $size ls]

    set pattern [list \
        [col {C vdd} {X}] \
        [col [list G vss $wsp $ls] {X}] \
        [col [list G a $wp $l] {X}] \
        [col {C y} {C y}] \
        [col {X} [list G a $wn $l]] \
        [col {X} [list G vdd $wsn $ls]] \
        [col {X} {C vss}]]
    set tracks [list {a 1920 {pG nG}} {y 1100 fC}]
    return [dict create cell dco_csinv columns [::layout::fold $pattern $fingers] \
        tracks $tracks ports {a y vdd vss}]
}

proc dco_csinv {sizes {kit ihp-sg13g2} {name dco_csinv}} {
    return [::cells::draw $name $sizes $kit]
}
