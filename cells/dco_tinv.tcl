# ============================================================================
# dco_tinv.tcl  Tri-state inverter with its enable inverter, the mid unit
# ============================================================================

# Enable inverter folded so that it ends on a supply column, which the
# first tri-state finger shares
proc ::cells::enable_inverter {in out wn wp l} {
    set fingers [::sizes::fingers $wn $wp]
    set wn [expr {$wn / $fingers}]
    set wp [expr {$wp / $fingers}]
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

proc ::cells::plan_dco_tinv {size} {
    set l [dict get $size l]
    set fingers [::sizes::fingers [dict get $size wn] [dict get $size wp]]
    set wn [expr {[dict get $size wn] / $fingers}]
    set wp [expr {[dict get $size wp] / $fingers}]

    set inverter [enable_inverter en enb [dict get $size wen] [dict get $size wep] $l]
    set pattern [list \
        [col {C vdd} {C vss}] \
        [col [list G a $wp $l] [list G a $wn $l]] \
        [col [list G enb $wp $l] [list G en $wn $l]] \
        [col {C y} {C y}]]
    set tracks [list {en 1920 {sG nG}} {enb 2420 {fC pG}}]
    if {$fingers > 1} {
        lappend tracks {a 690 sG} {y 1100 fC}
    }
    set columns [::layout::chain $inverter [::layout::fold $pattern $fingers]]
    return [dict create cell dco_tinv columns $columns tracks $tracks ports {a en y vdd vss}]
}

proc dco_tinv {sizes {kit ihp-sg13g2} {name dco_tinv}} {
    return [::layout::draw [::cells::shape $name $sizes $kit] build/gds]
}
