# ============================================================================
# model.tcl  Delay model of the ring from the fitted equations
# ============================================================================

source [file join [file dirname [file normalize [info script]]] netlist.tcl]
source [file join [file dirname [file normalize [info script]]] wires.tcl]

namespace eval ::model {
    variable ln2 [expr {log(2.0)}]

    # Input-edge factors outside this range mean a context that the model
    # cannot describe, and the fit stops there
    variable beta_range {0.0 0.95}

    # Drawn cells of the stage contexts
    variable context_cells {
        dco_inv dco_csinv dco_junction dco_junction_0 dco_nand2 dco_fine_bank dco_mid_main_long dco_mid_unit_long
    }
}

# ----------------------------------------------------------------------------
# Devices from the fits
# ----------------------------------------------------------------------------
# A device is {kind length width fingers}, lengths and total widths in um.

proc ::model::um {nm} {
    return [expr {$nm / 1000.0}]
}

proc ::model::length_entry {fit kind length} {
    if {![dict exists $fit resistance $kind]} {
        error "model: the fit has no resistance of kind '$kind'"
    }
    dict for {key entry} [dict get $fit resistance $kind] {
        if {abs($key - $length) < 1e-9} {
            return $entry
        }
    }
    error "model: no fitted $kind resistance at a length of $length um; the fit holds [join [dict keys [dict get $fit resistance $kind]] {, }] um"
}

# Factor of a finger narrower than the fitted range, interpolated between
# the characterised narrow widths and one at the first fitted width
proc ::model::narrow_factor {entry width} {
    set wide $::fit::wide_from_um
    if {$width >= $wide - 1e-9} {
        return 1.0
    }
    set points [concat [dict get $entry narrow] [list $wide 1.0]]
    lassign $points x0 y0
    if {$width < $x0 - 1e-9} {
        error "model: a finger of $width um is narrower than the characterised $x0 um"
    }
    foreach {x1 y1} [lrange $points 2 end] {
        if {$width <= $x1 + 1e-9} {
            return [expr {$y0 + ($y1 - $y0) * ($width - $x0) / ($x1 - $x0)}]
        }
        set x0 $x1
        set y0 $y1
    }
    return 1.0
}

# Switching resistance in ohm, equation (4) with the fitted width offset
proc ::model::ohm {fit device} {
    lassign $device kind length width fingers
    set entry [length_entry $fit $kind $length]
    set finger [expr {$width / double($fingers)}]
    set r [dict get $entry r_ohm_um]
    set w0 [dict get $entry w0_um]
    return [expr {[narrow_factor $entry $finger] * $r / ($finger + $w0) / $fingers}]
}

# Gate or drain capacitance in fF, c0 per finger. A gate longer than
# 0.13 um takes the fit of its own length, because its area loads the net.
proc ::model::device_ff {fit section device} {
    lassign $device kind length width fingers
    if {![dict exists $fit $section $kind]} {
        error "model: the fit has no $section capacitance of kind '$kind'"
    }
    set entry [dict get $fit $section $kind]
    if {$section eq "gate" && abs($length - 0.13) > 1e-9} {
        set entry [length_fit $fit gate_length $kind $length]
    }
    return [expr {$fingers * [dict get $entry c0_ff] + [dict get $entry c_ff_per_um] * $width}]
}

# Entry of a per-length section at one characterised length
proc ::model::length_fit {fit section kind length} {
    if {![dict exists $fit $section $kind]} {
        error "model: the fit has no $section section of kind '$kind'"
    }
    dict for {key entry} [dict get $fit $section $kind] {
        if {abs($key - $length) < 1e-9} {
            return $entry
        }
    }
    error "model: no fitted $section of $kind at a length of $length um; the fit holds [join [dict keys [dict get $fit $section $kind]] {, }] um"
}

# Charge that an on mid unit's idle stack draws from mid, in fF: the NMOS
# stack follows the rising edge and the PMOS stack the falling one
proc ::model::channel_ff {fit unit edge} {
    set kind [expr {$edge eq "rise" ? "n" : "p"}]
    set width [um [dict get $unit [expr {$kind eq "n" ? "wn" : "wp"}]]]
    set fingers [::sizes::fingers [dict get $unit wn] [dict get $unit wp]]
    set entry [length_fit $fit channel $kind [um [dict get $unit le]]]
    return [expr {$fingers * [dict get $entry c0_ff] + [dict get $entry c_ff_per_um] * $width}]
}

# Series resistance of one pull branch. A mid unit's branch, the input
# device at 0.13 um under an enable device of the same width, takes the
# characterised stack where the fit holds one.
proc ::model::branch_ohm {fit devices} {
    if {[llength $devices] == 2 && [dict exists $fit stack]} {
        lassign $devices input enable
        lassign $input kind length width fingers
        if {abs($length - 0.13) < 1e-9 && [lindex $enable 0] eq $kind && abs([lindex $enable 2] - $width) < 1e-9
                && [lindex $enable 3] == $fingers} {
            set entry [length_fit $fit stack $kind [lindex $enable 1]]
            set finger [expr {$width / double($fingers)}]
            return [expr {[narrow_factor $entry $finger] * [dict get $entry r_ohm_um] \
                / ($finger + [dict get $entry w0_um]) / $fingers}]
        }
    }
    set series 0.0
    foreach device $devices {
        set series [expr {$series + [ohm $fit $device]}]
    }
    return $series
}

# Input capacitance of one NAND load in fF, on or off
proc ::model::load_ff {fit state size} {
    set entry [dict get $fit nand_load $state]
    set fingers [::sizes::fingers [dict get $size wn] [dict get $size wp]]
    return [expr {$fingers * [dict get $entry c0_ff] + [dict get $entry c_ff_per_um] * [um [dict get $size wn]]}]
}

# ----------------------------------------------------------------------------
# Cells
# ----------------------------------------------------------------------------
# Sizes are in nm, as ::sizes::check gives them. The folding follows the
# netlist writer, so every device is counted with its fingers.

proc ::model::pin_devices {base size pin} {
    dict with size {}
    switch -- $base {
        dco_inv - dco_tinv - dco_nand2 - dco_nand_load {
            set f [::sizes::fingers $wn $wp]
            set n [list n [um $l] [um $wn] $f]
            set p [list p [um $l] [um $wp] $f]
            if {$pin eq "a"} {
                return [list $n $p]
            }
            if {$pin eq "y" && $base eq "dco_tinv"} {
                return [list [list n [um $le] [um $wn] $f] [list p [um $le] [um $wp] $f]]
            }
            if {$pin eq "y"} {
                return [expr {$base eq "dco_nand2" || $base eq "dco_nand_load" ? [list $p $p $n] : [list $n $p]}]
            }
        }
        dco_csinv {
            set f [::sizes::fingers $wn $wp $wsn $wsp]
            if {$pin in {a y}} {
                return [list [list n [um $l] [um $wn] $f] [list p [um $l] [um $wp] $f]]
            }
        }
        dco_junction {
            set fa [::sizes::fingers $wn $wp]
            set fb [::sizes::fingers $wnb $wpb]
            set a [list [list n [um $l] [um $wn] $fa] [list p [um $l] [um $wp] $fa]]
            set b [list [list n [um $l] [um $wnb] $fb] [list p [um $l] [um $wpb] $fb]]
            switch -- $pin {
                a { return $a }
                b { return $b }
                y { return [concat $a $b] }
            }
        }
    }
    error "model: no pin '$pin' on a cell of kind $base"
}

# Pull branches of one edge, each {devices switching}: the devices run from
# the rail to the output, and switching is the index of the one whose gate
# moves. A NAND2 switches on input a with b held on; a junction switches on
# the side named.
proc ::model::pulls {base size edge {side a}} {
    dict with size {}
    set kind [expr {$edge eq "fall" ? "n" : "p"}]
    switch -- $base {
        dco_inv {
            set f [::sizes::fingers $wn $wp]
            set w [expr {$kind eq "n" ? $wn : $wp}]
            return [list [list [list [list $kind [um $l] [um $w] $f]] 0]]
        }
        dco_csinv {
            set f [::sizes::fingers $wn $wp $wsn $wsp]
            set w [expr {$kind eq "n" ? $wn : $wp}]
            set ws [expr {$kind eq "n" ? $wsn : $wsp}]
            return [list [list [list [list $kind [um $ls] [um $ws] $f] [list $kind [um $l] [um $w] $f]] 1]]
        }
        dco_tinv - dco_junction {
            if {$side eq "b"} {
                set wn $wnb
                set wp $wpb
            }
            if {$base eq "dco_junction"} {
                set le $l
            }
            set f [::sizes::fingers $wn $wp]
            set w [um [expr {$kind eq "n" ? $wn : $wp}]]
            return [list [list [list [list $kind [um $l] $w $f] [list $kind [um $le] $w $f]] 0]]
        }
        dco_nand2 {
            set f [::sizes::fingers $wn $wp]
            if {$kind eq "n"} {
                set device [list n [um $l] [um $wn] $f]
                return [list [list [list $device $device] 1]]
            }
            return [list [list [list [list p [um $l] [um $wp] $f]] 0]]
        }
    }
    error "model: no pull network for a cell of kind $base"
}

# ----------------------------------------------------------------------------
# Equation (3)
# ----------------------------------------------------------------------------
# One branch is the Elmore delay of its stack, t = ln 2 (R1 (C1 + C2) +
# R2 C2). A stack node between the rail and the switching device already
# sits at the rail, so it takes no charge (C1 = 0). Parallel branches add
# their conductance, with their stack nodes left out.

proc ::model::edge_ps {fit branches load_ff} {
    variable ln2
    if {[llength $branches] == 1} {
        lassign [lindex $branches 0] devices switching
        set count [llength $devices]
        set sum 0.0
        for {set i 0} {$i < $count} {incr i} {
            set moving $load_ff
            for {set j $i} {$j < $count - 1} {incr j} {
                if {$switching <= $j} {
                    set moving [expr {$moving + [device_ff $fit drain [lindex $devices $j]] \
                        + [device_ff $fit drain [lindex $devices [expr {$j + 1}]]]}]
                }
            }
            set sum [expr {$sum + [ohm $fit [lindex $devices $i]] * $moving}]
        }
        return [expr {$ln2 * $sum * 1e-3}]
    }
    set conductance 0.0
    foreach branch $branches {
        set conductance [expr {$conductance + 1.0 / [branch_ohm $fit [lindex $branch 0]]}]
    }
    return [expr {$ln2 * $load_ff / $conductance * 1e-3}]
}

# Both edges of a stage into LOAD_FF, in ps, with EXTRA fF on either edge
proc ::model::stage_ps {fit fall rise load_ff {extra {fall 0.0 rise 0.0}}} {
    return [expr {[edge_ps $fit $fall [expr {$load_ff + [dict get $extra fall]}]] \
        + [edge_ps $fit $rise [expr {$load_ff + [dict get $extra rise]}]]}]
}

# ----------------------------------------------------------------------------
# Nodes
# ----------------------------------------------------------------------------
# A node is a list of parts {label ff}. Devices add their gate or drain
# capacitance, NAND loads their on or off input capacitance, and the rest
# is in-cell and routed wiring.

proc ::model::gates {fit label base size pin} {
    set sum 0.0
    foreach device [pin_devices $base $size $pin] {
        set sum [expr {$sum + [device_ff $fit gate $device]}]
    }
    return [list $label $sum]
}

proc ::model::drains {fit label base size pin} {
    set sum 0.0
    foreach device [pin_devices $base $size $pin] {
        set sum [expr {$sum + [device_ff $fit drain $device]}]
    }
    return [list $label $sum]
}

proc ::model::total {parts} {
    set sum 0.0
    foreach {label value} $parts {
        set sum [expr {$sum + $value}]
    }
    return $sum
}

# ----------------------------------------------------------------------------
# Parasitics of the drawn cells
# ----------------------------------------------------------------------------

# Capacitance on every node of an extracted cell in fF, every capacitor
# counted for both of its nodes
proc ::model::cell_parasitics {path} {
    return [::wires::node_totals [dict get [::wires::netlist $path] capacitors]]
}

proc ::model::library_parasitics {folder cells} {
    set result {}
    foreach cell $cells {
        dict set result $cell [cell_parasitics [file join $folder $cell.spice]]
    }
    dict set result dco_fine_bank_path [file join $folder dco_fine_bank.spice]
    return $result
}

proc ::model::pin_parasitic {parasitics cell pin} {
    if {![dict exists $parasitics $cell]} {
        error "model: no extraction of cell $cell"
    }
    if {![dict exists $parasitics $cell $pin]} {
        error "model: the extraction of $cell has no node '$pin'"
    }
    return [dict get $parasitics $cell $pin]
}

# Mean coupling between the fine node and the output of one load of the
# extracted bank. The library parasitics keep only node totals, so the bank
# is read again for the pairs.
proc ::model::bank_coupling {parasitics count} {
    if {![dict exists $parasitics dco_fine_bank_path]} {
        error "model: no extraction path of the fine bank"
    }
    set sum 0.0
    foreach capacitor [dict get [::wires::netlist [dict get $parasitics dco_fine_bank_path]] capacitors] {
        lassign $capacitor one other value
        if {($one eq "fine" && [string match y_* $other]) || ($other eq "fine" && [string match y_* $one])} {
            set sum [expr {$sum + $value}]
        }
    }
    if {$sum <= 0} {
        error "model: the extracted bank holds no coupling between fine and a load output"
    }
    return [expr {$sum / $count}]
}

# ----------------------------------------------------------------------------
# Contexts of the characterisation
# ----------------------------------------------------------------------------
# The stages in context drive the drawn library cells. Each context is
# rebuilt here as a node and a stage, so that the measured delay can be set
# against equation (3) on the same load.

proc ::model::library_size {cell} {
    return [::sizes::check $cell [::sizes::defaults $cell]]
}

# Mid stage of the first-cut ring: the main inverter and the units, each
# {wn wp l} in nm
proc ::model::first_ring_mid {} {
    set main [::sizes::check dco_inv [::sizes::ring mid_main]]
    set units {}
    foreach width [::sizes::mid_widths] {
        set wn [::sizes::nm mid_unit wn $width]
        lappend units [dict create wn $wn wp [expr {2 * $wn}] l 130 le 130]
    }
    return [dict create main $main units $units]
}

# Idle-stack charge of the first ON units on each edge of mid
proc ::model::mid_extra {fit units on} {
    set extra {fall 0.0 rise 0.0}
    foreach unit [lrange $units 0 [expr {$on - 1}]] {
        foreach edge {fall rise} {
            dict set extra $edge [expr {[dict get $extra $edge] + [channel_ff $fit $unit $edge]}]
        }
    }
    return $extra
}

# Branches of the mid stage with the first ON units driving
proc ::model::mid_pulls {main units on edge} {
    set branches [pulls dco_inv $main $edge]
    foreach unit [lrange $units 0 [expr {$on - 1}]] {
        lappend branches {*}[pulls dco_tinv $unit $edge]
    }
    return $branches
}

# Drains (pin y) or gates (pin a) of the main inverter and every unit
proc ::model::mid_pin {fit main units pin} {
    set what [expr {$pin eq "y" ? "drains" : "gates"}]
    set parts [$what $fit "mid main $what" dco_inv $main $pin]
    set sum 0.0
    foreach unit $units {
        set sum [expr {$sum + [lindex [$what $fit unit dco_tinv $unit $pin] 1]}]
    }
    lappend parts "mid unit $what" $sum
    return $parts
}

# Equation (3) of every context at no extra load, both edges in ps
proc ::model::contexts {fit parasitics} {
    set inv [library_size dco_inv]
    set csinv [library_size dco_csinv]
    set junction [library_size dco_junction]
    set junction_0 [library_size dco_junction_0]
    set nand2 [library_size dco_nand2]
    set bank [library_size dco_fine_bank]
    set ring [first_ring_mid]
    set main [dict get $ring main]
    set units [dict get $ring units]
    set result {}

    # Plain inverter into the next
    set node [concat [drains $fit "inverter drains" dco_inv $inv y] [gates $fit "next gates" dco_inv $inv a] \
        [list "in-cell" [expr {[pin_parasitic $parasitics dco_inv y] + [pin_parasitic $parasitics dco_inv a]}]]]
    dict set result inverter [dict create node_ff [total $node] \
        d_ps [stage_ps $fit [pulls dco_inv $inv fall] [pulls dco_inv $inv rise] [total $node]] \
        prev_ps [stage_ps $fit [pulls dco_inv $inv fall] [pulls dco_inv $inv rise] [total $node]]]

    # Starved stage into the next and an idle junction a input; the shaping
    # stage before it drives the starved stage alone
    set node [concat [drains $fit "starved drains" dco_csinv $csinv y] [gates $fit "next gates" dco_csinv $csinv a] \
        [gates $fit "junction a gates" dco_junction $junction a] \
        [list "in-cell" [expr {[pin_parasitic $parasitics dco_csinv y] + [pin_parasitic $parasitics dco_csinv a] \
            + [pin_parasitic $parasitics dco_junction a]}]]]
    set before [concat [drains $fit "starved drains" dco_csinv $csinv y] [gates $fit "next gates" dco_csinv $csinv a] \
        [list "in-cell" [expr {[pin_parasitic $parasitics dco_csinv y] + [pin_parasitic $parasitics dco_csinv a]}]]]
    set fall [pulls dco_csinv $csinv fall]
    set rise [pulls dco_csinv $csinv rise]
    dict set result coarse [dict create node_ff [total $node] d_ps [stage_ps $fit $fall $rise [total $node]] \
        prev_ps [stage_ps $fit $fall $rise [total $before]]]

    # Junction b side into the next junction's b side
    set node [concat [drains $fit "junction drains" dco_junction $junction y] \
        [gates $fit "next b gates" dco_junction $junction b] \
        [list "in-cell" [expr {[pin_parasitic $parasitics dco_junction y] + [pin_parasitic $parasitics dco_junction b]}]]]
    set fall [pulls dco_junction $junction fall b]
    set rise [pulls dco_junction $junction rise b]
    set d [stage_ps $fit $fall $rise [total $node]]
    dict set result junction [dict create node_ff [total $node] d_ps $d prev_ps $d]

    # Junction 1 into junction 0's b side, and junction 0 into the mid
    # stage input at mid 0
    set node [concat [drains $fit "junction drains" dco_junction $junction y] \
        [gates $fit "junction 0 b gates" dco_junction $junction_0 b] \
        [list "in-cell" [expr {[pin_parasitic $parasitics dco_junction y] + [pin_parasitic $parasitics dco_junction_0 b]}]]]
    set one [stage_ps $fit $fall $rise [total $node]]
    set node [concat [drains $fit "junction 0 drains" dco_junction $junction_0 y] [mid_pin $fit $main $units a] \
        [list "in-cell" [pin_parasitic $parasitics dco_junction_0 y]]]
    dict set result junction_0 [dict create node_ff [total $node] \
        d_ps [stage_ps $fit [pulls dco_junction $junction_0 fall b] [pulls dco_junction $junction_0 rise b] [total $node]] \
        prev_ps $one]

    # Mid stage into the fine driver at the lowest and the top mid code
    set node [concat [mid_pin $fit $main $units y] [gates $fit "fine driver gates" dco_nand2 $nand2 a] \
        [list "in-cell" [pin_parasitic $parasitics dco_nand2 a]]]
    foreach {code on} [list 0 0 top [llength $units]] {
        dict set result mid_$code [dict create node_ff [total $node] \
            d_ps [stage_ps $fit [mid_pulls $main $units $on fall] [mid_pulls $main $units $on rise] [total $node] \
                [mid_extra $fit $units $on]]]
    }

    # Long mid stage of the drawn cells into the fine driver
    set long_main [library_size dco_mid_main_long]
    set long_units [lrepeat $::sizes::context_long_units [library_size dco_mid_unit_long]]
    set node [concat [mid_pin $fit $long_main $long_units y] [gates $fit "fine driver gates" dco_nand2 $nand2 a] \
        [list "in-cell" [expr {[pin_parasitic $parasitics dco_mid_main_long y] \
            + $::sizes::context_long_units * [pin_parasitic $parasitics dco_mid_unit_long y] \
            + [pin_parasitic $parasitics dco_nand2 a]}]]]
    foreach {code on} [list 0 0 top [llength $long_units]] {
        dict set result mid_long_$code [dict create node_ff [total $node] \
            d_ps [stage_ps $fit [mid_pulls $long_main $long_units $on fall] [mid_pulls $long_main $long_units $on rise] \
                [total $node] [mid_extra $fit $long_units $on]]]
    }

    # Junction 0 side a into the long mid stage's input
    set node [concat [drains $fit "junction 0 drains" dco_junction $junction_0 y] [mid_pin $fit $long_main $long_units a] \
        [list "in-cell" [expr {[pin_parasitic $parasitics dco_junction_0 y] + [pin_parasitic $parasitics dco_mid_main_long a] \
            + $::sizes::context_long_units * [pin_parasitic $parasitics dco_mid_unit_long a]}]]]
    dict set result junction_0_long [dict create node_ff [total $node] \
        d_ps [stage_ps $fit [pulls dco_junction $junction_0 fall a] [pulls dco_junction $junction_0 rise a] [total $node]]]

    # Fine driver into the bank with every load off, the output buffer,
    # the first starved stage and junction 0's a input
    set loads [expr {[dict get $bank count] * [load_ff $fit off $bank]}]
    set node [concat [drains $fit "fine driver drains" dco_nand2 $nand2 y] [list "loads off" $loads] \
        [gates $fit "output buffer gates" dco_inv $inv a] [gates $fit "starved gates" dco_csinv $csinv a] \
        [gates $fit "junction 0 a gates" dco_junction $junction_0 a] \
        [list "in-cell" [expr {[pin_parasitic $parasitics dco_nand2 y] + [pin_parasitic $parasitics dco_fine_bank fine] \
            + [pin_parasitic $parasitics dco_inv a] + [pin_parasitic $parasitics dco_csinv a] \
            + [pin_parasitic $parasitics dco_junction_0 a]}]]]
    dict set result nand [dict create node_ff [total $node] \
        d_ps [stage_ps $fit [pulls dco_nand2 $nand2 fall] [pulls dco_nand2 $nand2 rise] [total $node]]]
    return $result
}

# ----------------------------------------------------------------------------
# Input-edge terms
# ----------------------------------------------------------------------------
# Every stage adds t = k D + beta k_in D_in to the period, where D is
# equation (3) on both edges, k the ratio of the measured delay to it, and
# k_in D_in the own part of the stage before, which stands for the edge
# that it receives. beta is what a load on a node adds to the gate after
# it, against what it adds to the node's own stage (the loop over node
# slope less one). The fine driver takes k and beta from its two input
# edges, at the lowest and the top mid code, and the mid stage from its two
# drives on one input edge. Note that a stage hands on only its own part
# and not what its input edge added to it: held runs of the first cut at
# mid 0 and 1 showed the driver buffer restoring the slow edge of the mid
# stage, so that the buffer, the fine driver and junction 0 after it passed
# on far less of the mid stage's change than a chained term gives.

proc ::model::check_beta {name beta} {
    variable beta_range
    lassign $beta_range low high
    if {![string is double -strict $beta] || $beta < $low || $beta > $high} {
        error [format "model: the input-edge factor of %s is %s, outside %g to %g" $name $beta $low $high]
    }
    return $beta
}

proc ::model::measured {fit context key} {
    if {![dict exists $fit stage $context $key]} {
        error "model: the fit has no stage context $context"
    }
    return [dict get $fit stage $context $key]
}

proc ::model::edge_terms {fit parasitics} {
    set contexts [contexts $fit $parasitics]
    set terms {}

    # Chains of like stages
    foreach {kind context} {inverter inverter coarse coarse junction junction} {
        set beta [check_beta $kind [expr {[measured $fit $context loop_over_node] - 1.0}]]
        set d [dict get $contexts $kind d_ps]
        set before [dict get $contexts $kind prev_ps]
        set k [expr {[measured $fit $context node_ps] / ($d + $beta * $before)}]
        dict set terms $kind [dict create k [format %.4f $k] beta [format %.4f $beta] d_ps [format %.2f $d]]
    }

    # Junction 0 is the gate after junction 1 in its context
    set beta [check_beta junction_0 [expr {[measured $fit junction_one loop_over_node] - 1.0}]]
    set one [measured $fit junction_one node_ps]
    set zero [expr {[measured $fit junction_one loop_ps] - $one}]
    set one_own [expr {[dict get $terms junction k] * [dict get $contexts junction_0 prev_ps]}]
    set d [dict get $contexts junction_0 d_ps]
    set k [expr {($zero - $beta * $one_own) / $d}]
    set zero_own [expr {$k * $d}]
    dict set terms junction_0 [dict create k [format %.4f $k] beta [format %.4f $beta] d_ps [format %.2f $d]]

    # The mid stage takes one input edge, from junction 0, at two drives
    set slow [measured $fit mid_0 node_ps]
    set fast [measured $fit mid_top node_ps]
    set d_slow [dict get $contexts mid_0 d_ps]
    set d_fast [dict get $contexts mid_top d_ps]
    if {abs($d_slow - $d_fast) < 1e-6} {
        error "model: the mid stage has equal drives at its lowest and top code"
    }
    set k [expr {($slow - $fast) / ($d_slow - $d_fast)}]
    set beta [check_beta mid [expr {($fast - $k * $d_fast) / $zero_own}]]

    # Error of the terms on a mid stage of long devices, driven by its own
    # junction 0, signed as model over measured less one
    set errors {}
    set before [expr {[dict get $terms junction_0 k] * [dict get $contexts junction_0_long d_ps]}]
    foreach code {0 top} {
        set measured [measured $fit mid_long_$code node_ps]
        set model [expr {$k * [dict get $contexts mid_long_$code d_ps] + $beta * $before}]
        lappend errors [format %.2f [expr {100.0 * ($model - $measured) / $measured}]]
    }
    dict set terms mid [dict create k [format %.4f $k] beta [format %.4f $beta] d_ps [format %.2f $d_fast] \
        long_error_pct $errors]

    # Fine driver at tap 0 from its two input edges
    set slow [measured $fit fine_tap0_mid0 node_ps]
    set fast [measured $fit fine_tap0_midtop node_ps]
    set mid_k [dict get $terms mid k]
    set slow_in [expr {$mid_k * $d_slow}]
    set fast_in [expr {$mid_k * $d_fast}]
    if {abs($slow_in - $fast_in) < 1e-6} {
        error "model: the fine driver's two input edges are equal"
    }
    set beta [check_beta nand [expr {($slow - $fast) / ($slow_in - $fast_in)}]]
    set d [dict get $contexts nand d_ps]
    dict set terms nand [dict create k [format %.4f [expr {($fast - $beta * $fast_in) / $d}]] \
        beta [format %.4f $beta] d_ps [format %.2f $d]]

    # Effective input capacitance step of one load at the library width:
    # the mean step of the bank switched from off to on, over the loop
    # sensitivity of the node with the loads off
    set bank [library_size dco_fine_bank]
    set count [dict get $bank count]
    set load [dict create width_um [um [dict get $bank wn]] count $count \
        coupling_ff [format %.5f [bank_coupling $parasitics $count]]]
    foreach tap {0 1} {
        foreach code {mid0 midtop} {
            set context fine_tap${tap}_$code
            set step [expr {([measured $fit ${context}_on loop_ps] - [measured $fit $context loop_ps]) / double($count)}]
            set delta [expr {$step / [measured $fit $context loop_ps_per_ff]}]
            if {$delta <= 0} {
                error [format "model: the bank of %s steps by %.4g ps per load, not up" $context $step]
            }
            dict set load tap${tap}_${code}_ff [format %.5f $delta]
        }
    }
    dict set terms load $load

    dict for {kind entry} [dict remove $terms load] {
        foreach key [dict keys $entry k*] {
            if {[dict get $entry $key] <= 0} {
                error "model: the delay factor $key of $kind is [dict get $entry $key], not positive"
            }
        }
    }
    return $terms
}

# ----------------------------------------------------------------------------
# Ring
# ----------------------------------------------------------------------------
# NETS holds, for every net of the block, its in-cell capacitance
# from the placed cells and its routed wiring from the floorplan's lengths,
# and miller_ff, the input-to-output coupling of one fine load. A load that
# is on swings its output against its input, so that coupling counts once
# more for each load on.

proc ::model::net_parts {nets net} {
    foreach key {in_cell_ff wiring_ff} {
        if {![dict exists $nets $net $key]} {
            error "model: no $key of net $net"
        }
    }
    return [list "$net in-cell" [dict get $nets $net in_cell_ff] "$net wiring" [dict get $nets $net wiring_ff]]
}

# Stages of the loop at CODE {coarse mid fine}, in signal order from the
# fine driver. Each is {name kind fall rise node}.
proc ::model::loop {fit set nets code} {
    set checked [::netlist::check_set $set]
    dict with checked {}
    lassign $code coarse_code mid_code fine_code
    set tap [expr {$coarse_code >= $stages ? 0 : $stages - $coarse_code}]
    set count [llength $mid_units]
    set on_mid [expr {min($mid_code, $count)}]
    set on_fine [expr {$fine_loads - min($fine_code, $fine_loads)}]
    set sizes [concat [list $junction_0] $junctions]
    set loop {}

    # Fine driver into fine
    set node [concat [drains $fit "fine driver drains" dco_nand2 $fine_driver y] \
        [list "loads on" [expr {$on_fine * [load_ff $fit on $fine_load]}] \
            "loads off" [expr {($fine_loads - $on_fine) * [load_ff $fit off $fine_load]}] \
            "loads on, output coupling" [expr {$on_fine * [dict get $nets miller_ff]}]] \
        [gates $fit "output buffer gates" dco_inv [lindex $output_buffer 0] a] \
        [gates $fit "junction 0 a gates" dco_junction $junction_0 a] \
        [net_parts $nets fine]]
    if {$stages > 0} {
        lappend node {*}[gates $fit "coarse 1 gates" dco_csinv $coarse_1 a]
    }
    lappend loop [list "fine driver" nand [pulls dco_nand2 $fine_driver fall] [pulls dco_nand2 $fine_driver rise] $node]

    # Coarse stages up to the tap
    for {set k 1} {$k <= $tap} {incr k} {
        set size [expr {$k == 1 ? $coarse_1 : $coarse}]
        set node [concat [drains $fit "coarse $k drains" dco_csinv $size y] \
            [gates $fit "junction $k a gates" dco_junction [lindex $sizes $k] a] [net_parts $nets c_$k]]
        if {$k < $stages} {
            lappend node {*}[gates $fit "coarse [expr {$k + 1}] gates" dco_csinv $coarse a]
        }
        lappend loop [list "coarse $k" coarse [pulls dco_csinv $size fall] [pulls dco_csinv $size rise] $node]
    }

    # Junctions back from the tap; junction 0 drives the mid stage input
    for {set k $tap} {$k >= 0} {incr k -1} {
        set size [lindex $sizes $k]
        set side [expr {$k == $tap ? "a" : "b"}]
        set node [concat [drains $fit "junction $k drains" dco_junction $size y] [net_parts $nets r_$k]]
        if {$k > 0} {
            lappend node {*}[gates $fit "junction [expr {$k - 1}] b gates" dco_junction [lindex $sizes [expr {$k - 1}]] b]
        } else {
            lappend node {*}[mid_pin $fit $mid_main $mid_units a]
        }
        lappend loop [list "junction $k $side" [expr {$k == 0 ? "junction_0" : "junction"}] \
            [pulls dco_junction $size fall $side] [pulls dco_junction $size rise $side] $node]
    }

    # Mid stage, then the driver buffer when there is one
    set next [expr {[llength $driver_buffer] ? [list dco_inv [lindex $driver_buffer 0]] : [list dco_nand2 $fine_driver]}]
    set node [concat [mid_pin $fit $mid_main $mid_units y] [gates $fit "mid load gates" {*}$next a] [net_parts $nets mid]]
    lappend loop [list "mid stage" mid [mid_pulls $mid_main $mid_units $on_mid fall] \
        [mid_pulls $mid_main $mid_units $on_mid rise] $node [mid_extra $fit $mid_units $on_mid]]
    foreach index {0 1} net {mid_b mid_c} {
        if {![llength $driver_buffer]} {
            break
        }
        set size [lindex $driver_buffer $index]
        set next [expr {$index == 0 ? [list dco_inv [lindex $driver_buffer 1]] : [list dco_nand2 $fine_driver]}]
        set node [concat [drains $fit "buffer [expr {$index + 1}] drains" dco_inv $size y] \
            [gates $fit "buffer load gates" {*}$next a] [net_parts $nets $net]]
        lappend loop [list "driver buffer [expr {$index + 1}]" inverter [pulls dco_inv $size fall] \
            [pulls dco_inv $size rise] $node]
    }
    return $loop
}

proc ::model::term {terms kind key} {
    if {![dict exists $terms $kind $key]} {
        error "model: no input-edge term $key of stage kind $kind"
    }
    return [dict get $terms $kind $key]
}

# Period of the loop at CODE in ps, and every stage with its load, equation
# (3) delay and delay with its input edge. Each stage takes its input edge
# from the own part of the one before, around the loop.
proc ::model::solve {fit terms set nets code} {
    set stages {}
    foreach stage [loop $fit $set $nets $code] {
        lassign $stage name kind fall rise node extra
        if {$extra eq ""} {
            set extra {fall 0.0 rise 0.0}
        }
        set load [total $node]
        set d [stage_ps $fit $fall $rise $load $extra]
        lappend stages [dict create name $name kind $kind load_ff $load extra_ff $extra parts $node d_ps $d \
            k [term $terms $kind k] beta [term $terms $kind beta]]
    }
    set count [llength $stages]
    set own [lmap stage $stages {expr {[dict get $stage k] * [dict get $stage d_ps]}}]
    set delays {}
    for {set n 0} {$n < $count} {incr n} {
        set before [lindex $own [expr {($n + $count - 1) % $count}]]
        lappend delays [expr {[lindex $own $n] + [dict get [lindex $stages $n] beta] * $before}]
    }
    set result {}
    foreach stage $stages delay $delays {
        lappend result [dict set stage t_ps $delay]
    }
    return [dict create period_ps [tcl::mathop::+ {*}$delays] stages $result]
}

proc ::model::period {fit terms set nets code} {
    return [dict get [solve $fit $terms $set $nets $code] period_ps]
}

# ----------------------------------------------------------------------------
# Parasitics of the block
# ----------------------------------------------------------------------------

# Capacitance between two nodes of an extracted cell in fF
proc ::model::coupling {path one other} {
    set sum 0.0
    set found 0
    foreach capacitor [dict get [::wires::netlist $path] capacitors] {
        lassign $capacitor a b value
        if {[lsort [list $a $b]] eq [lsort [list $one $other]]} {
            set sum [expr {$sum + $value}]
            set found 1
        }
    }
    if {!$found} {
        error "model: $path holds no capacitor between $one and $other"
    }
    return $sum
}

# In-cell capacitance of every net from the wiring file, routed wiring from
# the floorplan's lengths and its fitted coefficients, and the coupling of
# one placed fine load
proc ::model::block_nets {wiring_path lengths_path load_path} {
    set wiring [::wires::read_wiring $wiring_path]
    set routed [::wires::model_nets [dict get $wiring coefficients] $lengths_path]
    set nets {}
    dict for {net values} [dict get $wiring nets] {
        if {![dict exists $routed $net]} {
            error "model: net $net of $wiring_path is not in $lengths_path"
        }
        dict set nets $net [dict create in_cell_ff [dict get $values in_cell_ff] wiring_ff [dict get $routed $net]]
    }
    dict set nets miller_ff [coupling $load_path a y]
    return $nets
}

# ----------------------------------------------------------------------------
# Prediction
# ----------------------------------------------------------------------------

# Fine step of one load in ps at a coarse and mid code. The loop slope of
# the fine node, fitted in context with the gate that the tap puts after
# it, is interpolated between the lowest and the top mid code by the share
# of the mid units' width that is on, and scaled by the fine driver's
# equation (3) slope against the characterised driver. It multiplies the
# effective input capacitance step of one load, measured in context at the
# library width and scaled to the load's width by its on less off
# capacitance and its output coupling. Note that the share is taken from
# the code and not from the fine driver's input edge: held runs of the
# block with the driver buffer moved with the mid code as far as the
# contexts without it, although the buffer's edge hardly moves.
proc ::model::fine_step {fit terms set nets coarse mid} {
    set checked [::netlist::check_set $set]
    set stages [dict get $checked stages]
    set tap [expr {$coarse >= $stages ? 0 : $stages - $coarse}]
    set next [expr {$tap == 0 ? 0 : 1}]

    # Share of the mid drive that is on
    set all 0
    set part 0
    set index 0
    foreach unit [dict get $checked mid_units] {
        incr all [dict get $unit wn]
        if {$index < $mid} {
            incr part [dict get $unit wn]
        }
        incr index
    }
    set share [expr {double($part) / $all}]
    set slow [measured $fit fine_tap${next}_mid0 loop_ps_per_ff]
    set fast [measured $fit fine_tap${next}_midtop loop_ps_per_ff]
    set loop [expr {$slow + ($fast - $slow) * $share}]

    set library [library_size dco_nand2]
    set scale [expr {[slope_ps $fit dco_nand2 [dict get $checked fine_driver]] / [slope_ps $fit dco_nand2 $library]}]

    # Effective capacitance step of one load of the set's width
    set load [term $terms load width_um]
    set characterised [expr {[term $terms load tap${next}_mid0_ff] + ([term $terms load tap${next}_midtop_ff] \
        - [term $terms load tap${next}_mid0_ff]) * $share}]
    set own [dict get $checked fine_load]
    set reference [dict create wn [expr {round($load * 1000)}] wp [expr {round($load * 1000)}] l 130]
    set width_ratio [expr {([load_ff $fit on $own] - [load_ff $fit off $own] + [dict get $nets miller_ff]) \
        / ([load_ff $fit on $reference] - [load_ff $fit off $reference] + [term $terms load coupling_ff])}]
    set delta [expr {$characterised * $width_ratio}]

    set sensitivity [expr {$loop * $scale}]
    return [dict create step_ps [expr {$sensitivity * $delta}] sensitivity_ps_per_ff $sensitivity \
        scale $scale delta_ff $delta share $share]
}

# Equation (3) slope of a stage against its load, ps per fF
proc ::model::slope_ps {fit base size} {
    set fall [pulls $base $size fall]
    set rise [pulls $base $size rise]
    return [expr {[stage_ps $fit $fall $rise 1.0] - [stage_ps $fit $fall $rise 0.0]}]
}

# Least and greatest of a list of numbers
proc ::model::span {values} {
    if {![llength $values]} {
        error "model: no values to take a range of"
    }
    return [list [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values]]
}

# Every prediction of one corner
proc ::model::predict {fit terms set nets} {
    set stages [dict get $set stages]
    set top_mid [llength [dict get $set mid_units]]
    set top_fine [dict get $set fine_loads]
    set result [dict create offset_ps [period $fit $terms $set $nets {0 0 0}] \
        highest_ps [period $fit $terms $set $nets [list $stages $top_mid $top_fine]]]

    # Fine steps at taps 0 and 1, at the lowest and the top mid code
    set all {}
    foreach tap {0 1} {
        foreach code [list 0 $top_mid] name {mid0 midtop} {
            set step [dict get [fine_step $fit $terms $set $nets [expr {$stages - $tap}] $code] step_ps]
            dict set result step_tap${tap}_${name}_ps $step
            lappend all $step
        }
    }
    lassign [span $all] least greatest
    dict set result step_least_ps $least
    dict set result step_greatest_ps $greatest

    # Period of every coarse and mid code at fine zero
    set table {}
    for {set coarse 0} {$coarse <= $stages} {incr coarse} {
        for {set mid 0} {$mid <= $top_mid} {incr mid} {
            lappend table [list $coarse $mid [period $fit $terms $set $nets [list $coarse $mid 0]]]
        }
    }
    dict set result table $table

    # Coverage: fine range over each mid step at taps 0 and 1, and mid range
    # over each tap step, at fine zero. Every step, range and ratio is kept.
    set coverage {}
    set fine_over_mid {}
    foreach tap {0 1} coarse [list $stages [expr {$stages - 1}]] {
        set steps {}
        set ranges {}
        set ratios {}
        for {set mid 0} {$mid < $top_mid} {incr mid} {
            set low [lindex $table [expr {$coarse * ($top_mid + 1) + $mid}] 2]
            set range [expr {$top_fine * [dict get [fine_step $fit $terms $set $nets $coarse $mid] step_ps]}]
            set step [expr {$low - [lindex $table [expr {$coarse * ($top_mid + 1) + $mid + 1}] 2]}]
            lappend steps $step
            lappend ranges $range
            lappend ratios [ratio $range $step]
        }
        dict set coverage mid_steps_tap$tap $steps
        dict set coverage fine_ranges_tap$tap $ranges
        dict set coverage fine_over_mid_tap$tap $ratios
        lappend fine_over_mid {*}$ratios
    }
    set steps {}
    set ranges {}
    set ratios {}
    for {set coarse 0} {$coarse < $stages} {incr coarse} {
        set low [lindex $table [expr {$coarse * ($top_mid + 1)}] 2]
        set range [expr {$low - [lindex $table [expr {$coarse * ($top_mid + 1) + $top_mid}] 2]}]
        set step [expr {$low - [lindex $table [expr {($coarse + 1) * ($top_mid + 1)}] 2]}]
        lappend steps $step
        lappend ranges $range
        lappend ratios [ratio $range $step]
    }
    dict set coverage tap_steps $steps
    dict set coverage mid_ranges $ranges
    dict set coverage mid_over_tap $ratios
    dict set result coverage $coverage
    dict set result fine_over_mid [lindex [span $fine_over_mid] 0]
    dict set result mid_over_tap [lindex [span $ratios] 0]
    return $result
}

proc ::model::ratio {range step} {
    if {$step <= 0} {
        error [format "model: a predicted step of %.4g ps is not positive" $step]
    }
    return [expr {$range / $step}]
}

# ----------------------------------------------------------------------------
# Prediction file
# ----------------------------------------------------------------------------

namespace eval ::model {
    # Figures of every corner line, in this order
    variable figures {
        offset_ps highest_ps f_lowest_mhz f_highest_mhz
        step_tap0_mid0_ps step_tap0_midtop_ps step_tap1_mid0_ps step_tap1_midtop_ps
        step_least_ps step_greatest_ps fine_over_mid mid_over_tap
    }
}

proc ::model::corner_line {name result} {
    variable figures
    dict set result f_lowest_mhz [expr {1e6 / [dict get $result offset_ps]}]
    dict set result f_highest_mhz [expr {1e6 / [dict get $result highest_ps]}]
    set words [list corner $name]
    foreach key $figures {
        lappend words $key [format %.4f [dict get $result $key]]
    }
    return [join $words]
}

# Every step, range and ratio of the coverage rows, in ps, by coarse code
# from code zero and by mid code from mid zero
proc ::model::coverage_line {name result} {
    set fields {}
    dict for {key values} [dict get $result coverage] {
        lappend fields $key [lmap value $values {format %.4f $value}]
    }
    return [list coverage $name $fields]
}

proc ::model::table_line {name result} {
    set rows [lmap row [dict get $result table] {
        lassign $row coarse mid period
        list $coarse $mid [format %.2f $period]
    }]
    return [list table $name $rows]
}

proc ::model::write_file {path title source lines} {
    set rule "# [string repeat = 76]"
    set text [join [concat [list $rule "# [file tail $path]  $title" "# Written by $source; do not edit." $rule ""] $lines] \n]
    file mkdir [file dirname $path]
    set channel [open $path.partial w]
    puts $channel $text
    close $channel
    file rename -force $path.partial $path
    return $path
}

# Prediction of one corner from the file; a missing file, corner or figure
# and any line that does not parse are errors
proc ::model::read_prediction {path corner} {
    variable figures
    if {![file isfile $path]} {
        error "model: no prediction file $path; run make predict"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set found {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || $count < 2} {
            error "model: unparsed line '$line' in $path"
        }
        switch -- [lindex $line 0] {
            corner {
                set values [lrange $line 2 end]
                if {[llength $values] % 2 != 0 || [dict keys $values] ne [list {*}$figures]} {
                    error "model: unparsed line '$line' in $path"
                }
                dict for {key value} $values {
                    if {![string is double -strict $value] || $value <= 0} {
                        error "model: $key '$value' of corner [lindex $line 1] in $path is not a positive number"
                    }
                }
                dict set found [lindex $line 1] $values
            }
            table - coverage {
                if {$count != 3} {
                    error "model: unparsed line '[string range $line 0 60]' in $path"
                }
            }
            default {
                error "model: unparsed line '[string range $line 0 60]' in $path"
            }
        }
    }
    if {![dict exists $found $corner]} {
        error "model: $path holds no prediction for corner '$corner'"
    }
    return [dict get $found $corner]
}

# Coverage steps of one corner from the prediction file; a missing corner,
# key or number is an error
proc ::model::read_coverage {path corner} {
    read_prediction $path $corner
    set channel [open $path]
    set text [read $channel]
    close $channel
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[string match "coverage *" $line] && [lindex $line 1] eq $corner} {
            set fields [lindex $line 2]
            if {[llength $fields] % 2} {
                error "model: unparsed coverage of corner $corner in $path"
            }
            foreach key {mid_steps_tap0 fine_ranges_tap0 fine_over_mid_tap0 mid_steps_tap1 fine_ranges_tap1
                         fine_over_mid_tap1 tap_steps mid_ranges mid_over_tap} {
                if {![dict exists $fields $key] || ![llength [dict get $fields $key]]} {
                    error "model: the coverage of corner $corner in $path has no $key"
                }
                foreach value [dict get $fields $key] {
                    if {![string is double -strict $value]} {
                        error "model: $key of corner $corner in $path holds '$value', not a number"
                    }
                }
            }
            return $fields
        }
    }
    error "model: $path holds no coverage for corner '$corner'"
}

# ----------------------------------------------------------------------------
# Trace of the sizes
# ----------------------------------------------------------------------------
# Every device of the loop and its loads, with the size, where the size came
# from, and the equations and fitted coefficients that use it at the corner
# of FIT.

proc ::model::device_trace {fit stage role device} {
    lassign $device kind length width fingers
    set entry [length_entry $fit $kind $length]
    set finger [expr {$width / double($fingers)}]
    return [list size [list stage $stage role $role kind $kind w_um [format %.3f $width] l_um [format %.3f $length] \
        fingers $fingers \
        resistance [list equation "(4) R = n r / (W / f + w0) / f" r_ohm_um [dict get $entry r_ohm_um] \
            w0_um [dict get $entry w0_um] narrow [format %.4f [narrow_factor $entry $finger]] \
            ohm [format %.1f [ohm $fit $device]]] \
        gate [list equation "C = f c0 + c W" c0_ff [dict get $fit gate $kind c0_ff] \
            c_ff_per_um [dict get $fit gate $kind c_ff_per_um] ff [format %.4f [device_ff $fit gate $device]]] \
        drain [list equation "C = f c0 + c W" c0_ff [dict get $fit drain $kind c0_ff] \
            c_ff_per_um [dict get $fit drain $kind c_ff_per_um] ff [format %.4f [device_ff $fit drain $device]]]]]
}

proc ::model::trace {fit terms set nets origin} {
    set lines [list [list origin $origin] [list corner [dict get $fit corner name]]]
    set stages [dict get $set stages]
    set top_mid [llength [dict get $set mid_units]]

    # Pull devices of every stage of the longest loop and of tap 0, with
    # the equation (3) delay and the input-edge term that they enter
    set seen {}
    foreach code [list {0 0 0} [list $stages $top_mid 0]] {
        set solved [solve $fit $terms $set $nets $code]
        foreach stage [loop $fit $set $nets $code] item [dict get $solved stages] {
            lassign $stage name kind fall rise node
            if {[dict exists $seen $name]} {
                continue
            }
            dict set seen $name 1
            lappend lines [list stage $name kind $kind code $code equation "(3) t = ln 2 (R1 (C1 + C2) + R2 C2) on each edge" \
                load_ff [format %.3f [dict get $item load_ff]] d_ps [format %.2f [dict get $item d_ps]] \
                k [dict get $item k] beta [dict get $item beta] t_ps [format %.2f [dict get $item t_ps]]]
            foreach {edge branches} [list fall $fall rise $rise] {
                foreach branch $branches {
                    set position 0
                    foreach device [lindex $branch 0] {
                        set role [expr {$position == [lindex $branch 1] ? "switching" : "series"}]
                        set key [list $name $edge $device $role]
                        if {![dict exists $seen $key]} {
                            dict set seen $key 1
                            lappend lines [device_trace $fit $name "$edge $role" $device]
                        }
                        incr position
                    }
                }
            }
        }
    }

    # Devices off the loop: the output buffer, which loads fine with its
    # gates, and the select and enable inverters, which switch only with
    # the code
    set checked [::netlist::check_set $set]
    set index 1
    foreach size [dict get $checked output_buffer] {
        foreach device [pin_devices dco_inv $size a] {
            lappend lines [device_trace $fit "output buffer $index" "off the loop" $device]
        }
        incr index
    }
    set index 0
    foreach size [concat [list [dict get $checked junction_0]] [dict get $checked junctions]] {
        dict with size {}
        foreach device [pin_devices dco_inv [dict create wn $wen wp $wep l $l] a] {
            lappend lines [device_trace $fit "junction $index select" "off the loop" $device]
        }
        incr index
    }
    set unit [lindex [dict get $checked mid_units] 0]
    foreach device [pin_devices dco_inv [dict create wn [dict get $unit wen] wp [dict get $unit wep] l [dict get $unit l]] a] {
        lappend lines [device_trace $fit "mid unit enable" "off the loop" $device]
    }

    # Fine loads: input capacitance on and off and the output coupling
    set load [dict get $checked fine_load]
    lappend lines [list load fine_load w_um [um [dict get $load wn]] equation "C = f c0 + c W" \
        on_ff [format %.4f [load_ff $fit on $load]] off_ff [format %.4f [load_ff $fit off $load]] \
        coupling_ff [format %.4f [dict get $nets miller_ff]]]
    return $lines
}
