# ============================================================================
# route.tcl  Over-the-cell router of the DCO top cell
# ============================================================================
# Cells hold metal 1 and metal 2. A net of the ring runs as metal 3 columns
# from a via on each pin's metal 2 track to one metal 4 trunk. A control
# net runs as one metal 3 column from its pin to the upper edge, or to a
# metal 4 track that leaves at a side. A column that meets a bank trunk on
# metal 3 crosses it on a short metal 4 bridge.
# All figures are whole nm.

namespace eval ::route {
    variable half      100
    variable via_end   150
    variable space     230
    variable track_space 210
    variable least_len 720
    variable step      40
    variable pitch     480

    # Shapes placed so far: {net layer x1 y1 x2 y2 hop}
    variable shapes {}
}

proc ::route::reset {fixed} {
    variable shapes
    set shapes {}
    foreach item $fixed {
        lassign $item net layer box hop
        lappend shapes [list $net $layer {*}$box $hop]
    }
}

proc ::route::near {a b gap} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {max($dx, $dy) < $gap}]
}

# Shapes on LAYER too close to BOX: of other nets, or of the same net
# without touching it, which would leave a notch. With hops 0 the bank
# trunks of other nets are left out, because a column bridges them.
proc ::route::blocked {net layer box {hops 1} {space {}}} {
    variable shapes
    if {$space eq ""} {
        set space $::route::space
    }
    foreach shape $shapes {
        lassign $shape other kind x1 y1 x2 y2 hop
        if {$kind ne $layer || ($other ne $net && !$hops && $hop)} {
            continue
        }
        set other_box [list $x1 $y1 $x2 $y2]
        if {$other eq $net && [near $box $other_box 1]} {
            continue
        }
        if {[near $box $other_box $space]} {
            return 1
        }
    }
    return 0
}

# ----------------------------------------------------------------------------
# One metal 3 column with its bridges
# ----------------------------------------------------------------------------

# Bank trunks of other nets that a column at X from LOW to HIGH crosses
proc ::route::crossings {net x low high} {
    variable shapes
    variable half
    variable space
    set found {}
    foreach shape $shapes {
        lassign $shape other kind x1 y1 x2 y2 hop
        if {$other eq $net || $kind ne "m3" || !$hop} {
            continue
        }
        if {$x + $half + $space <= $x1 || $x - $half - $space >= $x2} {
            continue
        }
        if {$y2 + $space < $low || $y1 - $space > $high} {
            continue
        }
        lappend found [list $y1 $y2]
    }
    return [lsort -integer -index 0 $found]
}

# Pieces {layer x1 y1 x2 y2} of a column from via LOW to via HIGH, or an
# empty list where it can't be drawn
proc ::route::column {net x low high} {
    variable half
    variable via_end
    variable space
    variable least_len
    set pieces {}
    set vias {}
    set start $low
    set start_free 1
    foreach crossing [crossings $net $x $low $high] {
        lassign $crossing y1 y2
        set below [expr {$y1 - $space - $via_end}]
        set above [expr {$y2 + $space + $via_end}]
        if {$below - $start < 0 || $above > $high} {
            return {}
        }
        lappend pieces [list m3 $start $below $start_free 0]
        lappend pieces [list m4 $below $above 0 0]
        lappend vias [list v3 $below] [list v3 $above]
        set start $above
        set start_free 0
    }
    lappend pieces [list m3 $start $high $start_free 1]

    # Short pieces grow at their free ends to the least area
    set rects {}
    foreach piece $pieces {
        lassign $piece layer from to low_free high_free
        set y1 [expr {$from - $via_end}]
        set y2 [expr {$to + $via_end}]
        set short [expr {$least_len - ($y2 - $y1)}]
        if {$short > 0} {
            set grow [expr {(($short + 19) / 20) * 10}]
            if {$low_free && $high_free} {
                set y1 [expr {$y1 - $grow}]
                set y2 [expr {$y2 + $grow}]
            } elseif {$low_free} {
                set y1 [expr {$y1 - 2 * $grow}]
            } elseif {$high_free} {
                set y2 [expr {$y2 + 2 * $grow}]
            } else {
                return {}
            }
        }
        set box [list [expr {$x - $half}] $y1 [expr {$x + $half}] $y2]
        if {[blocked $net $layer $box 0]} {
            return {}
        }
        lappend rects [list $layer {*}$box]
    }
    foreach cut $vias {
        lappend rects [via {*}[linsert $cut 1 $x]]
    }
    return $rects
}

proc ::route::keep {net rects} {
    variable shapes
    foreach rect $rects {
        lappend shapes [list $net {*}$rect 0]
    }
}

proc ::route::via {layer x y} {
    variable half
    return [list $layer [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]]
}

# Column places along a pin, nearest to AIM first; a standing pin has one
proc ::route::places {pin aim} {
    variable via_end
    variable half
    variable step
    lassign $pin layer x1 y1 x2 y2
    if {$y2 - $y1 > $x2 - $x1} {
        return [list [expr {(($x1 + $x2) / 20) * 10}]]
    }
    # Columns sit on a 10 nm grid of the block, so that columns of one net
    # from different pins line up
    set inset [expr {$layer eq "m2" ? $via_end : $half}]
    set low [expr {(($x1 + $inset + 9) / 10) * 10}]
    set high [expr {(($x2 - $inset) / 10) * 10}]
    if {$low > $high} {
        return {}
    }
    set aim [expr {min(max($aim, $low), $high)}]
    set aim [expr {$low + (($aim - $low) / 10) * 10}]
    set xs [list $aim]
    for {set offset $step} {$aim - $offset >= $low || $aim + $offset <= $high} {incr offset $step} {
        if {$aim - $offset >= $low} {
            lappend xs [expr {$aim - $offset}]
        }
        if {$aim + $offset <= $high} {
            lappend xs [expr {$aim + $offset}]
        }
    }
    return $xs
}

proc ::route::middle {pin} {
    lassign $pin layer x1 y1 x2 y2
    return [list [expr {(($x1 + $x2) / 20) * 10}] [expr {(($y1 + $y2) / 20) * 10}]]
}

# ----------------------------------------------------------------------------
# Nets
# ----------------------------------------------------------------------------

# A column from a pin to height Y, with the via onto the pin's metal 2
proc ::route::drop {net pin x y} {
    lassign [middle $pin] mx my
    set layer [lindex $pin 0]
    if {abs($my - $y) < 2 * $::route::via_end + $::route::space} {
        return {}
    }
    set rects [column $net $x [expr {min($my, $y)}] [expr {max($my, $y)}]]
    if {[llength $rects] == 0} {
        return {}
    }
    if {$layer eq "m2"} {
        lappend rects [via v2 $x $my]
    }
    return $rects
}

# A ring net: PINS is a list of {layer x1 y1 x2 y2}. Returns its rects.
# The columns aim at AIM where given, else at the pins' mean.
proc ::route::net {net pins bottom top {aim {}}} {
    variable pitch
    variable half
    variable via_end
    variable shapes

    # Trunk near the pins' middle height
    set xs {}
    set ys {}
    foreach pin $pins {
        lassign [middle $pin] x y
        lappend xs $x
        lappend ys $y
    }
    if {$aim eq ""} {
        set aim [expr {([tcl::mathop::+ {*}$xs] / [llength $xs] / 10) * 10}]
    }
    set ys [lsort -integer $ys]
    set prefer [lindex $ys [expr {[llength $ys] / 2}]]
    set heights {}
    for {set y [expr {$bottom + $pitch}]} {$y <= $top - $via_end} {incr y $pitch} {
        lappend heights $y
    }
    set heights [lsort -command [list ::route::closer $prefer] $heights]

    # Narrow pins choose first
    set order [lsort -command ::route::narrower $pins]
    set saved $shapes
    foreach y $heights {
        set shapes $saved
        set rects {}
        set columns {}
        set failed 0
        foreach pin $order {
            set done 0
            foreach x [places $pin $aim] {
                set drawn [drop $net $pin $x $y]
                if {[llength $drawn]} {
                    lappend drawn [via v3 $x $y]
                    keep $net $drawn
                    lappend rects {*}$drawn
                    lappend columns $x
                    set done 1
                    break
                }
            }
            if {!$done} {
                set failed 1
                break
            }
        }
        if {$failed} {
            continue
        }
        set left [expr {[tcl::mathfunc::min {*}$columns] - $via_end}]
        set right [expr {[tcl::mathfunc::max {*}$columns] + $via_end}]
        if {$right - $left < $::route::least_len} {
            set left [expr {$left - ($::route::least_len - ($right - $left)) / 2}]
            set right [expr {$left + $::route::least_len}]
        }
        set trunk [list $left [expr {$y - $half}] $right [expr {$y + $half}]]
        if {[blocked $net m4 $trunk]} {
            continue
        }
        keep $net [list [list m4 {*}$trunk]]
        lappend rects [list m4 {*}$trunk]
        return $rects
    }
    set shapes $saved
    error "route: no way found for net $net over [llength $pins] pins"
}

# A control net from its pin to the upper edge on metal 3, stepping aside
# on a metal 4 jog where the straight column is taken. Returns its rects
# and the label place {layer x y}.
proc ::route::rise {net pin top} {
    variable half
    variable via_end
    variable shapes
    lassign [middle $pin] aim pin_y
    set end [expr {$top - $via_end}]
    foreach x [places $pin $aim] {
        set rects [drop $net $pin $x $end]
        if {[llength $rects]} {
            keep $net $rects
            return [list $rects [list m3 $x [expr {$top - $half}]]]
        }
    }

    set saved $shapes
    foreach x [places $pin $aim] {
        foreach jog [jog_heights $pin_y] {
            set shapes $saved
            set first [drop $net $pin $x $jog]
            if {[llength $first] == 0} {
                continue
            }
            keep $net $first
            foreach offset [reach] {
                set other [expr {$x + $offset}]
                set bar [list [expr {min($x, $other) - $via_end}] [expr {$jog - $half}] \
                    [expr {max($x, $other) + $via_end}] [expr {$jog + $half}]]
                if {[blocked $net m4 $bar]} {
                    continue
                }
                set second [column $net $other $jog $end]
                if {[llength $second] == 0} {
                    continue
                }
                set rects [concat $first [list [via v3 $x $jog] [list m4 {*}$bar] [via v3 $other $jog]] $second]
                set shapes $saved
                keep $net $rects
                return [list $rects [list m3 $other [expr {$top - $half}]]]
            }
        }
    }
    set shapes $saved
    error "route: no way up to the upper edge for $net"
}

# A control net from its pin to the nearer side of the block: a column to a
# free height near the pin and a metal 4 track from there to the edge at
# LEFT or RIGHT. Returns its rects and the label place {layer x y}.
proc ::route::side {net pin left right} {
    variable half
    variable via_end
    lassign [middle $pin] middle pin_y
    set ways [expr {$middle - $left <= $right - $middle ? {left right} : {right left}}]
    foreach way $ways {
        set edge [expr {$way eq "left" ? $left : $right}]
        foreach x [places $pin $edge] {
            foreach y [side_heights $pin_y] {
                set first [drop $net $pin $x $y]
                if {[llength $first] == 0} {
                    continue
                }
                if {$way eq "left"} {
                    set bar [list $left [expr {$y - $half}] [expr {$x + $via_end}] [expr {$y + $half}]]
                    set label [list m4 [expr {$left + $half}] $y]
                } else {
                    set bar [list [expr {$x - $via_end}] [expr {$y - $half}] $right [expr {$y + $half}]]
                    set label [list m4 [expr {$right - $half}] $y]
                }
                if {[blocked $net m4 $bar]} {
                    continue
                }
                set rects [concat $first [list [via v3 $x $y] [list m4 {*}$bar]]]
                keep $net $rects
                return [list $rects $label]
            }
        }
    }
    error "route: no way to a side of the block for $net"
}

# Metal 4 heights of a side track, nearest the pin first, one pitch apart
proc ::route::side_heights {y} {
    variable pitch
    set heights {}
    foreach step {1 -1 2 -2 3 -3 4 -4} {
        lappend heights [expr {$y + $step * $pitch}]
    }
    return $heights
}

proc ::route::jog_heights {y} {
    set heights {}
    foreach offset {-600 600 -1000 1000 -1600 1600 -2200 2200} {
        lappend heights [expr {$y + $offset}]
    }
    return $heights
}

# Column offsets of a jog, nearest first, both ways
proc ::route::reach {} {
    variable step
    set offsets {}
    for {set offset $step} {$offset <= 12000} {incr offset $step} {
        lappend offsets $offset -$offset
    }
    return $offsets
}

proc ::route::closer {aim a b} {
    return [expr {abs($a - $aim) - abs($b - $aim)}]
}

proc ::route::narrower {a b} {
    set wa [expr {[lindex $a 3] - [lindex $a 1]}]
    set wb [expr {[lindex $b 3] - [lindex $b 1]}]
    return [expr {$wa - $wb}]
}

# ----------------------------------------------------------------------------
# Tracks joined along a row
# ----------------------------------------------------------------------------

# Tracks of one net at one height in neighbouring cells are joined on
# metal 2 where nothing else lies between, so that a row of mid units
# carries r_0 and mid as one line each. Returns the merged pins and the
# joining rects.
proc ::route::join {net pins} {
    set flat {}
    set rest {}
    foreach pin $pins {
        lassign $pin layer x1 y1 x2 y2
        if {$layer eq "m2" && $x2 - $x1 > $y2 - $y1} {
            lappend flat $pin
        } else {
            lappend rest $pin
        }
    }
    set flat [lsort -integer -index 2 [lsort -integer -index 1 $flat]]
    set merged {}
    set rects {}
    foreach pin $flat {
        set last [lindex $merged end]
        if {[llength $last]} {
            lassign $last layer lx1 ly1 lx2 ly2
            lassign $pin layer x1 y1 x2 y2
            if {$ly1 == $y1 && $ly2 == $y2 && $x1 > $lx2} {
                set gap [list $lx2 $y1 $x1 $y2]
                if {![blocked $net m2 $gap 1 $::route::track_space]} {
                    keep $net [list [list m2 {*}$gap]]
                    lappend rects [list m2 {*}$gap]
                    lset merged end [list m2 $lx1 $y1 [expr {max($x2, $lx2)}] $y2]
                    continue
                }
            }
        }
        lappend merged $pin
    }
    return [list [concat $merged $rest] $rects]
}
