# ============================================================================
# long_terms.tcl  Error of the mid terms on long devices
# ============================================================================
# Run from the project root after make predict:
#   tclsh benches/study/long_terms.tcl CORNER ...
# The long mid stage context is measured at two loads for each code, so the
# slope of its delay against load gives the stage's drive apart from the
# charge on mid. Set against equation (3) with no terms, the slopes split the
# error of the fitted terms into the drive of the main inverter, the drive
# of the on units and the charge that each on unit adds to mid. The
# first-cut mid stage context gives the same split of its drive.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib fit.tcl]

namespace eval ::long_terms {}

proc ::long_terms::long_stage {} {
    return [list [::model::library_size dco_mid_main_long] \
        [lrepeat $::sizes::context_long_units [::model::library_size dco_mid_unit_long]]]
}

# Equation (3) delay slope of a mid stage in ps per fF with ON units on, no
# terms; the long mid stage unless MAIN and UNITS are given
proc ::long_terms::model_slope {fit on {main {}} {units {}}} {
    if {![llength $main]} {
        lassign [long_stage] main units
    }
    set fall [::model::mid_pulls $main $units $on fall]
    set rise [::model::mid_pulls $main $units $on rise]
    return [expr {[::model::stage_ps $fit $fall $rise 11.0] - [::model::stage_ps $fit $fall $rise 10.0]}]
}

proc ::long_terms::positive {value what} {
    if {![string is double -strict $value] || $value <= 0.0} {
        error "long_terms: $what is '$value', not a positive number"
    }
    return $value
}

# Drive of a mid stage from the load slopes of its context PREFIX_0 and
# PREFIX_top: measured over equation (3) slope with the units off, and the
# conductance that the on units add, measured over modelled
proc ::long_terms::drive {fit prefix main units} {
    set count [llength $units]
    foreach {code on} [list 0 0 top $count] {
        set measured($code) [positive [::model::measured $fit ${prefix}_$code node_ps_per_ff] "the load slope of ${prefix}_$code"]
        set model($code) [positive [model_slope $fit $on $main $units] "the modelled slope at $on units on"]
    }
    set measured_drive [expr {1.0 / $measured(top) - 1.0 / $measured(0)}]
    set model_drive [expr {1.0 / $model(top) - 1.0 / $model(0)}]
    positive $model_drive "the modelled drive of the on units"
    if {$measured_drive <= 0.0} {
        error "long_terms: the on units of $prefix add no measured drive"
    }
    return [dict create main_k [expr {$measured(0) / $model(0)}] unit_drive [expr {$measured_drive / $model_drive}]]
}

# Parts of the error of one corner's fit:
#   main_k     measured over equation (3) slope with every unit off
#   unit_drive measured over modelled conductance that the on units add
#   error_pct  error of the fitted terms at codes 0 and top, as in the fit
#   residual_pct the same with each code's delay scaled by its measured slope
#   unit_ff    idle channel charge of one on unit in the model, and the
#              charge that closes the residual at the top code
proc ::long_terms::split_error {fit parasitics} {
    set contexts [::model::contexts $fit $parasitics]
    set terms [dict get $fit edge]
    set k [positive [dict get $terms mid k] "the mid term k"]
    set beta [dict get $terms mid beta]
    set before [expr {[dict get $terms junction_0 k] * [dict get $contexts junction_0_long d_ps]}]
    lassign [long_stage] main units
    set count [llength $units]
    set long [drive $fit mid_long $main $units]
    set ring [::model::first_ring_mid]
    set first [drive $fit mid [dict get $ring main] [dict get $ring units]]
    set result {}
    foreach {code on} [list 0 0 top $count] {
        set measured [positive [::model::measured $fit mid_long_$code node_ps] "the node delay of mid_long_$code"]
        set slope [::model::measured $fit mid_long_$code node_ps_per_ff]
        set model [model_slope $fit $on]
        set d [dict get $contexts mid_long_$code d_ps]
        dict set result $code [dict create measured_ps $measured slope $slope model_slope $model \
            error_pct [expr {100.0 * ($k * $d + $beta * $before - $measured) / $measured}] \
            scaled_ps [expr {$slope / $model * $d + $beta * $before}]]
    }
    set off [dict get $result 0]
    set top [dict get $result top]
    set extra [::model::mid_extra $fit $units $count]
    set unit_ff [expr {([dict get $extra fall] + [dict get $extra rise]) / (2.0 * $count)}]
    set short [expr {([dict get $top measured_ps] - [dict get $top scaled_ps]) / [dict get $top slope] / $count}]
    return [dict create k $k main_k [dict get $long main_k] unit_drive [dict get $long unit_drive] \
        first_main_k [dict get $first main_k] first_unit_drive [dict get $first unit_drive] \
        error_pct [list [dict get $off error_pct] [dict get $top error_pct]] \
        residual_pct [list \
            [expr {100.0 * ([dict get $off scaled_ps] / [dict get $off measured_ps] - 1.0)}] \
            [expr {100.0 * ([dict get $top scaled_ps] / [dict get $top measured_ps] - 1.0)}]] \
        unit_ff [list $unit_ff [expr {$unit_ff + $short}]]]
}

proc ::long_terms::line {name parts} {
    lassign [dict get $parts error_pct] error_off error_top
    lassign [dict get $parts residual_pct] residual_off residual_top
    lassign [dict get $parts unit_ff] model_ff closing_ff
    return [format "%-13s %6.3f %7.3f %8.3f %7.3f %8.3f %8.2f %8.2f %8.2f %8.2f %7.2f %7.2f" $name \
        [dict get $parts k] [dict get $parts main_k] [dict get $parts unit_drive] \
        [dict get $parts first_main_k] [dict get $parts first_unit_drive] \
        $error_off $error_top $residual_off $residual_top $model_ff $closing_ff]
}

# ----------------------------------------------------------------------------
# Command
# ----------------------------------------------------------------------------

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    cd $root
    if {![llength $argv]} {
        puts stderr "usage: long_terms.tcl CORNER ..."
        exit 2
    }
    if {[catch {
        set parasitics [::model::library_parasitics build/extracted $::model::context_cells]
        puts [format "%-13s %6s %7s %8s %7s %8s %8s %8s %8s %8s %7s %7s" corner k main_k unit_drv first_k first_drv \
            err_off err_top res_off res_top unit_ff need_ff]
        foreach name $argv {
            puts [::long_terms::line $name [::long_terms::split_error \
                [::fit::read [file join build fit $name.tcl]] $parasitics]]
        }
    } message]} {
        puts stderr "long_terms: $message"
        exit 1
    }
}
