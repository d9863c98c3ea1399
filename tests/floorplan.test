# ============================================================================
# floorplan.test  Router primitives, top cell placement and Magic script
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root cells cells.tcl]
source [file join $root lib netlist.tcl]
source [file join $root lib route.tcl]
source [file join $root lib floorplan.tcl]

set set [::sizes::first_set]

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return accepted
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

proc with {key value} {
    set changed $::set
    dict set changed $key $value
    return $changed
}

# Rects of one layer kind from a route, as {layer x1 y1 x2 y2}
proc on {layer rects} {
    return [lsearch -all -inline -index 0 $rects $layer]
}

# The first set is built once here, because a build takes about 20 s. A
# failed build leaves an empty layout, so its tests fail one by one.
if {[catch {::floorplan::build $set} layout]} {
    puts "floorplan.test: the first set does not build: $layout"
    set layout {}
}

# ----------------------------------------------------------------------------
# Router primitives
# ----------------------------------------------------------------------------

test route-near-1 "touching, under, at and past the gap in x" -body {
    set a {0 0 100 100}
    list [::route::near $a {100 0 200 100} 1] \
        [::route::near $a {329 0 429 100} 230] \
        [::route::near $a {330 0 430 100} 230] \
        [::route::near $a {331 0 431 100} 230]
} -result {1 1 0 0}

test route-near-2 "touching, under, at and past the gap in y" -body {
    set a {0 0 100 100}
    list [::route::near $a {0 100 100 200} 1] \
        [::route::near $a {0 -329 100 -229} 230] \
        [::route::near $a {0 -330 100 -230} 230] \
        [::route::near $a {0 -331 100 -231} 230]
} -result {1 1 0 0}

test route-blocked-1 "another net just inside and just outside 230 nm" -body {
    ::route::reset {{other m3 {0 0 200 1000} 0}}
    list [::route::blocked n1 m3 {429 0 629 1000}] \
        [::route::blocked n1 m3 {430 0 630 1000}] \
        [::route::blocked n1 m4 {300 0 500 1000}]
} -result {1 0 0}

test route-blocked-2 "the same net touches freely but leaves no notch" -body {
    ::route::reset {{n1 m3 {0 0 200 1000} 0}}
    list [::route::blocked n1 m3 {200 0 400 1000}] \
        [::route::blocked n1 m3 {300 0 500 1000}]
} -result {0 1}

test route-blocked-3 "a bank trunk of another net blocks only with hops" -body {
    ::route::reset {{fine m3 {0 5000 10000 5240} 1}}
    list [::route::blocked n1 m3 {1000 4500 1200 5740} 0] \
        [::route::blocked n1 m3 {1000 4500 1200 5740} 1]
} -result {0 1}

test route-places-1 "a standing pin gives one place at its middle" -body {
    ::route::places {m2 1000 0 1200 900} 0
} -result 1100

test route-places-2 "a flat pin keeps 150 nm from each end" -body {
    set xs [::route::places {m2 0 0 1000 200} 500]
    list [lindex $xs 0] [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
} -result {500 180 820}

test route-places-3 "an aim outside the pin is clamped to its ends" -body {
    list [lindex [::route::places {m2 0 0 1000 200} -500] 0] \
        [lindex [::route::places {m2 0 0 1000 200} 5000] 0]
} -result {150 850}

test route-column-1 "a bank trunk is crossed on an m4 bridge" -body {
    ::route::reset {{fine m3 {0 5000 10000 5240} 1}}
    ::route::column n1 2000 1000 9000
} -result {{m3 1900 850 2100 4770} {m4 1900 4470 2100 5770} {m3 1900 5470 2100 9150} {v3 1900 4520 2100 4720} {v3 1900 5520 2100 5720}}

test route-column-2 "a bank trunk at the low end leaves no column" -body {
    ::route::reset {{fine m3 {0 5000 10000 5240} 1}}
    ::route::column n1 2000 4800 9000
} -result {}

test route-net-1 "three free pins give one trunk and a column each" -body {
    set pins {{m2 0 1000 2000 1200} {m2 3000 1000 5000 1200} {m2 6000 2000 7000 2200}}
    ::route::reset [lmap pin $pins {list n1 m2 [lrange $pin 1 end] 0}]
    set rects [::route::net n1 $pins 0 10000]
    lassign [lindex [on m4 $rects] 0] layer left low right high
    set columns [lmap rect [on m3 $rects] {expr {([lindex $rect 1] + [lindex $rect 3]) / 2}}]
    list [llength [on m4 $rects]] [llength [on v2 $rects]] [llength [on v3 $rects]] \
        [llength $columns] [expr {$high - $low}] \
        [expr {$left <= [tcl::mathfunc::min {*}$columns] - 100 && $right >= [tcl::mathfunc::max {*}$columns] + 100}]
} -result {1 3 3 3 200 1}

test route-net-2 "a pin boxed in by another net is refused" -body {
    ::route::reset {{n1 m2 {0 1000 400 1200} 0} {other m3 {-500 0 -100 10000} 0} {other m3 {500 0 900 10000} 0}}
    refused {::route::net n1 {{m2 0 1000 400 1200} {m2 3000 1000 5000 1200}} 0 10000} {*no way found for net n1*}
} -result refused

test route-rise-1 "a clear pin rises straight to the upper edge on m3" -body {
    ::route::reset {{tap_2 m2 {1000 3000 1400 3200} 0}}
    lassign [::route::rise tap_2 {m2 1000 3000 1400 3200} 9000] rects label
    list $label [on m3 $rects] [llength [on m4 $rects]] [llength [on v2 $rects]]
} -result {{m3 1200 8900} {{m3 1100 2950 1300 9000}} 0 1}

test route-rise-2 "a blocked column jogs aside on m4" -body {
    ::route::reset {{tap_2 m2 {1000 3000 1400 3200} 0} {other m3 {-5000 5000 2500 5200} 0}}
    lassign [::route::rise tap_2 {m2 1000 3000 1400 3200} 9000] rects label
    set jogs [lmap rect [on m4 $rects] {expr {[lindex $rect 4] - [lindex $rect 2]}}]
    set columns [lsort -unique [lmap rect [on m3 $rects] {lindex $rect 1}]]
    list $jogs [llength $columns] [lindex $label 2] [tcl::mathfunc::max {*}[lmap rect [on m3 $rects] {lindex $rect 4}]]
} -result {200 2 8900 9000}

test route-rise-3 "no way up within reach is refused" -body {
    ::route::reset {{tap_2 m2 {1000 3000 1400 3200} 0} {other m3 {-20000 5000 20000 5200} 0}}
    refused {::route::rise tap_2 {m2 1000 3000 1400 3200} 9000} {*no way up to the upper edge for tap_2*}
} -result refused

test route-side-1 "a pin leaves on m4 at the nearer side, left or right" -body {
    ::route::reset {{en m2 {1000 3000 1400 3200} 0} {clk m2 {8000 3000 8400 3200} 0}}
    lassign [::route::side en {m2 1000 3000 1400 3200} -1000 10000] left_rects left_label
    lassign [::route::side clk {m2 8000 3000 8400 3200} -1000 10000] right_rects right_label
    lassign [lindex [on m4 $left_rects] 0] layer lx1 ly1 lx2 ly2
    lassign [lindex [on m4 $right_rects] 0] layer rx1 ry1 rx2 ry2
    list [lindex $left_label 1] $lx1 [lindex $right_label 1] $rx2 [expr {$ly2 - $ly1}]
} -result {-900 -1000 9900 10000 200}

test route-side-2 "a nearer side walled off on m4 gives the far side" -body {
    ::route::reset {{en m2 {1000 3000 1400 3200} 0} {wall m4 {200 0 400 9000} 0}}
    lassign [::route::side en {m2 1000 3000 1400 3200} -1000 10000] rects label
    lindex $label 1
} -result 9900

test route-side-3 "both sides walled off is refused" -body {
    ::route::reset {{en m2 {1000 3000 1400 3200} 0} {wall m4 {200 0 400 9000} 0} {wall m4 {2000 0 2200 9000} 0}}
    refused {::route::side en {m2 1000 3000 1400 3200} -1000 10000} {*no way to a side of the block for en*}
} -result refused

test route-places-4 "columns of pins with odd ends share the 10 nm grid" -body {
    list [lrange [::route::places {m2 1005 0 2005 200} 1500] 0 2] \
        [lrange [::route::places {m2 1000 0 2000 200} 1505] 0 2]
} -result {{1500 1460 1540} {1500 1460 1540}}

test route-join-1 "two tracks at one height are joined across the gap" -body {
    ::route::reset {}
    ::route::join n1 {{m2 1500 1000 2500 1200} {m2 0 1000 1000 1200}}
} -result {{{m2 0 1000 2500 1200}} {{m2 1000 1000 1500 1200}}}

test route-join-2 "another net 200 nm off the gap keeps them apart" -body {
    ::route::reset {{other m2 {1100 1400 1400 1600} 0}}
    ::route::join n1 {{m2 1500 1000 2500 1200} {m2 0 1000 1000 1200}}
} -result {{{m2 0 1000 1000 1200} {m2 1500 1000 2500 1200}} {}}

test route-join-3 "another net 210 nm off the gap allows the join" -body {
    ::route::reset {{other m2 {1100 1410 1400 1610} 0}}
    lindex [::route::join n1 {{m2 1500 1000 2500 1200} {m2 0 1000 1000 1200}}] 1
} -result {{m2 1000 1000 1500 1200}}

test route-join-4 "tracks at two heights stay apart" -body {
    ::route::reset {}
    ::route::join n1 {{m2 0 1000 1000 1200} {m2 1500 1400 2500 1600}}
} -result {{{m2 0 1000 1000 1200} {m2 1500 1400 2500 1600}} {}}

# ----------------------------------------------------------------------------
# Placement of the first set
# ----------------------------------------------------------------------------

test floorplan-place-1 "every instance is placed exactly once" -body {
    lassign [::netlist::dco_parts [dict get $layout checked]] models lines arcs
    set wanted {}
    for {set load 0} {$load < [dict get $set fine_loads]} {incr load} {
        lappend wanted Xload$load
    }
    foreach line $lines {
        set name [lindex [split [string trim $line]] 0]
        if {$name ne "Xbank"} {
            lappend wanted $name
        }
    }
    set placed [concat {*}[dict get $layout rows]]
    list [expr {[lsort $placed] eq [lsort $wanted]}] \
        [expr {[lsort [dict keys [dict get $layout places]]] eq [lsort $wanted]}] \
        [expr {[llength $placed] == [llength [lsort -unique $placed]]}]
} -result {1 1 1}

test floorplan-place-2 "the array rows hold 8, 8, 8 and 7 loads, four or three a side of the spine" -body {
    set counts {}
    foreach names [lrange [dict get $layout rows] 0 $::floorplan::array_rows-1] {
        set left 0
        set right 0
        foreach name $names {
            if {[lindex [dict get $layout sides $name] 0] eq "left"} {
                incr left
            } else {
                incr right
            }
        }
        lappend counts [list [llength $names] $left $right]
    }
    set counts
} -result {{8 4 4} {8 4 4} {8 4 4} {7 3 4}}

test floorplan-place-6 "the fine driver sits on the spine, in the row above the array" -body {
    lassign [dict get $layout places Xdriver] x y flip
    set track [::floorplan::wire_of [dict get $layout shapes dco_fine_driver] y]
    set spine [dict get $layout spine]
    list [expr {$y / 4480 == $::floorplan::array_rows}] [expr {$x + [lindex $track 0] < $spine && $spine < $x + [lindex $track 2]}]
} -result {1 1}

test floorplan-place-3 "rows sit 4480 nm apart and odd rows are flipped" -body {
    set wrong {}
    set row 0
    foreach names [dict get $layout rows] {
        foreach name $names {
            lassign [dict get $layout places $name] x y flip
            if {$y != $row * 4480 || $flip != $row % 2} {
                lappend wrong [list $name $y $flip]
            }
        }
        incr row
    }
    set wrong
} -result {}

test floorplan-place-4 "no two instances of a row overlap" -body {
    set cell_of {}
    foreach instance [dict get $layout instances] {
        dict set cell_of [dict get $instance name] [dict get $instance cell]
    }
    set overlaps {}
    foreach names [dict get $layout rows] {
        set spans {}
        foreach name $names {
            set x [lindex [dict get $layout places $name] 0]
            set width [dict get $layout shapes [dict get $cell_of $name] width]
            lappend spans [list $name $x [expr {$x + $width}]]
        }
        set spans [lsort -integer -index 1 $spans]
        foreach left [lrange $spans 0 end-1] right [lrange $spans 1 end] {
            if {[lindex $left 2] > [lindex $right 1]} {
                lappend overlaps [list [lindex $left 0] [lindex $right 0]]
            }
        }
    }
    set overlaps
} -result {}

test floorplan-place-5 "the last junction takes the _end cell and no b" -body {
    set last Xjunction[dict get $set stages]
    set instance [lsearch -inline -index 1 [dict get $layout instances] $last]
    list [string match *_end [dict get $instance cell]] [dict exists $instance nets b]
} -result {1 0}

# ----------------------------------------------------------------------------
# Pins and routes of the first set
# ----------------------------------------------------------------------------

# Every pin leaves at an edge of the block: the side edges on metal 4, the
# upper edge on metal 3. The edge pins of the bank rows and the lower-edge
# pads of the first top layout were of two heights; a pin here must reach
# the outline itself.
test floorplan-pins-1 "each signal port has one label on metal that reaches an edge" -body {
    lassign [::floorplan::edges [dict get $layout width]] left right
    set top [dict get $layout height]
    set wrong {}
    foreach port [dict get $layout ports] {
        if {$port in {vdd vss}} {
            continue
        }
        set found [lsearch -all -inline -index 0 [dict get $layout labels] $port]
        set found [lsearch -all -inline -index 4 $found port]
        if {[llength $found] != 1} {
            lappend wrong [list $port [llength $found] labels]
            continue
        }
        lassign [lindex $found 0] name layer x y
        set edge 0
        foreach rect [dict get $layout routes $port] {
            lassign $rect kind x1 y1 x2 y2
            if {$kind eq $layer && $x1 <= $x && $x <= $x2 && $y1 <= $y && $y <= $y2 &&
                    ($x1 == $left || $x2 == $right || $y2 == $top)} {
                set edge 1
            }
        }
        if {$layer ni {m3 m4} || !$edge} {
            lappend wrong [list $port $layer $x $y]
        }
    }
    set wrong
} -result {}

test floorplan-pins-3 "fine controls leave on metal 4 on the side of their load, away from the spine" -body {
    lassign [::floorplan::edges [dict get $layout width]] left right
    set spine [dict get $layout spine]
    set wrong {}
    dict for {name side} [dict get $layout sides] {
        set net fine_[string range $name 5 end]
        set tracks [lsearch -all -inline -index 0 [dict get $layout routes $net] m4]
        lassign [lindex $tracks 0] kind x1 y1 x2 y2
        set away [expr {[lindex $side 0] eq "left" ? $x1 == $left && $x2 < $spine : $x2 == $right && $x1 > $spine}]
        if {[llength $tracks] != 1 || !$away} {
            lappend wrong [list $net $side $tracks]
        }
    }
    list [dict size [dict get $layout sides]] $wrong
} -result [list [dict get $set fine_loads] {}]

test floorplan-pins-4 "no control line crosses the fine spine" -body {
    set spine [dict get $layout spine]
    set ports [dict get $layout ports]
    set columns [lsearch -all -inline -index 0 [dict get $layout routes fine] m3]
    set columns [lsearch -all -inline -index 1 $columns [expr {$spine - 100}]]
    set sx1 [expr {$spine - 100}]
    set sx2 [expr {$spine + 100}]
    set sy1 [tcl::mathfunc::min {*}[lmap column $columns {lindex $column 2}]]
    set sy2 [tcl::mathfunc::max {*}[lmap column $columns {lindex $column 4}]]
    set crossing {}
    dict for {net rects} [dict get $layout routes] {
        if {$net ni $ports} {
            continue
        }
        foreach rect $rects {
            lassign $rect kind x1 y1 x2 y2
            if {$x1 < $sx2 && $x2 > $sx1 && $y1 < $sy2 && $y2 > $sy1} {
                lappend crossing [list $net $rect]
            }
        }
    }
    list [expr {$sy2 - $sy1 > 8960}] $crossing
} -result {1 {}}

test floorplan-pins-6 "each array row joins fine on one m3 branch, a via on every load and no m2" -body {
    set rows [lrange [dict get $layout rows] 0 $::floorplan::array_rows-1]
    set top [expr {[llength $rows] * 4480}]
    set rects [dict get $layout routes fine]
    set wrong {}
    foreach names $rows {
        lassign [dict get $layout places [lindex $names 0]] x y flip
        set level [expr {$flip ? $y + 4480 - 2740 : $y + 2740}]
        set branches [lmap rect [on m3 $rects] {
            expr {[lindex $rect 2] == $level - 100 && [lindex $rect 4] == $level + 100 ? $rect : [continue]}
        }]
        set vias [lmap rect [on v2 $rects] {expr {[lindex $rect 2] == $level - 100 ? $rect : [continue]}}]
        if {[llength $branches] != 1 || [llength $vias] != [llength $names]} {
            lappend wrong [list $y [llength $branches] [llength $vias]]
        }
    }
    set low_m2 [lmap rect [on m2 $rects] {expr {[lindex $rect 2] < $top ? $rect : [continue]}}]
    list $wrong $low_m2
} -result {{} {}}

test floorplan-pins-5 "cell metal 2 of two nets keeps 210 nm across neighbouring cells" -body {
    set boxes [lmap item [dict get $layout fixed] {
        lassign $item net layer box
        expr {$layer eq "m2" ? [list $net {*}$box] : [continue]}
    }]
    set boxes [lsort -integer -index 1 $boxes]
    set close {}
    set count [llength $boxes]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $boxes $first] net ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $boxes $second] other bx1 by1 bx2 by2
            if {$bx1 - $ax2 >= 210} {
                break
            }
            if {$other eq $net} {
                continue
            }
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {max($dx, $dy) < 210} {
                lappend close [list $net $other $dx $dy]
            }
        }
    }
    set close
} -result {}

test floorplan-pins-2 "the supplies are labelled on m1" -body {
    lmap net {vdd vss} {
        lsort -unique [lmap label [lsearch -all -inline -index 0 [dict get $layout labels] $net] {lindex $label 1}]
    }
} -result {m1 m1}

test floorplan-routes-1 "no two nets come within 210 nm on m3 or m4" -body {
    set metal {}
    dict for {net rects} [dict get $layout routes] {
        foreach rect $rects {
            if {[lindex $rect 0] in {m3 m4}} {
                lappend metal [list $net {*}$rect]
            }
        }
    }
    set close {}
    set count [llength $metal]
    for {set first 0} {$first < $count} {incr first} {
        lassign [lindex $metal $first] net layer ax1 ay1 ax2 ay2
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            lassign [lindex $metal $second] other kind bx1 by1 bx2 by2
            if {$other eq $net || $kind ne $layer} {
                continue
            }
            set dx [expr {max($bx1 - $ax2, $ax1 - $bx2)}]
            set dy [expr {max($by1 - $ay2, $ay1 - $by2)}]
            if {$dx < 210 && $dy < 210} {
                lappend close [list $layer $net $other $dx $dy]
            }
        }
    }
    list [expr {$count > 0}] $close
} -result {1 {}}

test floorplan-report-1 "the wire report has the block and every routed net" -body {
    set lines [split [::floorplan::report $layout] \n]
    set missing {}
    dict for {net rects} [dict get $layout routes] {
        if {[llength [lsearch -all -regexp $lines "^net $net +class \\S+ +m2"]] != 1} {
            lappend missing $net
        }
    }
    list [llength [lsearch -all -regexp $lines {^block width_um}]] \
        [expr {[llength [lsearch -all -regexp $lines {^net }]] == [dict size [dict get $layout routes]]}] \
        $missing
} -result {1 1 {}}

test floorplan-lengths-1 "drawn lengths add up per layer, vias left out" -body {
    ::floorplan::lengths {{m3 0 0 200 1000} {m3 500 0 700 2500} {m4 0 0 3000 200} {v3 0 0 200 200}}
} -result {m2 0.0 m3 3.5 m4 3.0}

test floorplan-lengths-2 "overlapping columns of one net count once, in either order" -body {
    list [::floorplan::lengths {{m3 0 0 200 3000} {m3 0 1000 200 5000} {m3 0 4000 200 4500}}] \
        [::floorplan::lengths {{m3 0 4000 200 4500} {m3 0 1000 200 5000} {m3 0 0 200 3000}}]
} -result {{m2 0.0 m3 5.0 m4 0.0} {m2 0.0 m3 5.0 m4 0.0}}

test floorplan-class-1 "nets fall into the wiring classes of the model" -body {
    lmap net {fine r_0 mid mid_b mid_c clk_b c_1 r_3 en fine_7 tap_4} {
        ::floorplan::net_class $layout $net
    }
} -result {spine input output core core core ring ring control control control}

# ----------------------------------------------------------------------------
# Magic script
# ----------------------------------------------------------------------------

proc script_lines {} {
    split [::floorplan::script $::layout build/gds/dco.gds build/lef/dco.lef] \n
}

test floorplan-script-1 "the top cell is loaded and written to the given paths" -body {
    set lines [script_lines]
    list [llength [lsearch -all -exact $lines "load dco -silent"]] \
        [llength [lsearch -all -exact $lines "gds write build/gds/dco.gds"]] \
        [llength [lsearch -all -glob $lines "lef write build/lef/dco.lef*"]]
} -result {1 1 1}

test floorplan-script-2 "one getcell per placed instance, the loads included" -body {
    set lines [script_lines]
    list [expr {[llength [lsearch -all -glob $lines "getcell *"]] - [dict size [dict get $layout places]]}] \
        [llength [lsearch -all -glob $lines "identify Xload*"]]
} -result [list 0 [dict get $set fine_loads]]

test floorplan-script-3 "top ports are numbered in the netlist pin order" -body {
    set lines [script_lines]
    set top [lrange $lines [lsearch -exact $lines "load dco -silent"] end]
    set wrong {}
    set en {}
    foreach line [lrange $top 0 end-1] next [lrange $top 1 end] {
        if {[regexp {^label (\S+) c \S+$} $line -> name] && [regexp {^port make (\d+)$} $next -> number]} {
            if {$name eq "en"} {
                set en $number
            }
            if {$number != [lsearch -exact [dict get $layout ports] $name] + 1} {
                lappend wrong [list $name $number]
            }
        }
    }
    list $en $wrong
} -result {1 {}}

test floorplan-no-buffer-1 "a set without the driver buffer places no buffer" -body {
    set checked [::netlist::check_set [with driver_buffer {}]]
    set instances [::floorplan::instances $checked]
    set shapes [::floorplan::shapes $checked $instances]
    set rows [dict get [::floorplan::rows $checked $shapes $instances] rows]
    list [lsearch -all -inline [dict keys [::floorplan::cells $checked]] dco_driver_buffer*] \
        [lsearch -all -inline [concat {*}$rows] Xbuffer*] [expr {"Xdriver" in [concat {*}$rows]}]
} -result {{} {} 1}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test floorplan-refuse-1 "a set of no stages is refused" -body {
    refused {::floorplan::build [with stages 0]} {*stages is '0'*}
} -result refused

test floorplan-refuse-2 "a garbled bank count is refused" -body {
    refused {::floorplan::build [with fine_loads x]} {*fine_loads is 'x'*}
} -result refused

test floorplan-refuse-3 "an unknown kit is refused" -body {
    refused {::floorplan::build $set nokit} {*unknown kit 'nokit'*}
} -result refused

test floorplan-refuse-4 "a cell that the size set does not hold is refused" -body {
    set cells [::floorplan::cells [dict get $layout checked]]
    refused {::floorplan::shape $cells dco_fine_loads_a} {*no cell named dco_fine_loads_a*}
} -result refused

test floorplan-refuse-5 "more loads a side than the array has exit tracks is refused" -body {
    set saved $::floorplan::array_rows
    set ::floorplan::array_rows 2
    set outcome [refused {::floorplan::build $set} {*exit tracks a side*}]
    set ::floorplan::array_rows $saved
    set outcome
} -result refused

cleanupTests
