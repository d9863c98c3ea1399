# ============================================================================
# layout.tcl  Column placer and painter for the unit cell row
# ============================================================================
# A cell is a row of columns. Each column holds, in the NMOS strip and in the
# PMOS strip, a diffusion contact (C), a gate (G), plain diffusion (D) or
# nothing (X). Vertical metal 1 stubs join every terminal of a column to its
# rail or to a horizontal metal 2 track. All figures are whole nm.

namespace eval ::layout {
    # ------------------------------------------------------------------------
    # Row
    # ------------------------------------------------------------------------
    variable row {
        height      4480
        vss_rail    {0 360}
        vdd_rail    {3940 4480}
        ptap        {30 330}
        ptap_inset  105
        ntap        {3940 4240}
        ntap_inset  240
        nwell       2140
        n_edge      660
        p_edge      3610
        w_max       1000
        pad_n       1730
        pad_p       2240
        pad_shared  1985
        margin      460
    }

    # ------------------------------------------------------------------------
    # Rules used by the placer
    # ------------------------------------------------------------------------
    # A track ends track_edge short of the cell's side, so that tracks of
    # abutting cells keep their spacing. A plan may ask for a least track
    # length (track_least) to give the top cell room for its vias, on the
    # nets that it names in track_nets, or on every net without that key.
    variable rule {
        contact         160
        contact_space   180
        diff_enclosure  70
        contact_gate    110
        poly_space      180
        poly_endcap     180
        pad             300
        pad_enclosure   70
        m1_endcap       50
        m1_space        180
        m1_area         90000
        via             200
        via_m1_side     5
        via_endcap      45
        m2_width        200
        m2_space        210
        m2_area         144000
        poly_active     70
        column_pitch    400
        rail_clearance  180
        track_edge      115
    }
}

proc ::layout::get {key} {
    variable row
    variable rule
    if {[dict exists $row $key]} {
        return [dict get $row $key]
    }
    return [dict get $rule $key]
}

proc ::layout::up10 {value} {
    return [expr {(($value + 9) / 10) * 10}]
}

# ----------------------------------------------------------------------------
# Column helpers
# ----------------------------------------------------------------------------

proc ::layout::column {p n} {
    return [dict create p $p n $n]
}

proc ::layout::kind {column strip} {
    return [lindex [dict get $column $strip] 0]
}

proc ::layout::net {column strip} {
    return [lindex [dict get $column $strip] 1]
}

# A column list read backwards, for the next finger of a fold
proc ::layout::mirror {columns} {
    return [lreverse $columns]
}

# Joins finger patterns end to end. Two ends that meet must be the same
# contact column, which the two fingers then share.
proc ::layout::chain {args} {
    set joined {}
    foreach part $args {
        if {[llength $joined] == 0} {
            set joined $part
            continue
        }
        set last [lindex $joined end]
        set first [lindex $part 0]
        if {$last ne $first} {
            error "layout: fingers meet at unequal columns {$last} and {$first}"
        }
        lappend joined {*}[lrange $part 1 end]
    }
    return $joined
}

# F fingers of one pattern, every other one mirrored
proc ::layout::fold {pattern count} {
    set parts {}
    for {set index 0} {$index < $count} {incr index} {
        if {$index % 2} {
            lappend parts [mirror $pattern]
        } else {
            lappend parts $pattern
        }
    }
    return [chain {*}$parts]
}

# ----------------------------------------------------------------------------
# Column positions
# ----------------------------------------------------------------------------

proc ::layout::gate_half {column} {
    set half 0
    foreach strip {n p} {
        if {[kind $column $strip] eq "G"} {
            set length [lindex [dict get $column $strip] 3]
            set half [expr {max($half, max([get pad] / 2, $length / 2))}]
        }
    }
    return $half
}

proc ::layout::pitch {left right} {
    set pitch [get column_pitch]
    set left_gate [gate_half $left]
    set right_gate [gate_half $right]
    if {$left_gate > 0 && $right_gate > 0} {
        set pitch [expr {max($pitch, $left_gate + [get poly_space] + $right_gate)}]
    }
    foreach strip {n p} {
        set a [kind $left $strip]
        set b [kind $right $strip]
        foreach {gate other} [list $right $a $left $b] {
            if {$other ne "C" || [kind $gate $strip] ne "G"} {
                continue
            }
            lassign [dict get $gate $strip] - - width length
            set need [expr {[get contact] / 2 + [get contact_gate] + $length / 2}]
            set pitch [expr {max($pitch, $need)}]

            # A gate narrower than the contact's diffusion keeps its poly
            # clear of the wider diffusion
            if {$width < [get contact] + 2 * [get diff_enclosure]} {
                set need [expr {[get contact] / 2 + [get diff_enclosure] + [get poly_active] + $length / 2}]
                set pitch [expr {max($pitch, $need)}]
            }
        }
    }
    return [up10 $pitch]
}

proc ::layout::positions {columns} {
    set x [get margin]
    set xs [list $x]
    for {set index 1} {$index < [llength $columns]} {incr index} {
        set x [expr {$x + [pitch [lindex $columns [expr {$index - 1}]] [lindex $columns $index]]}]
        lappend xs $x
    }
    return $xs
}

# ----------------------------------------------------------------------------
# Diffusion height of a column in one strip
# ----------------------------------------------------------------------------

proc ::layout::strip_height {columns index strip} {
    set column [lindex $columns $index]
    set here [kind $column $strip]
    if {$here eq "G"} {
        return [lindex [dict get $column $strip] 2]
    }
    set height [expr {$here eq "C" ? [get contact] + 2 * [get diff_enclosure] : 0}]
    foreach side {-1 1} {
        set other [expr {$index + $side}]
        if {$other < 0 || $other >= [llength $columns]} {
            continue
        }
        set neighbour [lindex $columns $other]
        if {[kind $neighbour $strip] eq "G"} {
            set height [expr {max($height, [lindex [dict get $neighbour $strip] 2])}]
        }
    }
    return $height
}

proc ::layout::strip_span {strip height} {
    if {$strip eq "n"} {
        set low [get n_edge]
        return [list $low [expr {$low + $height}]]
    }
    set high [get p_edge]
    return [list [expr {$high - $height}] $high]
}

# Contact cuts that fit a diffusion span, centred on it
proc ::layout::cuts {low high} {
    set cut [get contact]
    set step [expr {$cut + [get contact_space]}]
    set room [expr {$high - $low - 2 * [get diff_enclosure]}]
    set count [expr {($room - $cut) / $step + 1}]
    set span [expr {$cut + ($count - 1) * $step}]
    set start [expr {$low + (($high - $low - $span) / 10) * 5}]
    set cuts {}
    for {set index 0} {$index < $count} {incr index} {
        lappend cuts [expr {$start + $index * $step}]
    }
    return $cuts
}

# ----------------------------------------------------------------------------
# Geometry of a plan
# ----------------------------------------------------------------------------
# A plan is a dict with columns, tracks and ports. A track is a list
# {net y kinds ?edge?}; it joins every terminal of the net whose kind is
# in kinds (nC pC fC nG pG sG). With edge, a metal 2 pin runs from the
# lower edge up to the via instead of a horizontal track.
# The result holds rects {layer x1 y1 x2 y2}, labels {net layer x y},
# the cell width and the column positions.

proc ::layout::geometry {plan} {
    set columns [dict get $plan columns]
    set tracks [expr {[dict exists $plan tracks] ? [dict get $plan tracks] : {}}]
    set ports [dict get $plan ports]
    set xs [positions $columns]
    set width [expr {[lindex $xs end] + [get margin]}]
    set height [get height]

    # Devices
    set rects [diffusion $plan $columns $xs]
    lassign [terminals $columns $xs] device_rects pieces
    lappend rects {*}$device_rects

    # Stubs and tracks
    set pieces [extend_to_rails [merge_same_net $pieces]]
    lassign [route_tracks $plan $tracks $pieces $xs $width] pieces wires vias
    check_connected $plan $pieces $vias
    set pieces [grow_stubs $plan $pieces]
    check_tracks_apart $plan $wires

    # Drawn metal, wells and labels
    lappend rects {*}[metal_rects $pieces $xs $wires $vias]
    lappend rects {*}[well_rects $width]
    set labels [port_labels $plan $ports $pieces $xs $wires $width]

    return [dict create cell [dict get $plan cell] width $width height $height \
        rects $rects labels $labels xs $xs wires $wires]
}

# ----------------------------------------------------------------------------
# Devices
# ----------------------------------------------------------------------------

# Edge between the diffusion of a column and the next. It lies halfway,
# unless that falls under a long gate, which must keep its own width along
# its whole length, or Magic reads the mean of its two edges as its width.
proc ::layout::boundary {columns xs index strip} {
    set x1 [lindex $xs $index]
    set x2 [lindex $xs [expr {$index + 1}]]
    set middle [expr {($x1 + $x2) / 2}]
    set low $middle
    set high $middle
    set left [lindex $columns $index]
    set right [lindex $columns [expr {$index + 1}]]
    foreach side {left right} {
        set column [set $side]
        if {[kind $column $strip] ne "G"} {
            continue
        }
        lassign [dict get $column $strip] - - width length
        set other [expr {$side eq "left" ? $index + 1 : $index}]
        set clear [expr {$width < [strip_height $columns $other $strip] ? [get poly_active] : 0}]
        if {$side eq "left"} {
            set low [expr {$x1 + $length / 2 + $clear}]
        } else {
            set high [expr {$x2 - $length / 2 - $clear}]
        }
    }
    if {$low <= $middle && $middle <= $high} {
        return $middle
    }
    return [expr {$low > $middle && $high < $middle ? ($low + $high) / 2 : ($low > $middle ? $low : $high)}]
}

# Diffusion strips
proc ::layout::diffusion {plan columns xs} {
    set rects {}
    set count [llength $columns]
    foreach strip {n p} layer {ndiff pdiff} {
        for {set index 0} {$index < $count} {incr index} {
            set column [lindex $columns $index]
            set here [kind $column $strip]
            if {$here eq "X"} {
                continue
            }
            set x [lindex $xs $index]
            set half [expr {[get contact] / 2 + [get diff_enclosure]}]
            if {$index == 0 || [kind [lindex $columns [expr {$index - 1}]] $strip] eq "X"} {
                if {$here ne "C"} {
                    error "layout: [dict get $plan cell] $strip strip starts at column $index without a contact"
                }
                set left [expr {$x - $half}]
            } else {
                set left [boundary $columns $xs [expr {$index - 1}] $strip]
            }
            if {$index == $count - 1 || [kind [lindex $columns [expr {$index + 1}]] $strip] eq "X"} {
                if {$here ne "C"} {
                    error "layout: [dict get $plan cell] $strip strip ends at column $index without a contact"
                }
                set right [expr {$x + $half}]
            } else {
                set right [boundary $columns $xs $index $strip]
            }
            set strip_height [strip_height $columns $index $strip]
            if {$strip_height > [get w_max]} {
                error "layout: [dict get $plan cell] finger of $strip_height nm exceeds the row"
            }
            lassign [strip_span $strip $strip_height] low high
            lappend rects [list $layer $left $low $right $high]
        }
    }
    return $rects
}

# Gates, pads and contacts, with the metal 1 pieces of each column
# A piece is {net low high kind}, one stub of metal 1 in its column.
proc ::layout::terminals {columns xs} {
    set rects {}
    set count [llength $columns]
    set pieces [lrepeat $count {}]
    for {set index 0} {$index < $count} {incr index} {
        set column [lindex $columns $index]
        set x [lindex $xs $index]
        set own {}
        set shared [expr {[kind $column n] eq "G" && [kind $column p] eq "G" && [net $column n] eq [net $column p]}]
        foreach strip {n p} {
            set here [kind $column $strip]
            set name [net $column $strip]
            if {$here eq "C"} {
                set strip_height [strip_height $columns $index $strip]
                lassign [strip_span $strip $strip_height] low high
                set rows [cuts $low $high]
                foreach y $rows {
                    lappend rects [list [expr {$strip eq "n" ? "ndc" : "pdc"}] \
                        [expr {$x - 80}] $y [expr {$x + 80}] [expr {$y + 160}]]
                }
                lappend own [list $name [expr {[lindex $rows 0] - [get m1_endcap]}] \
                    [expr {[lindex $rows end] + 160 + [get m1_endcap]}] ${strip}C]
            }
            if {$here eq "G"} {
                set length [lindex [dict get $column $strip] 3]
                set left [expr {$x - $length / 2}]
                set right [expr {$left + $length}]
                if {$shared} {
                    if {$strip eq "p"} {
                        continue
                    }
                    set pad [get pad_shared]
                    lappend rects [list poly $left [expr {[get n_edge] - [get poly_endcap]}] \
                        $right [expr {[get p_edge] + [get poly_endcap]}]]
                    set kindname sG
                } elseif {$strip eq "n"} {
                    set pad [get pad_n]
                    lappend rects [list poly $left [expr {[get n_edge] - [get poly_endcap]}] \
                        $right [expr {$pad + [get pad]}]]
                    set kindname nG
                } else {
                    set pad [get pad_p]
                    lappend rects [list poly $left $pad \
                        $right [expr {[get p_edge] + [get poly_endcap]}]]
                    set kindname pG
                }
                set half [expr {max([get pad] / 2, $length / 2)}]
                lappend rects [list poly [expr {$x - $half}] $pad [expr {$x + $half}] [expr {$pad + [get pad]}]]
                set cut [expr {$pad + [get pad_enclosure]}]
                lappend rects [list pc [expr {$x - 80}] $cut [expr {$x + 80}] [expr {$cut + 160}]]
                lappend own [list $name [expr {$cut - [get m1_endcap]}] \
                    [expr {$cut + 160 + [get m1_endcap]}] $kindname]
            }
        }
        lset pieces $index $own
    }
    return [list $rects $pieces]
}

# ----------------------------------------------------------------------------
# Stubs and tracks
# ----------------------------------------------------------------------------
# A via is {net x y column wire}, where wire indexes its track in wires.

# Same net twice in a column: one stub. Two contacts become a full column
# (fC); a gate and a contact keep both their kinds, so that a track asking
# for either still reaches the stub.
proc ::layout::merge_same_net {pieces} {
    set count [llength $pieces]
    for {set index 0} {$index < $count} {incr index} {
        set own [lindex $pieces $index]
        if {[llength $own] == 2 && [lindex $own 0 0] eq [lindex $own 1 0]} {
            lassign $own first second
            set low [expr {min([lindex $first 1], [lindex $second 1])}]
            set high [expr {max([lindex $first 2], [lindex $second 2])}]
            set kinds [list [lindex $first 3] [lindex $second 3]]
            set kind [expr {[lsort $kinds] eq {nC pC} ? "fC" : $kinds}]
            lset pieces $index [list [list [lindex $first 0] $low $high $kind]]
        }
    }
    return $pieces
}

# A piece whose kind, or one of its kinds, is in KINDS
proc ::layout::kind_in {what kinds} {
    foreach one $what {
        if {$one in $kinds} {
            return 1
        }
    }
    return 0
}

# Supply stubs reach into their rails
proc ::layout::extend_to_rails {pieces} {
    set vss_high [lindex [get vss_rail] 1]
    set vdd_low [lindex [get vdd_rail] 0]
    set count [llength $pieces]
    for {set index 0} {$index < $count} {incr index} {
        set own {}
        foreach piece [lindex $pieces $index] {
            lassign $piece name low high what
            if {$name eq "vss"} {
                set low [expr {$vss_high - 60}]
            }
            if {$name eq "vdd"} {
                set high [expr {$vdd_low + 60}]
            }
            lappend own [list $name $low $high $what]
        }
        lset pieces $index $own
    }
    return $pieces
}

# Tracks and pins on metal 2, each stretching the stubs it reaches
proc ::layout::route_tracks {plan tracks pieces xs width} {
    set count [llength $pieces]
    set wires {}
    set vias {}
    foreach track $tracks {
        lassign $track name y kinds edge
        set reached {}
        for {set index 0} {$index < $count} {incr index} {
            set own [lindex $pieces $index]
            for {set which 0} {$which < [llength $own]} {incr which} {
                lassign [lindex $own $which] piece_net low high what
                if {$piece_net ne $name || ![kind_in $what $kinds]} {
                    continue
                }
                set via_low [expr {$y - [get via] / 2 - [get via_endcap]}]
                set via_high [expr {$y + [get via] / 2 + [get via_endcap]}]
                lset own $which [list $piece_net [expr {min($low, $via_low)}] [expr {max($high, $via_high)}] $what]
                lappend reached $index
            }
            lset pieces $index $own
        }
        if {[llength $reached] == 0} {
            error "layout: [dict get $plan cell] track of $name at $y reaches no terminal"
        }
        foreach index $reached {
            lappend vias [list $name [lindex $xs $index] $y $index [llength $wires]]
        }
        set first [lindex $xs [lindex $reached 0]]
        set last [lindex $xs [lindex $reached end]]
        set half [expr {[get m2_width] / 2}]
        if {$edge eq "edge"} {
            if {[llength $reached] != 1} {
                error "layout: [dict get $plan cell] edge pin of $name reaches [llength $reached] columns"
            }
            lappend wires [list $name [expr {$first - $half}] 0 [expr {$first + $half}] \
                [expr {$y + [get via] / 2 + [get via_endcap]}]]
        } else {
            set left [expr {$first - [get via] / 2 - [get via_endcap]}]
            set right [expr {$last + [get via] / 2 + [get via_endcap]}]
            set reach [expr {[dict exists $plan track_least] ? [dict get $plan track_least] : 0}]
            if {[dict exists $plan track_nets] && $name ni [dict get $plan track_nets]} {
                set reach 0
            }
            set least [expr {max([get m2_area] / [get m2_width], $reach)}]
            if {$right - $left < $least} {
                set grow [expr {(($least - ($right - $left) + 9) / 10) * 5}]
                set left [expr {$left - $grow}]
                set right [expr {$right + $grow}]
            }
            set keep [get track_edge]
            if {$left < $keep} {
                set right [expr {min($right + $keep - $left, $width - $keep)}]
                set left $keep
            }
            if {$right > $width - $keep} {
                set left [expr {max($left - ($right - $width + $keep), $keep)}]
                set right [expr {$width - $keep}]
            }
            lappend wires [list $name $left [expr {$y - $half}] $right [expr {$y + $half}]]
        }
    }
    return [list $pieces $wires $vias]
}

# Every net must be one piece: its columns joined through its tracks
proc ::layout::check_connected {plan pieces vias} {
    set count [llength $pieces]
    set columns_of {}
    for {set index 0} {$index < $count} {incr index} {
        foreach piece [lindex $pieces $index] {
            dict lappend columns_of [lindex $piece 0] $index
        }
    }
    dict for {name where} $columns_of {
        if {$name in {vdd vss}} {
            continue
        }
        set where [lsort -unique -integer $where]
        set joined [list c[lindex $where 0]]
        set grew 1
        while {$grew} {
            set grew 0
            foreach via $vias {
                lassign $via net x y index track
                if {$net ne $name} {
                    continue
                }
                set ends [list c$index t$track]
                if {([lindex $ends 0] in $joined) != ([lindex $ends 1] in $joined)} {
                    lappend joined {*}$ends
                    set joined [lsort -unique $joined]
                    set grew 1
                }
            }
        }
        foreach index $where {
            if {"c$index" ni $joined} {
                error "layout: [dict get $plan cell] net $name in column $index is on no track"
            }
        }
    }
}

# Metal 1 area and spacing within each column
proc ::layout::grow_stubs {plan pieces} {
    set vss_high [lindex [get vss_rail] 1]
    set vdd_low [lindex [get vdd_rail] 0]
    set count [llength $pieces]
    set least [expr {([get m1_area] + 159) / 160}]
    for {set index 0} {$index < $count} {incr index} {
        set own [lsort -real -index 1 [lindex $pieces $index]]
        # A short stub grows into the larger free side
        set grown {}
        set total [llength $own]
        for {set which 0} {$which < $total} {incr which} {
            lassign [lindex $own $which] name low high what
            if {$high - $low < $least} {
                set floor [expr {$vss_high + [get rail_clearance]}]
                set ceiling [expr {$vdd_low - [get rail_clearance]}]
                if {$which > 0} {
                    set floor [expr {[lindex $own [expr {$which - 1}] 2] + [get m1_space]}]
                }
                if {$which < $total - 1} {
                    set ceiling [expr {[lindex $own [expr {$which + 1}] 1] - [get m1_space]}]
                }
                set short [expr {(($least - ($high - $low) + 4) / 5) * 5}]
                if {$name eq "vss" || ($name ne "vdd" && $ceiling - $high >= $low - $floor)} {
                    set high [expr {$high + $short}]
                } else {
                    set low [expr {$low - $short}]
                }
            }
            lappend grown [list $name $low $high $what]
        }
        set previous {}
        foreach piece $grown {
            lassign $piece name low high
            if {$name ni {vss} && $low < $vss_high + [get rail_clearance]} {
                error "layout: [dict get $plan cell] column $index $name comes within [get rail_clearance] nm of vss"
            }
            if {$name ni {vdd} && $high > $vdd_low - [get rail_clearance]} {
                error "layout: [dict get $plan cell] column $index $name comes within [get rail_clearance] nm of vdd"
            }
            if {$previous ne "" && [lindex $previous 2] + [get m1_space] > $low} {
                error "layout: [dict get $plan cell] column $index: [lindex $previous 0] and $name closer than [get m1_space] nm"
            }
            set previous $piece
        }
        lset pieces $index $grown
    }
    return $pieces
}

# Tracks apart
proc ::layout::check_tracks_apart {plan wires} {
    for {set one 0} {$one < [llength $wires]} {incr one} {
        for {set two [expr {$one + 1}]} {$two < [llength $wires]} {incr two} {
            lassign [lindex $wires $one] name_a ax1 ay1 ax2 ay2
            lassign [lindex $wires $two] name_b bx1 by1 bx2 by2
            if {$name_a eq $name_b} {
                continue
            }
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {max($dx, $dy) < [get m2_space]} {
                error "layout: [dict get $plan cell] metal 2 of $name_a and $name_b closer than [get m2_space] nm"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Drawn metal, wells and labels
# ----------------------------------------------------------------------------

# Metal 1 stubs and via pads, then metal 2 and the vias
proc ::layout::metal_rects {pieces xs wires vias} {
    set rects {}
    set count [llength $pieces]
    for {set index 0} {$index < $count} {incr index} {
        set x [lindex $xs $index]
        foreach piece [lindex $pieces $index] {
            lassign $piece name low high
            lappend rects [list m1 [expr {$x - 80}] $low [expr {$x + 80}] $high]
        }
    }
    foreach via $vias {
        lassign $via name x y
        set side [expr {[get via] / 2 + [get via_m1_side]}]
        set end [expr {[get via] / 2 + [get via_endcap]}]
        lappend rects [list m1 [expr {$x - $side}] [expr {$y - $end}] [expr {$x + $side}] [expr {$y + $end}]]
    }
    foreach wire $wires {
        lappend rects [list m2 {*}[lrange $wire 1 end]]
    }
    foreach via $vias {
        lassign $via name x y
        set half [expr {[get via] / 2}]
        lappend rects [list v1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
    }
    return $rects
}

# Wells, ties and rails
proc ::layout::well_rects {width} {
    set height [get height]
    lassign [get vss_rail] vss_low vss_high
    lassign [get vdd_rail] vdd_low vdd_high
    set rects {}
    lassign [get ptap] tap_low tap_high
    set inset [get ptap_inset]
    lappend rects [list psd $inset $tap_low [expr {$width - $inset}] $tap_high]
    foreach x [cuts $inset [expr {$width - $inset}]] {
        lappend rects [list psc $x [expr {$tap_low + 70}] [expr {$x + 160}] [expr {$tap_low + 230}]]
    }
    lassign [get ntap] tap_low tap_high
    set inset [get ntap_inset]
    lappend rects [list nsd $inset $tap_low [expr {$width - $inset}] $tap_high]
    foreach x [cuts $inset [expr {$width - $inset}]] {
        lappend rects [list nsc $x [expr {$tap_low + 70}] [expr {$x + 160}] [expr {$tap_low + 230}]]
    }
    lappend rects [list nwell 0 [get nwell] $width $height]
    lappend rects [list m1 0 $vss_low $width $vss_high]
    lappend rects [list m1 0 $vdd_low $width $vdd_high]
    return $rects
}

# Port labels: a track, else the net's first stub, rails for supplies
proc ::layout::port_labels {plan ports pieces xs wires width} {
    lassign [get vss_rail] vss_low vss_high
    lassign [get vdd_rail] vdd_low vdd_high
    set count [llength $pieces]
    set labels {}
    foreach port $ports {
        if {$port eq "vss"} {
            lappend labels [list vss m1 [expr {$width / 2}] [expr {($vss_low + $vss_high) / 2}]]
            continue
        }
        if {$port eq "vdd"} {
            lappend labels [list vdd m1 [expr {$width / 2}] [expr {($vdd_low + $vdd_high) / 2}]]
            continue
        }
        set placed 0
        foreach wire $wires {
            lassign $wire name x1 y1 x2 y2
            if {$name eq $port && !$placed} {
                if {$y1 == 0 && $y2 - $y1 > $x2 - $x1} {
                    lappend labels [list $port m2 [expr {($x1 + $x2) / 2}] [expr {$y1 + 100}]]
                } else {
                    lappend labels [list $port m2 [expr {$x1 + 40}] [expr {($y1 + $y2) / 2}]]
                }
                set placed 1
            }
        }
        for {set index 0} {$index < $count && !$placed} {incr index} {
            foreach piece [lindex $pieces $index] {
                lassign $piece name low high
                if {$name eq $port && !$placed} {
                    lappend labels [list $port m1 [lindex $xs $index] [expr {(($low + $high) / 10) * 5}]]
                    set placed 1
                }
            }
        }
        if {!$placed} {
            error "layout: [dict get $plan cell] port $port has no metal"
        }
    }
    return $labels
}

# ----------------------------------------------------------------------------
# Bounding box and area of a geometry
# ----------------------------------------------------------------------------

proc ::layout::bbox {shape} {
    set x1 Inf
    set y1 Inf
    set x2 -Inf
    set y2 -Inf
    foreach rect [dict get $shape rects] {
        lassign $rect layer a b c d
        set x1 [expr {min($x1, $a)}]
        set y1 [expr {min($y1, $b)}]
        set x2 [expr {max($x2, $c)}]
        set y2 [expr {max($y2, $d)}]
    }
    return [list $x1 $y1 $x2 $y2]
}

proc ::layout::area_um2 {shape} {
    lassign [bbox $shape] x1 y1 x2 y2
    return [expr {($x2 - $x1) * ($y2 - $y1) / 1.0e6}]
}

# ----------------------------------------------------------------------------
# Painting in Magic
# ----------------------------------------------------------------------------
# Wells first, then diffusion, poly (which makes the devices), cuts and metal.

proc ::layout::um {value} {
    return [format %.3f [expr {$value / 1000.0}]]
}

proc ::layout::paint_rects {rects} {
    set order {nwell psd nsd ndiff pdiff poly m1 pc ndc pdc psc nsc m2 v1 m3 v2}
    foreach layer $order {
        foreach rect $rects {
            lassign $rect kind x1 y1 x2 y2
            if {$kind ne $layer} {
                continue
            }
            box values [um $x1] [um $y1] [um $x2] [um $y2]
            paint $layer
        }
    }
    foreach rect $rects {
        if {[lindex $rect 0] ni $order} {
            error "layout: no layer named [lindex $rect 0]"
        }
    }
}

proc ::layout::paint_labels {labels} {
    set index 0
    foreach label $labels {
        lassign $label name layer x y
        box values [um $x] [um $y] [um $x] [um $y]
        label $name c $layer
        port make [incr index]
    }
}

# Draws a geometry into a new cell
proc ::layout::draw {shape} {
    set cell [dict get $shape cell]
    load $cell -silent
    paint_rects [dict get $shape rects]
    paint_labels [dict get $shape labels]
    return $cell
}

proc ::layout::write_gds {cell folder} {
    file mkdir $folder
    load $cell -silent
    select top cell
    gds write [file join $folder $cell.gds]
    return $cell
}
