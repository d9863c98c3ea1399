# ============================================================================
# layout_cases.test  Known weak spots of the placer and top cell
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root cells cells.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib route.tcl]
source [file join $root lib floorplan.tcl]

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

namespace eval ::cases {
    variable space 210
}

# Vias that one track lays on a pieces list, or none where it reaches no
# terminal. Columns sit 400 nm apart from the 460 nm margin.
proc ::cases::reaches {pieces track} {
    set xs {}
    for {set index 0} {$index < [llength $pieces]} {incr index} {
        lappend xs [expr {460 + 400 * $index}]
    }
    set width [expr {[lindex $xs end] + 460}]
    if {[catch {::layout::route_tracks {cell probe} [list $track] $pieces $xs $width} result]} {
        if {[string match "*reaches no terminal*" $result]} {
            return none
        }
        return -code error $result
    }
    return [llength [lindex $result 2]]
}

# Gap between two boxes {x1 y1 x2 y2}, the larger of the x and y gaps.
# Touching boxes give 0 and overlapping ones less.
proc ::cases::gap {a b} {
    lassign $a ax1 ay1 ax2 ay2
    lassign $b bx1 by1 bx2 by2
    set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
    set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
    return [expr {max($dx, $dy)}]
}

proc ::cases::clear {a b} {
    return [expr {[gap $a $b] >= $::cases::space}]
}

# A box of four figures in nm, or an error naming where it came from
proc ::cases::box {box where} {
    if {[llength $box] != 4} {
        error "cases: $where has no box of four figures: '$box'"
    }
    foreach value $box {
        if {![string is double -strict $value]} {
            error "cases: $where has '$value' for a figure in nm"
        }
    }
    lassign $box x1 y1 x2 y2
    if {$x1 > $x2 || $y1 > $y2} {
        error "cases: $where has an inverted box '$box'"
    }
    return $box
}

proc ::cases::key {layout key} {
    if {![dict exists $layout $key]} {
        error "cases: the layout has no key '$key'"
    }
    return [dict get $layout $key]
}

# Routed boxes of one layer as {net box}
proc ::cases::routed {layout layer} {
    set found {}
    dict for {net rects} [key $layout routes] {
        foreach rect $rects {
            if {[llength $rect] != 5} {
                error "cases: route of $net has '$rect' for {layer x1 y1 x2 y2}"
            }
            if {[lindex $rect 0] eq $layer} {
                lappend found [list $net [box [lrange $rect 1 end] "route of $net"]]
            }
        }
    }
    return $found
}

# Metal of the placed cells on one layer as {net box}
proc ::cases::fixed {layout layer} {
    set found {}
    foreach item [key $layout fixed] {
        if {[llength $item] != 4} {
            error "cases: fixed metal has '$item' for {net layer box hop}"
        }
        lassign $item net kind box
        if {$kind eq $layer} {
            lappend found [list $net [box $box "fixed metal of $net"]]
        }
    }
    return $found
}

# Pairs of two nets closer than REACH, closest first, as
# {gap net box other other_box}: each routed box against the routed boxes
# after it and against every fixed box
proc ::cases::near_pairs {routed fixed reach} {
    set pairs {}
    set count [llength $routed]
    set others [concat $routed $fixed]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $routed $first] net box
        for {set second [expr {$first + 1}]} {$second < [llength $others]} {incr second} {
            lassign [lindex $others $second] other other_box
            if {$other eq $net} {
                continue
            }
            set gap [gap $box $other_box]
            if {$gap < $reach} {
                lappend pairs [list $gap $net $box $other $other_box]
            }
        }
    }
    return [lsort -real -index 0 $pairs]
}

proc ::cases::under {pairs limit} {
    return [lmap pair $pairs {expr {[lindex $pair 0] < $limit ? $pair : [continue]}}]
}

# Routed and fixed boxes of one net on one layer that hold a point
proc ::cases::holding {layout net layer x y} {
    set found {}
    foreach item [concat [routed $layout $layer] [fixed $layout $layer]] {
        lassign $item owner box
        lassign $box x1 y1 x2 y2
        if {$owner eq $net && $x >= $x1 && $x <= $x2 && $y >= $y1 && $y <= $y2} {
            lappend found $box
        }
    }
    return $found
}

# Signal port labels of a layout as {net layer x y kind}
proc ::cases::port_labels {layout} {
    set found {}
    foreach label [key $layout labels] {
        if {[llength $label] != 5} {
            error "cases: label '$label' is not {net layer x y kind}"
        }
        lassign $label net layer x y kind
        if {$kind ne "port" || $net in {vdd vss}} {
            continue
        }
        if {![string is double -strict $x] || ![string is double -strict $y]} {
            error "cases: label of $net has no place in nm: '$label'"
        }
        lappend found $label
    }
    return $found
}

# Signal port labels on no metal of their own net and layer
proc ::cases::stray_labels {layout} {
    set stray {}
    foreach label [port_labels $layout] {
        lassign $label net layer x y
        if {[llength [holding $layout $net $layer $x $y]] == 0} {
            lappend stray $label
        }
    }
    return $stray
}

# Labels and their pads outside the block, as {net box}. The block runs
# from the outer edge of the vss strap to that of the vdd strap, and from 0
# to its height. A pad is every routed or fixed box of the net that holds
# the label.
proc ::cases::outside_pads {layout} {
    set width [key $layout width]
    set height [key $layout height]
    lassign [::floorplan::edges $width] left right
    set outside {}
    foreach label [port_labels $layout] {
        lassign $label net layer x y
        set boxes [concat [list [list $x $y $x $y]] [holding $layout $net $layer $x $y]]
        foreach box $boxes {
            lassign $box x1 y1 x2 y2
            if {$x1 < $left || $y1 < 0 || $x2 > $right || $y2 > $height} {
                lappend outside [list $net $box]
            }
        }
    }
    return [lsort -unique $outside]
}

proc ::cases::note {layer pairs} {
    if {[llength $pairs] == 0} {
        puts "layout_cases.test: no $layer pair of two nets within reach"
        return
    }
    foreach pair [lrange $pairs 0 2] {
        lassign $pair gap net box other other_box
        puts "layout_cases.test: $layer $gap nm between $net {$box} and $other {$other_box}"
    }
}

# The first set is built once here, because a build takes 10 to 20 s. A
# failed build leaves an empty layout, so its cases fail on the missing keys.
if {[catch {::floorplan::build [::sizes::first_set]} layout]} {
    puts "layout_cases.test: the first set does not build: $layout"
    set layout {}
}

# ----------------------------------------------------------------------------
# Same net twice in one column
# ----------------------------------------------------------------------------

test layout-reach-1 "a gate track reaches its own gate and no other net" -body {
    set pieces {{{a 1750 2010 nG}}}
    list [::cases::reaches $pieces {a 1420 nG}] [::cases::reaches $pieces {b 1420 nG}] \
        [::cases::reaches $pieces {a 1420 pG}]
} -result {1 none none}

test layout-merge-1 "a gate and a contact of one net stay reachable by their kinds" -body {
    set pieces [::layout::merge_same_net {{{a 1750 2010 nG} {a 3180 3440 pC}}}]
    set own [lindex $pieces 0]
    list [llength $own] [lindex $own 0 1] [lindex $own 0 2] \
        [::cases::reaches $pieces {a 1420 nG}] [::cases::reaches $pieces {a 2900 pC}]
} -result {1 1750 3440 1 1}

test layout-merge-2 "a contact track does not reach a gate and contact column" -body {
    set pieces [::layout::merge_same_net {{{a 1750 2010 nG} {a 3180 3440 pC}}}]
    ::cases::reaches $pieces {a 1100 fC}
} -result none

test layout-merge-3 "two contacts of one net become one fC stub" -body {
    set pieces [::layout::merge_same_net {{{y 680 940 nC} {y 3180 3440 pC}}}]
    list $pieces [::cases::reaches $pieces {y 1100 fC}]
} -result {{{{y 680 3440 fC}}} 1}

test layout-merge-4 "stubs of two nets in one column are left apart" -body {
    ::layout::merge_same_net {{{a 1750 2010 nG} {y 3180 3440 pC}}}
} -result {{{a 1750 2010 nG} {y 3180 3440 pC}}}

# ----------------------------------------------------------------------------
# Port labels of a cell
# ----------------------------------------------------------------------------

test layout-labels-1 "a flat track at y = 0 is labelled as a track" -body {
    ::layout::port_labels {cell probe} {a} {} {} {{a 1000 0 3000 200}} 4000
} -result {{a m2 1040 100}}

test layout-labels-2 "a standing edge pin is labelled 100 nm up at its middle" -body {
    ::layout::port_labels {cell probe} {a} {} {} {{a 900 0 1100 835}} 4000
} -result {{a m2 1000 100}}

test layout-labels-3 "a flat track above the edge is labelled at its left end" -body {
    ::layout::port_labels {cell probe} {a} {} {} {{a 1000 1000 3000 1200}} 4000
} -result {{a m2 1040 1100}}

# ----------------------------------------------------------------------------
# Gap helper
# ----------------------------------------------------------------------------

test gap-1 "209, 210 and 211 nm apart in x, both orders" -body {
    set a {0 0 100 100}
    lmap b {{309 0 409 100} {310 0 410 100} {311 0 411 100}} {
        list [::cases::gap $a $b] [::cases::clear $a $b] [::cases::clear $b $a]
    }
} -result {{209 0 0} {210 1 1} {211 1 1}}

test gap-2 "209, 210 and 211 nm apart in y, both orders" -body {
    set a {0 0 100 100}
    lmap b {{0 -309 100 -209} {0 -310 100 -210} {0 -311 100 -211}} {
        list [::cases::gap $a $b] [::cases::clear $a $b] [::cases::clear $b $a]
    }
} -result {{209 0 0} {210 1 1} {211 1 1}}

test gap-3 "touching and overlapping boxes are faults" -body {
    set a {0 0 100 100}
    lmap b {{100 0 200 100} {50 50 150 150} {20 20 80 80}} {
        list [::cases::gap $a $b] [::cases::clear $a $b] [::cases::clear $b $a]
    }
} -result {{0 0 0} {-50 0 0} {-80 0 0}}

test gap-4 "a corner takes the larger of the two gaps" -body {
    set a {0 0 100 100}
    list [::cases::clear $a {309 309 409 409}] [::cases::clear $a {310 150 410 250}]
} -result {0 1}

test gap-5 "pairs of two nets are found, a net against itself is not" -body {
    set routed {{a {0 0 200 1000}} {a {200 0 400 1000}}}
    set fixed {{b {609 0 809 1000}} {c {0 1210 200 1400}} {d {-410 0 -210 1000}}}
    ::cases::near_pairs $routed $fixed 210
} -result {{209 a {200 0 400 1000} b {609 0 809 1000}}}

test gap-6 "a garbled rect or a missing key stops the check" -body {
    list [catch {::cases::routed {routes {a {{m2 0 0 x 200}}} fixed {}} m2} message] $message \
        [catch {::cases::fixed {routes {}} m2} message] $message
} -result {1 {cases: route of a has 'x' for a figure in nm} 1 {cases: the layout has no key 'fixed'}}

# ----------------------------------------------------------------------------
# Routed clearances of the first set
# ----------------------------------------------------------------------------

foreach layer {m2 m3 m4} {
    test top-clear-$layer "routed $layer keeps 210 nm from $layer of every other net" -body {
        set routed [::cases::routed $layout $layer]
        set pairs [::cases::near_pairs $routed [::cases::fixed $layout $layer] 400]
        ::cases::note $layer $pairs
        list [expr {[llength $routed] > 0}] [::cases::under $pairs $::cases::space]
    } -result {1 {}}
}

# ----------------------------------------------------------------------------
# Signal port labels of the first set
# ----------------------------------------------------------------------------

set sample {
    width 2000 height 4480
    routes {a {{m2 -1325 0 -1125 900} {m3 -1325 700 -1125 2000}} b {{m2 500 0 700 900}}}
    fixed  {{b m2 {500 1000 1500 1200} 0} {c m2 {1700 0 1900 835} 0}}
    labels {{a m2 -1225 100 port} {b m2 600 100 port} {b m3 600 100 port}
            {a m2 1800 100 port} {c m2 1800 100 port} {b m4 1000 1100 net}
            {vdd m1 -750 100 port}}
}

test top-labels-1 "a label off its own net or layer is found" -body {
    ::cases::stray_labels $sample
} -result {{b m3 600 100 port} {a m2 1800 100 port}}

test top-labels-2 "a pad left of the vss strap is found, one on the edge is not" -body {
    list [::cases::outside_pads $sample] \
        [catch {::cases::outside_pads [dict remove $sample height]} message] $message
} -result {{{a {-1225 100 -1225 100}} {a {-1325 0 -1125 900}}} 1 {cases: the layout has no key 'height'}}

test top-labels-3 "every signal port label lies on its own net and layer" -body {
    list [expr {[llength [::cases::port_labels $layout]] > 0}] [::cases::stray_labels $layout]
} -result {1 {}}

test top-labels-4 "no pin label or exit pad lies outside the block" -body {
    list [expr {[llength [::cases::port_labels $layout]] > 0}] [::cases::outside_pads $layout]
} -result {1 {}}

cleanupTests
