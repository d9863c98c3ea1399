# ============================================================================
# second_cut.tcl  Hand-sized covering candidates through the delay model
# ============================================================================
# Run from the project root after make predict:
#   tclsh benches/study/second_cut.tcl CANDIDATES OUT
# CANDIDATES holds one candidate a line: a name and a dict of parameters
# (see candidate below). Mid unit widths step geometrically from
# unit_first to unit_last, or without those are solved for equal mid steps
# at the solve corner on the nets of the previous pass. The candidate's own
# floorplan is drawn for its nets.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root cells cells.tcl]
source [file join $root lib route.tcl]
source [file join $root lib floorplan.tcl]
source [file join $root lib fit.tcl]

namespace eval ::second_cut {
    variable corners {tt ss_hot ss_cold ff_cold}
    variable rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    variable passes 2
    variable wmax_um 1.0
}

# ----------------------------------------------------------------------------
# Candidate
# ----------------------------------------------------------------------------

proc ::second_cut::candidate {params units} {
    set first [::sizes::first_set]
    set set [dict create \
        stages        [dict get $params stages] \
        coarse        [dict get $params coarse] \
        junction_0    [dict get $params junction_0] \
        mid_main      [dict get $params mid_main] \
        mid_enable    [dict get $params mid_enable] \
        mid_units     $units \
        driver_buffer [dict get $params driver_buffer] \
        fine_driver   [dict get $params fine_driver] \
        fine_load     [dict get $params fine_load] \
        fine_loads    [dict get $params fine_loads] \
        output_buffer [dict get $first output_buffer] \
        hold          [dict get $first hold] \
        ref_ns        [dict get $first ref_ns]]
    if {[dict exists $params coarse_1]} {
        dict set set coarse_1 [dict get $params coarse_1]
    }
    set junctions {}
    set taper [dict get $params junctions]
    for {set k 1} {$k <= [dict get $params stages]} {incr k} {
        lappend junctions [lindex $taper [expr {min($k, [llength $taper]) - 1}]]
    }
    dict set set junctions $junctions
    return $set
}

# Nets of the first cut's block, with every coarse and tap net past its
# last stage taken as its last
proc ::second_cut::first_nets {stages} {
    set nets [::model::block_nets build/fit/wiring.tcl build/dco/wires.tcl build/wiring/dco_fine_load.spice]
    set last [llength [dict get [::sizes::first_set] junctions]]
    for {set k [expr {$last + 1}]} {$k <= $stages} {incr k} {
        dict set nets c_$k [dict get $nets c_$last]
        dict set nets r_$k [dict get $nets r_$last]
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Equal mid steps
# ----------------------------------------------------------------------------

# Unit widths on a 10 nm grid, and 20 nm from 0.5 um, so that a PMOS of
# twice the width folds into its fingers on the 5 nm grid
proc ::second_cut::grid {value} {
    set step [expr {$value > 0.5 ? 50.0 : 100.0}]
    return [format %.3f [expr {max(0.15, round($value * $step) / $step)}]]
}

# Unit NMOS widths, each the narrowest on the grid whose step at the solve
# corner reaches STEP_PS, at tap 0 and fine code zero; PMOS at twice NMOS
proc ::second_cut::solve_units {params nets fit terms} {
    variable wmax_um
    set count [dict get $params units]
    set step [dict get $params step_ps]
    set stages [dict get $params stages]
    set units {}
    for {set j 0} {$j < $count} {incr j} {
        set trial [concat $units [lrepeat [expr {$count - $j}] {0.15 0.30}]]
        set set [candidate $params $trial]
        set before [::model::period $fit $terms $set $nets [list $stages $j 0]]
        set low 0.15
        set high $wmax_um
        for {set round 0} {$round < 12} {incr round} {
            set middle [grid [expr {($low + $high) / 2.0}]]
            lset trial $j [list $middle [format %.3f [expr {2 * $middle}]]]
            set after [::model::period $fit $terms [candidate $params $trial] $nets [list $stages [expr {$j + 1}] 0]]
            if {$before - $after < $step} {
                set low $middle
            } else {
                set high $middle
            }
        }
        set width [grid $high]
        lappend units [list $width [format %.3f [expr {2 * $width}]]]
    }
    return $units
}

# Unit NMOS widths in geometric steps from unit_first to unit_last
proc ::second_cut::geometric {params} {
    set count [dict get $params units]
    set first [dict get $params unit_first]
    set last [dict get $params unit_last]
    set units {}
    for {set j 0} {$j < $count} {incr j} {
        set width [grid [expr {$first * pow($last / $first, $j / double(max(1, $count - 1)))}]]
        lappend units [list $width [format %.3f [expr {2 * $width}]]]
    }
    return $units
}

# ----------------------------------------------------------------------------
# Rows
# ----------------------------------------------------------------------------

proc ::second_cut::rows {set nets} {
    variable corners
    set rows {}
    foreach name $corners {
        set fit [::fit::read build/fit/$name.tcl]
        set result [::model::predict $fit [dict get $fit edge] $set $nets]
        dict set rows $name [dict create \
            highest_ps [format %.1f [dict get $result highest_ps]] \
            lowest_ps [format %.1f [dict get $result offset_ps]] \
            step_least_ps [format %.3f [dict get $result step_least_ps]] \
            step_greatest_ps [format %.3f [dict get $result step_greatest_ps]] \
            fine_over_mid [format %.3f [dict get $result fine_over_mid]] \
            mid_over_tap [format %.3f [dict get $result mid_over_tap]] \
            coverage [dict get $result coverage]]
    }
    return $rows
}

# Least margin of each row over the corners, as the figure over its limit
proc ::second_cut::margins {rows} {
    set margins {}
    dict for {name row} $rows {
        dict with row {}
        foreach {key value} [list \
                row1_highest [expr {1250.0 / $highest_ps}] \
                row1_lowest [expr {$lowest_ps / 2500.0}] \
                row2_least [expr {$step_least_ps / 0.5}] \
                row2_greatest [expr {3.0 / $step_greatest_ps}] \
                fine_over_mid [expr {$fine_over_mid / 1.2}] \
                mid_over_tap [expr {$mid_over_tap / 1.2}]] {
            if {![dict exists $margins $key] || $value < [lindex [dict get $margins $key] 0]} {
                dict set margins $key [list [format %.3f $value] $name]
            }
        }
    }
    return $margins
}

proc ::second_cut::evaluate {name params out} {
    variable rc
    variable passes
    set solve [dict get $params solve_corner]
    set fit [::fit::read build/fit/$solve.tcl]
    set terms [dict get $fit edge]
    set nets [first_nets [dict get $params stages]]
    if {[dict exists $params unit_first]} {
        set set [candidate $params [geometric $params]]
        set nets [::floorplan::set_nets $set [file join $out $name layout] $rc]
    } else {
        for {set pass 0} {$pass < $passes} {incr pass} {
            set units [solve_units $params $nets $fit $terms]
            set set [candidate $params $units]
            set nets [::floorplan::set_nets $set [file join $out $name layout] $rc]
        }
    }
    set rows [rows $set $nets]
    return [dict create set $set rows $rows margins [margins $rows]]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[llength $argv] != 2} {
    puts stderr "usage: second_cut.tcl CANDIDATES OUT"
    exit 2
}
lassign $argv candidates out
set channel [open $candidates]
set lines [split [read $channel] \n]
close $channel
file mkdir $out
foreach line $lines {
    set line [string trim $line]
    if {$line eq "" || [string index $line 0] eq "#"} {
        continue
    }
    lassign $line name params
    if {[catch {::second_cut::evaluate $name $params $out} result]} {
        puts "$name failed: $result"
        continue
    }
    set channel [open [file join $out $name.tcl] w]
    puts $channel [list set [dict get $result set]]
    dict for {corner row} [dict get $result rows] {
        puts $channel [list row $corner $row]
    }
    close $channel
    puts "$name [dict get $result margins]"
    dict for {corner row} [dict get $result rows] {
        puts "    $corner [dict remove $row coverage]"
    }
    puts "    units [dict get $result set mid_units]"
}
