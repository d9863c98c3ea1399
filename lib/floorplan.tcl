# ============================================================================
# floorplan.tcl  Top cell rows, placement and pins of the ring DCO
# ============================================================================
# The block is a stack of unit cell rows of one height, every other row
# flipped so that neighbours share a rail. From the bottom: the output
# buffer with the first half of the fine bank, the first coarse stage and
# the fine driver with the second half (so the two trunks face each other
# across the shared vdd rail), junction 0 beside the mid stage, the rest of
# the mid stage with the driver buffer, the tap chain, and the other coarse
# stages above it. All figures are whole nm.

namespace eval ::floorplan {
    variable strap_width 500
    variable strap_gap   500

    # Least track length in the cells that the router reaches
    variable track_least 1600
}

# ----------------------------------------------------------------------------
# Cells and instances from the size set
# ----------------------------------------------------------------------------

# Layout cell of every subcircuit: base cell, sizes in um, and the net on b
# of the last junction
proc ::floorplan::cells {checked} {
    dict with checked {}
    set cells {}
    dict set cells dco_fine_driver [list dco_nand2 [::netlist::in_um $fine_driver]]
    dict set cells dco_fine_load [list dco_nand_load [::netlist::in_um $fine_load]]
    foreach index {1 2} inverter $output_buffer {
        dict set cells dco_output_buffer_$index [list dco_inv [::netlist::in_um $inverter]]
    }
    dict set cells dco_coarse [list dco_csinv [::netlist::in_um $coarse]]
    lassign [::netlist::distinct dco_tap [concat [list $junction_0] $junctions] 0] names kinds
    dict for {size name} $kinds {
        dict set cells $name [list dco_junction [::netlist::in_um $size]]
    }
    set last [lindex $names end]
    dict set cells ${last}_end [list dco_junction [::netlist::in_um [lindex $junctions end]] vss]
    dict set cells dco_mid_main [list dco_inv [::netlist::in_um $mid_main]]
    lassign [::netlist::distinct dco_mid_unit $mid_units 0] names kinds
    dict for {size name} $kinds {
        dict set cells $name [list dco_tinv [::netlist::in_um $size]]
    }
    if {[llength $driver_buffer]} {
        foreach index {1 2} inverter $driver_buffer {
            dict set cells dco_driver_buffer_$index [list dco_inv [::netlist::in_um $inverter]]
        }
    }
    return $cells
}

# Instances of the netlist as {name cell nets}, nets keyed by port. The bank
# is split into two rows, a and b; the last junction takes its _end cell.
proc ::floorplan::instances {checked} {
    lassign [::netlist::dco_parts $checked] models lines arcs
    set stages [dict get $checked stages]
    set cells [cells $checked]
    set instances {}
    foreach line $lines {
        if {[string match "Xbank*" $line]} {
            continue
        }
        set words [split [string trim $line]]
        set name [lindex $words 0]
        set cell [lindex $words end]
        set nets [lrange $words 1 end-1]
        set ports [dict get $::netlist::ports [lindex [dict get $cells $cell] 0]]
        if {[llength $ports] != [llength $nets]} {
            error "floorplan: $name has [llength $nets] nets for the ports $ports"
        }
        set pins {}
        foreach port $ports net $nets {
            dict set pins $port $net
        }
        if {$name eq "Xjunction$stages"} {
            set cell ${cell}_end
            dict unset pins b
        }
        lappend instances [dict create name $name cell $cell nets $pins]
    }

    set count [dict get $checked fine_loads]
    set half [expr {($count + 1) / 2}]
    foreach side {a b} first [list 0 $half] last [list [expr {$half - 1}] [expr {$count - 1}]] {
        set pins [dict create fine fine]
        for {set index $first} {$index <= $last} {incr index} {
            dict set pins fine_[expr {$index - $first}] fine_$index
        }
        lappend instances [dict create name Xbank_$side cell dco_fine_loads_$side nets $pins \
            loads [expr {$last - $first + 1}]]
    }
    return $instances
}

# ----------------------------------------------------------------------------
# Cell geometry
# ----------------------------------------------------------------------------

proc ::floorplan::shape {cells cell} {
    if {[string match "dco_fine_loads_*" $cell]} {
        error "floorplan: the bank rows are shaped by bank_shape"
    }
    lassign [dict get $cells $cell] base sizes b_net
    if {$base eq "dco_junction" && $b_net ne ""} {
        set plan [::cells::plan_dco_junction [::sizes::check dco_junction $sizes] $b_net]
    } else {
        set plan [::cells::plan $base $sizes]
    }
    dict set plan cell $cell
    dict set plan track_least $::floorplan::track_least
    return [::layout::geometry $plan]
}

# Shapes of every cell that the top cell places, the bank rows included
proc ::floorplan::shapes {checked instances} {
    set cells [cells $checked]
    set shapes {}
    dict for {cell entry} $cells {
        if {$cell ne "dco_fine_load"} {
            dict set shapes $cell [shape $cells $cell]
        }
    }
    foreach instance $instances {
        if {![dict exists $instance loads]} {
            continue
        }
        set sizes [dict merge [lindex [dict get $cells dco_fine_load] 1] \
            [dict create count [dict get $instance loads]]]
        set bank [::cells::bank_shape $sizes]
        dict set bank cell [dict get $instance cell]
        dict set bank load cell dco_fine_load
        dict set shapes [dict get $instance cell] $bank
    }
    return $shapes
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Instance names row by row, bottom first
proc ::floorplan::rows {checked shapes instances} {
    set stages [dict get $checked stages]
    set units [llength [dict get $checked mid_units]]
    set cell_of {}
    foreach instance $instances {
        dict set cell_of [dict get $instance name] [dict get $instance cell]
    }
    set width_of {}
    dict for {name cell} $cell_of {
        dict set width_of $name [dict get $shapes $cell width]
    }

    set buffers {}
    if {[dict exists $cell_of Xbuffer1]} {
        set buffers {Xbuffer2 Xbuffer1}
    }
    set coarse {}
    set junctions {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        lappend coarse Xcoarse$stage
        lappend junctions Xjunction$stage
    }

    # The mid units are shared between two rows so that both come out
    # about as wide
    set low [list Xjunction0 Xmid]
    set high $buffers
    set low_width [tcl::mathop::+ {*}[lmap name $low {dict get $width_of $name}]]
    set high_width [tcl::mathop::+ 0 {*}[lmap name $high {dict get $width_of $name}]]
    for {set unit 0} {$unit < $units} {incr unit} {
        set name Xunit$unit
        if {$low_width <= $high_width} {
            lappend low $name
            set low_width [expr {$low_width + [dict get $width_of $name]}]
        } else {
            lappend high $name
            set high_width [expr {$high_width + [dict get $width_of $name]}]
        }
    }

    return [list {Xoutput1 Xoutput2 Xbank_a} {Xcoarse1 Xdriver Xbank_b} \
        $low $high $junctions [lrange $coarse 1 end]]
}

# Places every instance: {name {x y flip}}, and the block width and height
proc ::floorplan::place {rows shapes instances} {
    set cell_of {}
    foreach instance $instances {
        dict set cell_of [dict get $instance name] [dict get $instance cell]
    }
    set height [::layout::get height]
    set places {}
    set width 0
    set y 0
    set flip 0
    foreach row $rows {
        set x 0
        foreach name $row {
            dict set places $name [list $x $y $flip]
            set x [expr {$x + [dict get $shapes [dict get $cell_of $name] width]}]
        }
        set width [expr {max($width, $x)}]
        set y [expr {$y + $height}]
        set flip [expr {!$flip}]
    }
    return [list $places $width $y]
}

# A rect of a cell in top coordinates
proc ::floorplan::moved {rect place height} {
    lassign $rect x1 y1 x2 y2
    lassign $place x y flip
    if {$flip} {
        return [list [expr {$x + $x1}] [expr {$y + $height - $y2}] [expr {$x + $x2}] [expr {$y + $height - $y1}]]
    }
    return [list [expr {$x + $x1}] [expr {$y + $y1}] [expr {$x + $x2}] [expr {$y + $y2}]]
}

# ----------------------------------------------------------------------------
# Pins and fixed metal
# ----------------------------------------------------------------------------

# Metal of each placed cell: pins {instance port net layer rect}, one per
# port, and every metal 2 and metal 3 shape as {net layer rect hop}. Inner nets of a cell
# are named after the instance, so that the router keeps clear of them.
proc ::floorplan::metal {instances places shapes} {
    set height [::layout::get height]
    set pins {}
    set fixed {}
    foreach instance $instances {
        set name [dict get $instance name]
        set cell [dict get $instance cell]
        set shape [dict get $shapes $cell]
        set place [dict get $places $name]
        set nets [dict get $instance nets]
        if {[dict exists $instance loads]} {
            foreach rect [dict get $shape rects] {
                lassign $rect layer x1 y1 x2 y2
                if {$layer eq "m3"} {
                    set box [moved [list $x1 $y1 $x2 $y2] $place $height]
                    lappend fixed [list fine m3 $box 1]
                    lappend pins [list $name fine fine m3 $box]
                }
            }
            set pitch [dict get $shape pitch]
            for {set index 0} {$index < [dict get $shape count]} {incr index} {
                set offset [expr {$index * $pitch}]
                foreach wire [dict get $shape load wires] {
                    lassign $wire port x1 y1 x2 y2
                    set net [expr {$port eq "a" ? "fine" : $port eq "b" ? [dict get $nets fine_$index] : "$name/$index/$port"}]
                    set box [moved [list [expr {$x1 + $offset}] $y1 [expr {$x2 + $offset}] $y2] $place $height]
                    lappend fixed [list $net m2 $box 0]
                    if {$port eq "b"} {
                        lappend pins [list $name fine_$index $net m2 $box]
                    }
                }
            }
            continue
        }

        # Longest track of each port is its pin
        set best {}
        foreach wire [dict get $shape wires] {
            lassign $wire port x1 y1 x2 y2
            set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : "$name/$port"}]
            set box [moved [list $x1 $y1 $x2 $y2] $place $height]
            lappend fixed [list $net m2 $box 0]
            if {[dict exists $nets $port] && (![dict exists $best $port] ||
                    $x2 - $x1 > [lindex [dict get $best $port] 2] - [lindex [dict get $best $port] 0])} {
                dict set best $port $box
            }
        }
        dict for {port net} $nets {
            if {$port in {vdd vss}} {
                continue
            }
            if {![dict exists $best $port]} {
                error "floorplan: port $port of $name ($cell) has no metal 2 track"
            }
            lappend pins [list $name $port $net m2 [dict get $best $port]]
        }
    }
    return [list $pins $fixed]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# Rails and well of every row across the block, a vss strap on the left and
# a vdd strap on the right that join the rails of all rows
proc ::floorplan::supplies {rows width height} {
    variable strap_width
    variable strap_gap
    set row_height [::layout::get height]
    lassign [::layout::get vss_rail] vss_low vss_high
    lassign [::layout::get vdd_rail] vdd_low vdd_high
    set well [::layout::get nwell]
    set left [expr {-$strap_gap - $strap_width}]
    set right [expr {$width + $strap_gap + $strap_width}]
    set rects {}
    for {set row 0} {$row < [llength $rows]} {incr row} {
        set y [expr {$row * $row_height}]
        if {$row % 2} {
            set vss [list [expr {$y + $row_height - $vss_high}] [expr {$y + $row_height - $vss_low}]]
            set vdd [list [expr {$y + $row_height - $vdd_high}] [expr {$y + $row_height - $vdd_low}]]
            set nwell [list $y [expr {$y + $row_height - $well}]]
        } else {
            set vss [list [expr {$y + $vss_low}] [expr {$y + $vss_high}]]
            set vdd [list [expr {$y + $vdd_low}] [expr {$y + $vdd_high}]]
            set nwell [list [expr {$y + $well}] [expr {$y + $row_height}]]
        }
        lappend rects [list m1 $left [lindex $vss 0] $width [lindex $vss 1]]

        # The substrate ties of two rows that share vss merge into one strip
        if {$row % 2 && $row < [llength $rows] - 1} {
            lassign [::layout::get ptap] tap_low tap_high
            set top [expr {$y + $row_height}]
            lappend rects [list psd 0 [expr {$top - $tap_high}] $width [expr {$top + $tap_high}]]
        }
        lappend rects [list m1 0 [lindex $vdd 0] $right [lindex $vdd 1]]
        lappend rects [list nwell 0 [lindex $nwell 0] $width [lindex $nwell 1]]
    }
    lappend rects [list m1 $left 0 [expr {$left + $strap_width}] $height]
    lappend rects [list m1 [expr {$right - $strap_width}] 0 $right $height]
    set labels [list [list vss m1 [expr {$left + $strap_width / 2}] [expr {$height / 2}]] \
        [list vdd m1 [expr {$right - $strap_width / 2}] [expr {$height / 2}]]]
    return [list $rects $labels]
}

# ----------------------------------------------------------------------------
# Whole block
# ----------------------------------------------------------------------------

# Everything the Magic script draws, from a size set
proc ::floorplan::build {set {kit ihp-sg13g2}} {
    set checked [::netlist::check_set $set $kit]
    set instances [instances $checked]
    set shapes [shapes $checked $instances]
    set rows [rows $checked $shapes $instances]
    lassign [place $rows $shapes $instances] places width height
    lassign [metal $instances $places $shapes] pins fixed

    set stages [dict get $checked stages]
    set ports [::netlist::dco_pins $stages [llength [dict get $checked mid_units]] [dict get $checked fine_loads]]
    set pins_of {}
    foreach pin $pins {
        lassign $pin name port net layer box
        dict lappend pins_of $net [list $layer {*}$box]
    }

    # The nets that set the highest code first, then the exits, the
    # narrowest pin and then the lowest first, then the rest of the ring
    ::route::reset $fixed
    set routes {}
    set labels {}
    set lengths {}
    set exits [lmap port $ports {expr {$port in {vdd vss} ? [continue] : $port}}]
    set exits [lsort -command [list ::floorplan::higher $pins_of] $exits]
    set ring [lsort -command [list ::floorplan::busier $pins_of] \
        [lmap net [dict keys $pins_of] {expr {$net in $ports || $net in {fine r_0 mid} ? [continue] : $net}}]]
    foreach net [concat fine $exits r_0 mid $ring] {
        if {![dict exists $pins_of $net]} {
            error "floorplan: net $net reaches no cell"
        }
        set own [dict get $pins_of $net]
        if {$net in $ports} {
            if {[llength $own] != 1} {
                error "floorplan: port $net reaches [llength $own] pins"
            }
            set pin [lindex $own 0]
            if {[lindex $pin 2] == 0} {
                set rects [list [list m2 {*}[lrange $pin 1 end]]]
                set pad [lrange $pin 1 end]
            } else {
                lassign [::route::exit $net $pin] rects pad
            }
            lassign $pad x1 y1 x2 y2
            lappend labels [list $net m2 [expr {($x1 + $x2) / 2}] [expr {$y1 + 100}] port]
        } else {
            if {[llength $own] < 2} {
                error "floorplan: net $net reaches only one pin"
            }
            lassign [::route::join $net $own] own joins
            set rects [concat $joins [::route::net $net $own 0 $height]]
            set trunk [lsearch -inline -index 0 $rects m4]
            foreach rect $rects {
                if {[lindex $rect 0] eq "m4" && [lindex $rect 4] - [lindex $rect 2] == 200} {
                    set trunk $rect
                }
            }
            lassign $trunk layer x1 y1 x2 y2
            lappend labels [list $net m4 [expr {$x1 + 100}] [expr {($y1 + $y2) / 2}] net]
        }
        dict set routes $net $rects
        dict set lengths $net [lengths $rects]
    }

    lassign [supplies $rows $width $height] rails supply_labels
    foreach label $supply_labels {
        lappend labels [concat $label port]
    }
    return [dict create checked $checked instances $instances shapes $shapes rows $rows \
        places $places width $width height $height routes $routes rails $rails \
        labels $labels ports $ports lengths $lengths]
}

proc ::floorplan::higher {pins_of a b} {
    lassign [lindex [dict get $pins_of $a] 0] layer ax1 ay1 ax2
    lassign [lindex [dict get $pins_of $b] 0] layer bx1 by1 bx2
    if {$ax2 - $ax1 != $bx2 - $bx1} {
        return [expr {($ax2 - $ax1) - ($bx2 - $bx1)}]
    }
    return [expr {$ay1 - $by1}]
}

proc ::floorplan::busier {pins_of a b} {
    return [expr {[llength [dict get $pins_of $b]] - [llength [dict get $pins_of $a]]}]
}

# Drawn length of a net's wires per layer, in um, vias left out
proc ::floorplan::lengths {rects} {
    set lengths {m2 0.0 m3 0.0 m4 0.0}
    foreach rect $rects {
        lassign $rect layer x1 y1 x2 y2
        if {![dict exists $lengths $layer]} {
            continue
        }
        set long [expr {max($x2 - $x1, $y2 - $y1) / 1000.0}]
        dict set lengths $layer [expr {[dict get $lengths $layer] + $long}]
    }
    return $lengths
}

# ----------------------------------------------------------------------------
# Magic script
# ----------------------------------------------------------------------------

proc ::floorplan::paint {rects} {
    set order {nwell psd nsd ndiff pdiff poly m1 m2 m3 m4 pc ndc pdc psc nsc v1 v2 v3}
    set lines {}
    foreach layer $order {
        foreach rect $rects {
            lassign $rect kind x1 y1 x2 y2
            if {$kind eq $layer} {
                lappend lines "box values [::layout::um $x1] [::layout::um $y1] [::layout::um $x2] [::layout::um $y2]" \
                    "paint $layer"
            }
        }
    }
    foreach rect $rects {
        if {[lindex $rect 0] ni $order} {
            error "floorplan: no layer named [lindex $rect 0]"
        }
    }
    return $lines
}

# Labels {net layer x y ?kind?}; ports are numbered in the order given
proc ::floorplan::label_lines {labels {order {}}} {
    set lines {}
    set index 0
    foreach label $labels {
        lassign $label name layer x y kind
        lappend lines "box values [::layout::um $x] [::layout::um $y] [::layout::um $x] [::layout::um $y]" \
            "label $name c $layer"
        if {$kind ne "net"} {
            set number [expr {[llength $order] ? [lsearch -exact $order $name] + 1 : [incr index]}]
            lappend lines "port make $number"
        }
    }
    return $lines
}

proc ::floorplan::script {layout gds lef} {
    set rule "# [string repeat = 76]"
    set lines [list $rule "# dco_layout.tcl  Magic layout script of the ring DCO" \
        "# Written by bin/temring layout from the size set; do not edit." $rule "" \
        "drc off" ""]

    # Unit cells at their sizes, the load first for the bank rows
    set shapes [dict get $layout shapes]
    set load [dict get [lindex [dict values [dict filter $shapes key dco_fine_loads_*]] 0] load]
    set cells [list $load]
    dict for {cell shape} $shapes {
        lappend cells $shape
    }
    foreach shape $cells {
        set cell [dict get $shape cell]
        lappend lines "# $cell" "load $cell -silent"
        if {[dict exists $shape count]} {
            for {set index 0} {$index < [dict get $shape count]} {incr index} {
                set x [::layout::um [expr {$index * [dict get $shape pitch]}]]
                lappend lines "box values $x 0 $x 0" "getcell dco_fine_load" "identify Xload$index"
            }
        }
        lappend lines {*}[paint [dict get $shape rects]] {*}[label_lines [dict get $shape labels]] ""
    }

    # Top cell
    lappend lines "# dco" "load dco -silent"
    set cell_of {}
    foreach instance [dict get $layout instances] {
        dict set cell_of [dict get $instance name] [dict get $instance cell]
    }
    dict for {name place} [dict get $layout places] {
        lassign $place x y flip
        lappend lines "box values [::layout::um $x] [::layout::um $y] [::layout::um $x] [::layout::um $y]" \
            "getcell [dict get $cell_of $name][expr {$flip ? { v} : {}}]" "identify $name"
    }
    set rects [dict get $layout rails]
    dict for {net own} [dict get $layout routes] {
        lappend rects {*}$own
    }
    lappend lines {*}[paint $rects]
    lappend lines {*}[label_lines [dict get $layout labels] [dict get $layout ports]]
    lappend lines "" "select top cell" "gds write $gds" "lef write $lef -hide" "quit -noprompt"
    return [join $lines \n]
}

# Wire lengths per net, for the delay model
proc ::floorplan::report {layout} {
    set rule "# [string repeat = 76]"
    set lines [list $rule "# wires.tcl  Drawn wire lengths of the DCO top cell, in um" \
        "# Written by bin/temring layout from the floorplan; do not edit." $rule ""]
    lappend lines [format "block width_um %.3f height_um %.3f" \
        [expr {[dict get $layout width] / 1000.0}] [expr {[dict get $layout height] / 1000.0}]]
    dict for {net lengths} [dict get $layout lengths] {
        lappend lines [format "net %-8s m2 %7.3f m3 %7.3f m4 %7.3f" $net \
            [dict get $lengths m2] [dict get $lengths m3] [dict get $lengths m4]]
    }
    return [join $lines \n]
}
