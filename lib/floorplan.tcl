# ============================================================================
# floorplan.tcl  Top cell rows, placement and pins of the ring DCO
# ============================================================================
# The block is a stack of unit cell rows of one height, every other row
# flipped so that neighbours share a rail. From the bottom: the fine loads
# as an array on both sides of a vertical fine spine, the core row with the
# fine driver on the spine between the driver buffer and junction 0, the
# mid stage, and the tap and coarse chain on top. The controls of the tap
# and coarse chain leave at the upper edge, every other control at a side
# on metal 4. All figures are whole nm.

namespace eval ::floorplan {
    variable strap_width 500
    variable strap_gap   500

    # Least track length in the cells that the router reaches
    variable track_least 1600

    # Rows of the fine array
    variable array_rows  4

    # Fine control tracks on metal 4, measured from the pin edge of a load
    # row inwards, the longest track first. Their metal 3 climbs stay clear
    # of the metal 3 branch over the load's a track at 2740, and the lowest
    # track stacks its two vias on the pin.
    variable exit_heights {500 930 1410 1890}
    variable exit_via     500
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
    if {$coarse_1 eq $coarse || $stages > 1} {
        dict set cells dco_coarse [list dco_csinv [::netlist::in_um $coarse]]
    }
    if {$coarse_1 ne $coarse} {
        dict set cells dco_coarse_1 [list dco_csinv [::netlist::in_um $coarse_1]]
    }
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

# Instances of the netlist as {name cell nets}, nets keyed by port. The
# loads of the bank are placed one by one as Xload0 onwards; the last
# junction takes its _end cell.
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

    for {set index 0} {$index < [dict get $checked fine_loads]} {incr index} {
        lappend instances [dict create name Xload$index cell dco_fine_load \
            nets [dict create a fine b fine_$index]]
    }
    return $instances
}

# ----------------------------------------------------------------------------
# Cell geometry
# ----------------------------------------------------------------------------

# A cell's geometry; the tracks of the ports in ROUTED, or of every track
# where ROUTED is not given, are drawn at least track_least long
proc ::floorplan::shape {cells cell {routed *}} {
    if {![dict exists $cells $cell]} {
        error "floorplan: no cell named $cell in the size set"
    }
    lassign [dict get $cells $cell] base sizes b_net
    if {$base eq "dco_junction" && $b_net ne ""} {
        set plan [::cells::plan_dco_junction [::sizes::check dco_junction $sizes] $b_net]
    } else {
        set plan [::cells::plan $base $sizes]
    }
    dict set plan cell $cell
    dict set plan track_least $::floorplan::track_least
    if {$routed ne "*"} {
        dict set plan track_nets $routed
    }
    return [::layout::geometry $plan]
}

# Shapes of every cell that the top cell places. Only the tracks of ports
# that the top cell wires are drawn long, because a longer track of an
# inner or unused net adds capacitance and no via room that is used.
proc ::floorplan::shapes {checked instances} {
    set cells [cells $checked]
    set routed {}
    foreach instance $instances {
        set cell [dict get $instance cell]
        if {![dict exists $routed $cell]} {
            dict set routed $cell {}
        }
        dict for {port net} [dict get $instance nets] {
            if {[string match Xload* [dict get $instance name]] && $port eq "a"} {
                continue
            }
            if {$port ni {vdd vss} && $port ni [dict get $routed $cell]} {
                dict lappend routed $cell $port
            }
        }
    }
    set shapes {}
    dict for {cell ports} $routed {
        dict set shapes $cell [shape $cells $cell $ports]
    }
    return $shapes
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

# Wire of a port in a placed cell, as {x1 y1 x2 y2} within the cell
proc ::floorplan::wire_of {shape port} {
    set best {}
    foreach wire [dict get $shape wires] {
        lassign $wire name x1 y1 x2 y2
        if {$name eq $port && ($best eq "" || $x2 - $x1 > [lindex $best 2] - [lindex $best 0])} {
            set best [list $x1 $y1 $x2 $y2]
        }
    }
    if {$best eq ""} {
        error "floorplan: [dict get $shape cell] has no metal 2 track of $port"
    }
    return $best
}

# Names row by row, bottom first, the x of every instance, the spine and
# the side of every fine load. Rows are cut greedily at the block width.
proc ::floorplan::rows {checked shapes instances} {
    variable array_rows
    set stages [dict get $checked stages]
    set units [llength [dict get $checked mid_units]]
    set loads [dict get $checked fine_loads]
    set names {}
    set cell_of {}
    set width {}
    foreach instance $instances {
        set name [dict get $instance name]
        lappend names $name
        dict set cell_of $name [dict get $instance cell]
        dict set width $name [dict get $shapes [dict get $instance cell] width]
    }
    set xs {}

    # Core row: the output buffer, the first coarse stage and the driver
    # buffer left of the fine driver, junction 0 right of it
    set core [list Xoutput2 Xoutput1 Xcoarse1]
    if {"Xbuffer1" in $names} {
        lappend core Xbuffer1 Xbuffer2
    }
    lappend core Xdriver Xjunction0
    set x 0
    foreach name $core {
        dict set xs $name $x
        incr x [dict get $width $name]
    }
    set core_width $x
    lassign [wire_of [dict get $shapes [dict get $cell_of Xdriver]] y] x1 y1 x2 y2
    set spine [expr {[dict get $xs Xdriver] + (($x1 + $x2) / 20) * 10}]

    # Spines of r_0 and mid: the near ends of junction 0's output and of
    # the input that mid drives in the core row
    set mid_input [expr {"Xbuffer1" in $names ? "Xbuffer1" : "Xdriver"}]
    lassign [wire_of [dict get $shapes [dict get $cell_of $mid_input]] a] x1 y1 x2 y2
    set mid_spine [expr {[dict get $xs $mid_input] + (($x1 + $x2) / 20) * 10}]
    lassign [wire_of [dict get $shapes [dict get $cell_of Xjunction0]] y] x1 y1 x2 y2
    set r_spine [expr {[dict get $xs Xjunction0] + $x1 + 300}]

    # Fine array: loads packed outwards from the spine, the larger half on
    # the side where the core row is wider
    set pitch [dict get $width Xload0]
    set wider [expr {$spine > $core_width - $spine}]
    set array {}
    set sides {}
    set load 0
    for {set row 0} {$row < $array_rows} {incr row} {
        set count [expr {($loads - $load + $array_rows - $row - 1) / ($array_rows - $row)}]
        set left [expr {$wider ? ($count + 1) / 2 : $count / 2}]

        # A row whose pin edge meets the pin edge of the row below moves by
        # a quarter pitch, because their control pins would touch there
        set shift [expr {$row % 2 == 0 && $row > 0 ? -(($pitch / 4 + 5) / 10) * 10 : 0}]
        set names_of_row {}
        for {set place 0} {$place < $count} {incr place} {
            set name Xload$load
            if {$place < $left} {
                dict set xs $name [expr {$spine + $shift - ($place + 1) * $pitch}]
                dict set sides $name [list left $place]
            } else {
                dict set xs $name [expr {$spine + $shift + ($place - $left) * $pitch}]
                dict set sides $name [list right [expr {$place - $left}]]
            }
            lappend names_of_row $name
            incr load
        }
        lappend array $names_of_row
    }
    set low [tcl::mathfunc::min 0 {*}[lmap name [concat {*}$array] {dict get $xs $name}]]
    set high [tcl::mathfunc::max $core_width {*}[lmap name [concat {*}$array] {
        expr {[dict get $xs $name] + $pitch}}]]
    set span [expr {$high - $low}]

    # Mid stage and the tap and coarse chain in signal order, each cut into
    # rows no wider than the array and core. A row is cut before a cell
    # whose middle passes the even share of the group.
    set units_of {}
    for {set unit 0} {$unit < $units} {incr unit} {
        lappend units_of Xunit$unit
    }
    set chain {}
    for {set stage 1} {$stage <= $stages} {incr stage} {
        if {$stage > 1} {
            lappend chain Xcoarse$stage
        }
        lappend chain Xjunction$stage
    }
    set upper {}
    set chain_row {}
    foreach group [list [concat Xmid $units_of] $chain] {
        set chain_row [expr {$array_rows + 1 + [llength $upper]}]
        set total [tcl::mathop::+ {*}[lmap name $group {dict get $width $name}]]
        set count [expr {max(1, ($total + $span - 1) / $span)}]
        set limit [expr {($total + $count - 1) / $count}]
        set row {}
        set x 0
        foreach name $group {
            set size [dict get $width $name]
            if {[llength $row] && ($x + $size / 2 > $limit || $x + $size > $span)} {
                lappend upper $row
                set row {}
                set x 0
            }
            lappend row $name
            incr x $size
        }
        lappend upper $row
    }

    # The main inverter of the mid stage sits between the r_0 and mid
    # spines in the first mid row
    set first [lsearch -exact -inline -all -not [lindex $upper 0] Xmid]
    set aim [expr {($mid_spine + $r_spine) / 2 - [dict get $width Xmid] / 2 - $low}]
    set x 0
    set at 0
    foreach name $first {
        if {$x + [dict get $width $name] / 2 > $aim} {
            break
        }
        incr x [dict get $width $name]
        incr at
    }
    lset upper 0 [linsert $first $at Xmid]
    foreach row $upper {
        set x $low
        foreach name $row {
            dict set xs $name $x
            incr x [dict get $width $name]
        }
    }

    # The chain turns at the end of each row, so that neighbours in the
    # signal order stay close
    for {set row [expr {$chain_row - $array_rows}]} {$row < [llength $upper]} {incr row 2} {
        set names_of_row [lindex $upper $row]
        set right [tcl::mathfunc::max {*}[lmap name $names_of_row {expr {[dict get $xs $name] + [dict get $width $name]}}]]
        foreach name $names_of_row {
            dict set xs $name [expr {$low + $right - [dict get $xs $name] - [dict get $width $name]}]
        }
    }

    # Block from x = 0
    dict for {name x} $xs {
        dict set xs $name [expr {$x - $low}]
    }
    set rows [concat $array [list $core] $upper]
    set aims [dict create fine [expr {$spine - $low}] r_0 [expr {$r_spine - $low}] mid [expr {$mid_spine - $low}]]
    return [dict create rows $rows xs $xs spine [expr {$spine - $low}] aims $aims sides $sides array_names $array \
        core $array_rows chain $chain_row]
}

# Places every instance: {name {x y flip}}, and the block width and height
proc ::floorplan::place {arrangement shapes instances} {
    set cell_of {}
    foreach instance $instances {
        dict set cell_of [dict get $instance name] [dict get $instance cell]
    }
    set height [::layout::get height]
    set places {}
    set width 0
    set y 0
    set flip 0
    foreach row [dict get $arrangement rows] {
        foreach name $row {
            set x [dict get $arrangement xs $name]
            dict set places $name [list $x $y $flip]
            set width [expr {max($width, $x + [dict get $shapes [dict get $cell_of $name] width])}]
        }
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
# port, and every metal 2 shape as {net layer rect hop}. Inner nets of a
# cell are named after the instance, so that the router keeps clear of them.
proc ::floorplan::metal {instances places shapes} {
    set height [::layout::get height]
    set pins {}
    set fixed {}
    foreach instance $instances {
        set name [dict get $instance name]
        set shape [dict get $shapes [dict get $instance cell]]
        set place [dict get $places $name]
        set nets [dict get $instance nets]

        foreach wire [dict get $shape wires] {
            lassign $wire port x1 y1 x2 y2
            set net [expr {[dict exists $nets $port] ? [dict get $nets $port] : "$name/$port"}]
            lappend fixed [list $net m2 [moved [list $x1 $y1 $x2 $y2] $place $height] 0]
        }

        # Longest track of each port is its pin
        dict for {port net} $nets {
            if {$port in {vdd vss}} {
                continue
            }
            if {[catch {wire_of $shape $port} wire]} {
                error "floorplan: port $port of $name ([dict get $instance cell]) has no metal 2 track"
            }
            lappend pins [list $name $port $net m2 [moved $wire $place $height]]
        }
    }
    return [list $pins $fixed]
}

# ----------------------------------------------------------------------------
# Supplies
# ----------------------------------------------------------------------------

# Rails and well of every row across the block, a vss strap on the left and
# a vdd strap on the right that join the rails of all rows
proc ::floorplan::supplies {rows spans width height} {
    variable strap_width
    variable strap_gap
    set row_height [::layout::get height]
    lassign [::layout::get vss_rail] vss_low vss_high
    lassign [::layout::get vdd_rail] vdd_low vdd_high
    set well [::layout::get nwell]
    lassign [edges $width] left right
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
        # over the cells of either row, and no further, because a tie strip
        # must not run far from its contacts
        if {$row % 2 && $row < [llength $rows] - 1} {
            lassign [::layout::get ptap] tap_low tap_high
            set top [expr {$y + $row_height}]
            lassign [lindex $spans $row] low_a high_a
            lassign [lindex $spans $row+1] low_b high_b
            lappend rects [list psd [expr {min($low_a, $low_b)}] [expr {$top - $tap_high}] \
                [expr {max($high_a, $high_b)}] [expr {$top + $tap_high}]]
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

# Outer x of the block with its straps
proc ::floorplan::edges {width} {
    variable strap_width
    variable strap_gap
    return [list [expr {-$strap_gap - $strap_width}] [expr {$width + $strap_gap + $strap_width}]]
}

# ----------------------------------------------------------------------------
# Fine array exits
# ----------------------------------------------------------------------------

# Each control pin of the array climbs on metal 3 from a via on its edge
# pin to a metal 4 track of its own, which runs away from the spine to the
# block edge. Returns {net rects label} per load.
proc ::floorplan::array_exits {arrangement places pins_of width} {
    variable exit_heights
    variable exit_via
    set height [::layout::get height]
    lassign [edges $width] left right
    set half 100
    set via_end 150
    set exits {}
    dict for {name side} [dict get $arrangement sides] {
        lassign $side direction place
        if {$place >= [llength $exit_heights]} {
            error "floorplan: $name is load $place from the spine; the array has [llength $exit_heights] exit tracks a side"
        }
        set index [string range $name 5 end]
        set net fine_$index
        lassign [lindex [dict get $pins_of $net] 0] layer x1 y1 x2 y2
        lassign [dict get $places $name] x y flip
        set column [expr {($x1 + $x2) / 2}]
        set inward [expr {$flip ? -1 : 1}]
        set edge [expr {$flip ? $y + $height : $y}]
        set via [expr {$edge + $inward * $exit_via}]
        set track [expr {$edge + $inward * [lindex $exit_heights $place]}]
        set low [expr {min($via, $track) - $via_end}]
        set high [expr {max($via, $track) + $via_end}]
        if {$high - $low < $::route::least_len} {
            if {$flip} {
                set low [expr {$high - $::route::least_len}]
            } else {
                set high [expr {$low + $::route::least_len}]
            }
        }
        set rects [list [::route::via v2 $column $via] \
            [list m3 [expr {$column - $half}] $low [expr {$column + $half}] $high] \
            [::route::via v3 $column $track]]
        if {$direction eq "left"} {
            lappend rects [list m4 $left [expr {$track - $half}] [expr {$column + $via_end}] [expr {$track + $half}]]
            set label [list $net m4 [expr {$left + $half}] $track port]
        } else {
            lappend rects [list m4 [expr {$column - $via_end}] [expr {$track - $half}] $right [expr {$track + $half}]]
            set label [list $net m4 [expr {$right - $half}] $track port]
        }
        lappend exits [list $net $rects $label]
    }
    return $exits
}

# Metal 3 branch of fine over each array row, with a via on the a track of
# every load. A branch on metal 2 would run along the y track of every load
# and couple the switching output of each load that is on into fine.
# Returns the branch rects of every row and the branches as pins.
proc ::floorplan::array_branches {arrangement places pins} {
    set half 100
    set via_end 150
    set rects {}
    set branches {}
    foreach row [dict get $arrangement array_names] {
        set xs {}
        set level {}
        foreach pin $pins {
            lassign $pin name port net layer box
            if {$name in $row && $port eq "a"} {
                lassign $box x1 y1 x2 y2
                set x [expr {(($x1 + $x2) / 20) * 10}]
                set level [expr {($y1 + $y2) / 2}]
                lappend xs $x
                lappend rects [::route::via v2 $x $level]
            }
        }
        if {[llength $xs] == 0} {
            continue
        }
        set box [list [expr {[tcl::mathfunc::min {*}$xs] - $via_end}] [expr {$level - $half}] \
            [expr {[tcl::mathfunc::max {*}$xs] + $via_end}] [expr {$level + $half}]]
        lappend rects [list m3 {*}$box]
        lappend branches [list m3 {*}$box]
    }
    return [list $rects $branches]
}

# ----------------------------------------------------------------------------
# Whole block
# ----------------------------------------------------------------------------

# Everything the Magic script draws, from a size set
proc ::floorplan::build {set {kit ihp-sg13g2}} {
    set checked [::netlist::check_set $set $kit]
    set instances [instances $checked]
    set shapes [shapes $checked $instances]
    set arrangement [rows $checked $shapes $instances]
    set rows [dict get $arrangement rows]
    lassign [place $arrangement $shapes $instances] places width height
    lassign [metal $instances $places $shapes] pins fixed
    lassign [edges $width] left right

    set stages [dict get $checked stages]
    set ports [::netlist::dco_pins $stages [llength [dict get $checked mid_units]] [dict get $checked fine_loads]]
    set pins_of {}
    set row_of {}
    foreach pin $pins {
        lassign $pin name port net layer box
        dict lappend pins_of $net [list $layer {*}$box]
        dict set row_of $net [expr {[lindex [dict get $places $name] 1] / [::layout::get height]}]
    }
    ::route::reset $fixed
    set routes {}
    set labels {}
    set lengths {}

    # Fine controls first, then the loop of the highest code
    foreach exit [array_exits $arrangement $places $pins_of $width] {
        lassign $exit net rects label
        ::route::keep $net $rects
        dict set routes $net $rects
        lappend labels $label
    }
    lassign [array_branches $arrangement $places $pins] branch_rects branches
    ::route::keep fine $branch_rects
    set own_fine {}
    foreach pin $pins {
        lassign $pin name port net layer box
        if {$net eq "fine" && ![string match Xload* $name]} {
            lappend own_fine [list $layer {*}$box]
        }
    }
    dict set pins_of fine [concat $branches $own_fine]

    set loop {}
    foreach net {fine r_0 mid mid_b mid_c} {
        if {[dict exists $pins_of $net]} {
            lappend loop $net
        }
    }
    set exits [lmap port $ports {expr {$port in {vdd vss} || [dict exists $routes $port] ? [continue] : $port}}]
    set exits [lsort -command [list ::floorplan::higher $pins_of] $exits]
    set ring [lsort -command [list ::floorplan::busier $pins_of] \
        [lmap net [dict keys $pins_of] {expr {$net in $ports || $net in $loop ? [continue] : $net}}]]

    # Ports of the tap and coarse chain rise to the upper edge after the
    # ring, because a rising column can jog and a ring net can't; every
    # other port leaves at a side
    set chain [dict get $arrangement chain]
    set sides [lmap net $exits {expr {[dict get $row_of $net] >= $chain ? [continue] : $net}}]
    set rises [lmap net $exits {expr {[dict get $row_of $net] >= $chain ? $net : [continue]}}]
    foreach net [concat $loop $sides $ring $rises] {
        if {![dict exists $pins_of $net]} {
            error "floorplan: net $net reaches no cell"
        }
        set own [dict get $pins_of $net]
        if {$net in $ports} {
            if {[llength $own] != 1} {
                error "floorplan: port $net reaches [llength $own] pins"
            }
            set pin [lindex $own 0]
            if {$net in $rises} {
                lassign [::route::rise $net $pin $height] rects label
            } else {
                lassign [::route::side $net $pin $left $right] rects label
            }
            lappend labels [concat [list $net] $label port]
        } else {
            if {[llength $own] < 2} {
                error "floorplan: net $net reaches only one pin"
            }
            set aim [expr {[dict exists $arrangement aims $net] ? [dict get $arrangement aims $net] : ""}]
            lassign [::route::join $net $own] own joins
            set rects [concat $joins [::route::net $net $own 0 $height $aim]]
            if {$net eq "fine"} {
                set rects [concat $branch_rects $rects]
            }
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
    }
    dict for {net rects} $routes {
        dict set lengths $net [lengths $rects]
    }

    set cell_of {}
    foreach instance $instances {
        dict set cell_of [dict get $instance name] [dict get $instance cell]
    }
    set spans {}
    foreach row $rows {
        set ends {}
        foreach name $row {
            set x [lindex [dict get $places $name] 0]
            lappend ends $x [expr {$x + [dict get $shapes [dict get $cell_of $name] width]}]
        }
        lappend spans [list [tcl::mathfunc::min {*}$ends] [tcl::mathfunc::max {*}$ends]]
    }
    lassign [supplies $rows $spans $width $height] rails supply_labels
    foreach label $supply_labels {
        lappend labels [concat $label port]
    }
    return [dict create checked $checked instances $instances shapes $shapes rows $rows \
        places $places width $width height $height routes $routes rails $rails \
        labels $labels ports $ports lengths $lengths fixed $fixed \
        spine [dict get $arrangement spine] sides [dict get $arrangement sides] \
        core_row [dict get $arrangement core]]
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

# Drawn length of a net's wires per layer, in um, vias left out: the area
# that its rects cover on each layer over the 200 nm wire width, so that
# overlapping columns of one net count once
proc ::floorplan::lengths {rects} {
    set lengths {}
    foreach layer {m2 m3 m4} {
        set own [lsearch -all -inline -index 0 $rects $layer]
        dict set lengths $layer [expr {[covered $own] / 200.0 / 1000.0}]
    }
    return $lengths
}

# Area in nm2 that a list of {layer x1 y1 x2 y2} covers
proc ::floorplan::covered {rects} {
    set xs {}
    foreach rect $rects {
        lappend xs [lindex $rect 1] [lindex $rect 3]
    }
    set xs [lsort -integer -unique $xs]
    set area 0
    foreach left [lrange $xs 0 end-1] right [lrange $xs 1 end] {
        set spans {}
        foreach rect $rects {
            lassign $rect layer x1 y1 x2 y2
            if {$x1 <= $left && $x2 >= $right} {
                lappend spans [list $y1 $y2]
            }
        }
        set reach {}
        foreach span [lsort -integer -index 0 $spans] {
            lassign $span low high
            if {$reach ne "" && $low <= $reach} {
                if {$high > $reach} {
                    incr area [expr {($right - $left) * ($high - $reach)}]
                    set reach $high
                }
            } else {
                incr area [expr {($right - $left) * ($high - $low)}]
                set reach $high
            }
        }
    }
    return $area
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

    # Unit cells at their sizes
    dict for {cell shape} [dict get $layout shapes] {
        lappend lines "# $cell" "load $cell -silent"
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
        lappend lines [format "net %-8s class %-7s m2 %7.3f m3 %7.3f m4 %7.3f" $net [net_class $layout $net] \
            [dict get $lengths m2] [dict get $lengths m3] [dict get $lengths m4]]
    }
    lappend lines ""
    foreach instance [dict get $layout instances] {
        dict for {port net} [dict get $instance nets] {
            lappend lines [format "pin %-8s %-10s %-20s %s" $net [dict get $instance name] [dict get $instance cell] $port]
        }
    }
    return [join $lines \n]
}

# Wiring class of a net, by its part in the floorplan: the block's pins,
# the fine spine, the input and output lines of the mid stage, the short
# nets within the core row, and the other nets of the ring
proc ::floorplan::net_class {layout net} {
    if {$net in [dict get $layout ports]} {
        return control
    }
    switch -- $net {
        fine { return spine }
        r_0  { return input }
        mid  { return output }
    }
    set height [::layout::get height]
    set rows {}
    foreach instance [dict get $layout instances] {
        dict for {port own} [dict get $instance nets] {
            if {$own eq $net} {
                lappend rows [expr {[lindex [dict get $layout places [dict get $instance name]] 1] / $height}]
            }
        }
    }
    if {[llength $rows] && [lsort -unique $rows] eq [list [dict get $layout core_row]]} {
        return core
    }
    return ring
}

# ----------------------------------------------------------------------------
# Nets of a size set for the delay model
# ----------------------------------------------------------------------------

# Nets of a size set that has no block of its own: its floorplan is drawn
# in Magic into FOLDER, each placed cell is extracted alone for its in-cell
# capacitance, and the routed wiring follows the floorplan's lengths with
# the coefficients fitted to the built block. It needs ::wires and ::model.
proc ::floorplan::set_nets {set folder rc {wiring_path build/fit/wiring.tcl}} {
    file mkdir $folder
    set layout [build $set]
    set gds [file join $folder dco.gds]
    set script [file join $folder dco_layout.tcl]
    set lengths [file join $folder wires.tcl]
    foreach {path text} [list $script [script $layout $gds [file join $folder dco.lef]] \
            $lengths [report $layout]] {
        set channel [open $path w]
        puts $channel $text
        close $channel
    }
    file delete $gds
    set log [file join $folder magic.log]
    if {[catch {exec magic -dnull -noconsole -rcfile $rc $script < /dev/null >& $log}] || ![file exists $gds]} {
        error "magic failed on $script; see $log"
    }
    set drawn [::wires::drawn $lengths]
    set pins [dict get $drawn pins]
    set netlists [::wires::extract_cells $gds [::wires::pin_cells $pins] [file join $folder cells]]
    set own [::wires::in_cell $pins $netlists]
    set wiring [::wires::read_wiring $wiring_path]
    set routed [::wires::model_nets [dict get $wiring coefficients] $lengths]
    set nets {}
    dict for {net wiring_ff} $routed {
        dict set nets $net [dict create in_cell_ff [expr {[dict exists $own $net] ? [dict get $own $net] : 0.0}] \
            wiring_ff $wiring_ff]
    }
    dict set nets miller_ff [::model::coupling [dict get $netlists dco_fine_load] a y]
    return $nets
}
