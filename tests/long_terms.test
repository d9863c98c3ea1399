# ============================================================================
# long_terms.test  Error split of the long mid stage
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set script [file join $root benches study long_terms.tcl]
source $script

proc within {value expected percent} {
    if {abs($value - $expected) <= abs($expected) * $percent / 100.0} {
        return ok
    }
    return [format "%.6g against %.6g, %.2f%% off" $value $expected \
        [expr {100.0 * ($value - $expected) / $expected}]]
}

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

set fit [::fit::read build/fit/tt.tcl]
set parasitics [::model::library_parasitics build/extracted $::model::context_cells]

# Measured slopes of the long context set to chosen multiples of the
# modelled ones: the main inverter at MAIN times its slope, and the units
# adding DRIVE times their modelled conductance
proc scaled_fit {main drive} {
    set off [::long_terms::model_slope $::fit 0]
    set top [::long_terms::model_slope $::fit $::sizes::context_long_units]
    set slope_off [expr {$main * $off}]
    set slope_top [expr {1.0 / (1.0 / $slope_off + $drive * (1.0 / $top - 1.0 / $off))}]
    set result $::fit
    dict set result stage mid_long_0 node_ps_per_ff $slope_off
    dict set result stage mid_long_top node_ps_per_ff $slope_top
    return $result
}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
# With every unit off, the stage is the long main inverter alone, so its
# slope is ln 2 (Rn + Rp) with R = r / (W + w0) of the 0.5 um entries, one
# finger each.

test long-terms-hand-slope {the modelled slope with the units off is ln 2 (Rn + Rp) of the long main inverter} -body {
    set rn [dict get $fit resistance n 0.5]
    set rp [dict get $fit resistance p 0.5]
    set ohm [expr {[dict get $rn r_ohm_um] / (0.5 + [dict get $rn w0_um]) \
        + [dict get $rp r_ohm_um] / (1.0 + [dict get $rp w0_um])}]
    within [::long_terms::model_slope $fit 0] [expr {log(2.0) * $ohm * 1e-3}] 1.0
} -result ok

# ----------------------------------------------------------------------------
# Parts
# ----------------------------------------------------------------------------

test long-terms-main-k {a main slope at twice the model gives main_k 2, at half gives 0.5} -body {
    list [within [dict get [::long_terms::split_error [scaled_fit 2.0 1.0] $parasitics] main_k] 2.0 0.1] \
        [within [dict get [::long_terms::split_error [scaled_fit 0.5 1.0] $parasitics] main_k] 0.5 0.1]
} -result {ok ok}

test long-terms-unit-drive {units at half the modelled drive give 0.5, at twice give 2} -body {
    list [within [dict get [::long_terms::split_error [scaled_fit 1.0 0.5] $parasitics] unit_drive] 0.5 0.1] \
        [within [dict get [::long_terms::split_error [scaled_fit 1.0 2.0] $parasitics] unit_drive] 2.0 0.1]
} -result {ok ok}

test long-terms-unit-charge {a slower top code needs more charge per unit, a faster one less} -body {
    set base [scaled_fit 1.0 1.0]
    set parts [::long_terms::split_error $base $parasitics]
    lassign [dict get $parts unit_ff] model_ff closing_ff
    set slope [dict get $base stage mid_long_top node_ps_per_ff]
    set count $::sizes::context_long_units
    set results {}
    foreach shift {10.0 -10.0} {
        set case $base
        dict set case stage mid_long_top node_ps [expr {[dict get $base stage mid_long_top node_ps] + $shift}]
        lassign [dict get [::long_terms::split_error $case $parasitics] unit_ff] -> closing
        lappend results [within [expr {$closing - $closing_ff}] [expr {$shift / $slope / $count}] 0.1]
    }
    set results
} -result {ok ok}

test long-terms-error-matches-fit {the error at codes 0 and top is the one the fit records, whose k is not rounded} -body {
    set results {}
    foreach error [dict get [::long_terms::split_error $fit $parasitics] error_pct] \
            recorded [dict get $fit edge mid long_error_pct] {
        lappend results [expr {abs($error - $recorded) < 0.02 ? "ok" : "$error against $recorded"}]
    }
    set results
} -result {ok ok}

test long-terms-first-cut {first-cut units at half and at twice the modelled drive give 0.5 and 2} -body {
    set ring [::model::first_ring_mid]
    set main [dict get $ring main]
    set units [dict get $ring units]
    set off [::long_terms::model_slope $fit 0 $main $units]
    set top [::long_terms::model_slope $fit [llength $units] $main $units]
    set results {}
    foreach drive {0.5 2.0} {
        set case $fit
        dict set case stage mid_0 node_ps_per_ff $off
        dict set case stage mid_top node_ps_per_ff [expr {1.0 / (1.0 / $off + $drive * (1.0 / $top - 1.0 / $off))}]
        set parts [::long_terms::split_error $case $parasitics]
        lappend results [within [dict get $parts first_unit_drive] $drive 0.1] [within [dict get $parts first_main_k] 1.0 0.1]
    }
    set results
} -result {ok ok ok ok}

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test long-terms-missing-context {a fit without the top code of the long context fails} -body {
    set case $fit
    dict unset case stage mid_long_top
    refused {::long_terms::split_error $case $parasitics} "*mid_long_top*"
} -result refused

test long-terms-missing-first-cut {a fit without the first cut's top code fails} -body {
    set case $fit
    dict unset case stage mid_top
    refused {::long_terms::split_error $case $parasitics} "*context mid_top"
} -result refused

test long-terms-garbled-slope {a slope that is not a number fails} -body {
    set case $fit
    dict set case stage mid_long_0 node_ps_per_ff abc
    refused {::long_terms::split_error $case $parasitics} "*load slope of mid_long_0*"
} -result refused

test long-terms-zero-slope {a slope of zero fails} -body {
    set case $fit
    dict set case stage mid_long_top node_ps_per_ff 0
    refused {::long_terms::split_error $case $parasitics} "*load slope of mid_long_top*"
} -result refused

test long-terms-no-drive {a top slope above the off slope, so no drive from the units, fails} -body {
    set case $fit
    dict set case stage mid_long_top node_ps_per_ff [expr {2.0 * [dict get $fit stage mid_long_0 node_ps_per_ff]}]
    refused {::long_terms::split_error $case $parasitics} "*add no measured drive*"
} -result refused

test long-terms-missing-corner {the command fails on a corner without a fit} -body {
    list [catch {exec [info nameofexecutable] $script nokit} message] [string match "*nokit*" $message]
} -result {1 1}

cleanupTests
