# ============================================================================
# sizes.tcl  Unit cell sizes, kit check and finger folding
# ============================================================================

namespace eval ::sizes {
    variable kits    {ihp-sg13g2}
    variable grid_nm 5
    variable wmin_nm 150
    variable lmin_nm 130

    # Widest finger of one device in the row, in nm
    variable finger_max_nm 1000

    # --------------------------------------------------------------------
    # Size keys of each cell
    # --------------------------------------------------------------------
    # w* keys are widths and l* keys lengths, all in um. The tri-state
    # inverter's le is the length of its stacked enable pair, and l that of
    # its input pair and its enable inverter.
    variable keys {
        dco_inv        {wn wp l}
        dco_nand2      {wn wp l}
        dco_csinv      {wn wp l wsn wsp ls}
        dco_tinv       {wn wp wen wep l le}
        dco_junction   {wn wp wnb wpb wen wep l}
        dco_nand_load  {wn wp l}
        dco_fine_bank  {count wn wp l}
    }

    # Keys that default to another key of the same cell
    variable optional {
        dco_tinv       {le l}
        dco_junction   {wnb wn wpb wp}
    }

    # --------------------------------------------------------------------
    # First-cut sizes of the ring
    # --------------------------------------------------------------------
    # Taken from the first cut of the architecture until the sizing step
    # replaces them. dco_junction here is a tap junction past junction 0.
    variable first_cut {
        dco_inv        {wn 0.30 wp 0.60 l 0.13}
        dco_nand2      {wn 2.00 wp 2.00 l 0.13}
        dco_csinv      {wn 0.30 wp 0.60 l 0.13 wsn 0.30 wsp 0.60 ls 0.50}
        dco_tinv       {wn 0.15 wp 0.30 wen 0.15 wep 0.30 l 0.13}
        dco_junction   {wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}
        dco_nand_load  {wn 0.30 wp 0.30 l 0.13}
        dco_fine_bank  {count 31 wn 0.30 wp 0.30 l 0.13}
    }

    # --------------------------------------------------------------------
    # First-cut ring around the unit cells
    # --------------------------------------------------------------------
    # The mid stage is a main inverter and units whose NMOS widths step
    # evenly from the first to the last width, PMOS at twice the NMOS.
    variable first_ring {
        mid_main      {wn 0.15 wp 0.30 l 0.13}
        mid_units     23
        mid_wn_first  0.15
        mid_wn_last   0.37
    }

    # --------------------------------------------------------------------
    # First-cut size set of the whole ring
    # --------------------------------------------------------------------
    # Sized by hand from the first-cut schematic until the candidate search
    # replaces it. Junctions are listed from junction 1 up to junction K;
    # mid units are NMOS and PMOS width pairs, and a driver buffer of none
    # feeds the fine driver from mid directly.
    variable first_set {
        stages        7
        coarse        {wn 0.30 wp 0.60 l 0.13 wsn 0.30 wsp 0.60 ls 0.50}
        junction_0    {wn 2.00 wp 4.00 wnb 2.00 wpb 4.00 wen 0.15 wep 0.30 l 0.13}
        junctions     {
            {wn 1.00 wp 2.00 wen 0.15 wep 0.30 l 0.13}
            {wn 0.60 wp 1.20 wen 0.15 wep 0.30 l 0.13}
            {wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}
            {wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}
            {wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}
            {wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}
            {wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}
        }
        mid_main      {wn 0.15 wp 0.30 l 0.13}
        mid_enable    {wen 0.15 wep 0.30 l 0.13}
        mid_units     {
            {0.15 0.30} {0.16 0.32} {0.17 0.34} {0.18 0.36} {0.19 0.38} {0.20 0.40}
            {0.21 0.42} {0.22 0.44} {0.23 0.46} {0.24 0.48} {0.25 0.50} {0.26 0.52}
            {0.27 0.54} {0.28 0.56} {0.29 0.58} {0.30 0.60} {0.31 0.62} {0.32 0.64}
            {0.33 0.66} {0.34 0.68} {0.35 0.70} {0.36 0.72} {0.37 0.74}
        }
        driver_buffer {{wn 0.30 wp 0.60 l 0.13} {wn 0.80 wp 1.60 l 0.13}}
        fine_driver   {wn 2.00 wp 2.00 l 0.13}
        fine_load     {wn 0.15 wp 0.15 l 0.13}
        fine_loads    31
        output_buffer {{wn 0.30 wp 0.60 l 0.13} {wn 0.30 wp 0.60 l 0.13}}
        hold          2
        ref_ns        5.0
    }

    # Units of dco_mid_unit_long in the long mid stage context of the
    # characterisation
    variable context_long_units 8

    # --------------------------------------------------------------------
    # Sized variants drawn as cells of their own
    # --------------------------------------------------------------------
    # Junction 0 drives the whole mid-stage input. The rest are the forms
    # that the covering sizes need: junction 0 with a narrower b side, a
    # mid unit with a long enable pair, a long main inverter and a wider
    # coarse stage 1.
    variable variants {
        dco_junction_0       {dco_junction {wn 2.00 wp 4.00 wen 0.15 wep 0.30 l 0.13}}
        dco_junction_0_split {dco_junction {wn 2.00 wp 4.00 wnb 0.40 wpb 0.80 wen 0.15 wep 0.30 l 0.13}}
        dco_junction_odd     {dco_junction {wn 1.20 wp 2.40 wnb 0.60 wpb 1.20 wen 0.15 wep 0.30 l 0.13}}
        dco_mid_unit_long    {dco_tinv {wn 0.15 wp 0.30 wen 0.15 wep 0.30 l 0.13 le 1.00}}
        dco_mid_main_long    {dco_inv {wn 0.50 wp 1.00 l 0.50}}
        dco_coarse_1         {dco_csinv {wn 0.60 wp 1.20 l 0.13 wsn 0.60 wsp 1.20 ls 0.50}}
    }
}

proc ::sizes::cells {} {
    variable keys
    variable variants
    return [concat [dict keys $keys] [dict keys $variants]]
}

# The cell whose procedure draws a variant, or the cell itself
proc ::sizes::base {cell} {
    variable keys
    variable variants
    if {[dict exists $variants $cell]} {
        return [lindex [dict get $variants $cell] 0]
    }
    if {![dict exists $keys $cell]} {
        error "sizes: no cell named '$cell'"
    }
    return $cell
}

proc ::sizes::defaults {cell} {
    variable first_cut
    variable variants
    if {[dict exists $variants $cell]} {
        return [lindex [dict get $variants $cell] 1]
    }
    return [dict get $first_cut [base $cell]]
}

proc ::sizes::first_set {} {
    variable first_set
    return $first_set
}

proc ::sizes::ring {key} {
    variable first_ring
    if {![dict exists $first_ring $key]} {
        error "sizes: the first-cut ring has no '$key'"
    }
    return [dict get $first_ring $key]
}

# NMOS widths of the first-cut mid units in um, on the 5 nm grid
proc ::sizes::mid_widths {} {
    set count [ring mid_units]
    set first [ring mid_wn_first]
    set last [ring mid_wn_last]
    set widths {}
    for {set index 0} {$index < $count} {incr index} {
        set width [expr {$first + ($last - $first) * $index / double(max(1, $count - 1))}]
        lappend widths [format %.3f [expr {round($width * 200.0) / 200.0}]]
    }
    return $widths
}

# ----------------------------------------------------------------------------
# Kit
# ----------------------------------------------------------------------------

proc ::sizes::check_kit {kit} {
    variable kits
    if {$kit ni $kits} {
        error "sizes: unknown kit '$kit'; temring draws on [join $kits {, }] only"
    }
    if {![info exists ::env(PDK_ROOT)] || ![file isdirectory [file join $::env(PDK_ROOT) $kit]]} {
        error "sizes: kit '$kit' is not installed under PDK_ROOT"
    }
    return $kit
}

# ----------------------------------------------------------------------------
# Numbers
# ----------------------------------------------------------------------------

# A size in um to whole nm, refused unless positive and on the 5 nm grid
proc ::sizes::nm {cell key value} {
    variable grid_nm
    if {![string is double -strict $value]} {
        error "sizes: $cell $key is '$value', not a number"
    }
    if {$value <= 0} {
        error "sizes: $cell $key is $value um; it must be positive"
    }
    set exact [expr {$value * 1000.0}]
    set whole [expr {round($exact)}]
    if {abs($exact - $whole) > 1e-6 || $whole % $grid_nm != 0} {
        error "sizes: $cell $key is $value um, off the $grid_nm nm grid"
    }
    return $whole
}

# ----------------------------------------------------------------------------
# Size dictionary check
# ----------------------------------------------------------------------------
# Returns the sizes of a cell in nm (count stays a count). Refuses a missing
# or unknown key, a width under the kit minimum, a length under the minimum
# and anything off grid.

proc ::sizes::check {cell sizes {kit ihp-sg13g2}} {
    variable keys
    variable wmin_nm
    variable lmin_nm
    check_kit $kit
    set cell [base $cell]
    if {[catch {dict size $sizes}]} {
        error "sizes: $cell sizes are not a key and value list"
    }
    foreach key [dict keys $sizes] {
        if {$key ni [dict get $keys $cell]} {
            error "sizes: $cell has no size '$key'"
        }
    }
    variable optional
    if {[dict exists $optional $cell]} {
        dict for {key fallback} [dict get $optional $cell] {
            if {![dict exists $sizes $key] && [dict exists $sizes $fallback]} {
                dict set sizes $key [dict get $sizes $fallback]
            }
        }
    }
    set checked {}
    foreach key [dict get $keys $cell] {
        if {![dict exists $sizes $key]} {
            error "sizes: $cell is missing size '$key'"
        }
        set value [dict get $sizes $key]
        if {$key eq "count"} {
            if {![string is integer -strict $value] || $value < 1} {
                error "sizes: $cell count is '$value'; it must be a whole number of 1 or more"
            }
            dict set checked $key $value
            continue
        }
        set size [nm $cell $key $value]
        if {[string index $key 0] eq "w" && $size < $wmin_nm} {
            error "sizes: $cell $key is $value um, under the kit minimum of [expr {$wmin_nm / 1000.0}] um"
        }
        if {[string index $key 0] eq "l" && $size < $lmin_nm} {
            error "sizes: $cell $key is $value um, under the kit minimum of [expr {$lmin_nm / 1000.0}] um"
        }
        dict set checked $key $size
    }
    return $checked
}

# ----------------------------------------------------------------------------
# Finger folding
# ----------------------------------------------------------------------------
# The layout and the netlist both fold a device pair into the same number of
# fingers, so a series stack is drawn and written as that many parallel
# stacks. The count is the least one that keeps every finger within the row,
# on the grid and at or above the kit minimum.

proc ::sizes::fingers {args} {
    variable finger_max_nm
    variable grid_nm
    variable wmin_nm
    set least 1
    foreach width $args {
        set need [expr {($width + $finger_max_nm - 1) / $finger_max_nm}]
        if {$need > $least} {
            set least $need
        }
    }
    for {set count $least} {$count <= $least + 8} {incr count} {
        set fits 1
        foreach width $args {
            if {$width % ($count * $grid_nm) != 0 || $width / $count < $wmin_nm} {
                set fits 0
            }
        }
        if {$fits} {
            return $count
        }
    }
    error "sizes: widths [join $args {, }] nm fold into no finger count on the $grid_nm nm grid"
}
