# ============================================================================
# dco_tinv.tcl  Tri-state inverter with its enable inverter, the mid unit
# ============================================================================

# Enable inverter folded so that it ends on a supply column, which the
# first tri-state finger shares
proc ::cells::enable_inverter {in out wn wp l} {
    lassign [per_finger [dict create wn $wn wp $wp] {wn wp}] fingers wn wp
    set gate [col [list G $in $wp $l] [list G $in $wn $l]]
    set output [col [list C $out] [list C $out]]
    set supply [col {C vdd} {C vss}]
    if {$fingers % 2} {
        set pattern [list $output $gate $supply]
    } else {
        set pattern [list $supply $gate $output]
    }
    return [::layout::fold $pattern $fingers]
}

# One tri-state finger from the supply column to the output column. The
# input device sits at the rail and the enable device next to y.
proc ::cells::tristate_finger {in on_p on_n y wn wp l {le {}}} {
    if {$le eq ""} {
        set le $l
    }
    return [list \
        [col {C vdd} {C vss}] \
        [col [list G $in $wp $l] [list G $in $wn $l]] \
        [col [list G $on_p $wp $le] [list G $on_n $wn $le]] \
        [col [list C $y] [list C $y]]]
}

proc ::cells::plan_dco_tinv {size} {
    set l [dict get $size l]
    lassign [per_finger $size {wn wp}] fingers wn wp

    set inverter [enable_inverter en enb [dict get $size wen] [dict get $size wep] $l]
    set pattern [tristate_finger a enb en y $wn $wp $l [dict get $size le]]
    set tracks [list {en 1920 {sG nG}} {enb 2420 {fC pG}} {a 690 sG} {y 3100 fC}]
    set columns [::layout::chain $inverter [::layout::fold $pattern $fingers]]
    return [dict create cell dco_tinv columns $columns tracks $tracks ports {a en y vdd vss}]
}

proc dco_tinv {sizes {kit ihp-sg13g2} {name dco_tinv}} {
    return [::cells::draw $name $sizes $kit]
}
