# ============================================================================
# dco_nand_load.tcl  NAND2 load of the fine bank
# ============================================================================

# Input a goes to the fine node and b to the control line, which leaves on
# metal 2 at the lower edge.
proc ::cells::plan_dco_nand_load {size} {
    return [nand2_plan dco_nand_load $size 1]
}

proc dco_nand_load {sizes {kit ihp-sg13g2} {name dco_nand_load}} {
    return [::cells::draw $name $sizes $kit]
}
