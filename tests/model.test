# ============================================================================
# model.test  Delay model, prediction file and hand checks
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib spec.tcl]
source [file join $root lib fit.tcl]
source [file join $root lib bench.tcl]

set folder [file join $root build test model]
file delete -force $folder
file mkdir $folder

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

proc within {value expected percent} {
    if {abs($value - $expected) <= abs($expected) * $percent / 100.0} {
        return ok
    }
    return [format "%.6g against %.6g, %.2f%% off" $value $expected \
        [expr {100.0 * ($value - $expected) / $expected}]]
}

proc write_case {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Hand-sized ring
# ----------------------------------------------------------------------------
# Round fitted figures: r of 3000 ohm um (NMOS) and 6000 ohm um (PMOS) at
# 0.13 um and twice that at 0.5 um, no width offset or narrow factor, gates
# of 2 fF per um and drains of 1 fF per um. NAND loads take 4 fF per um on
# and 2 off.

set hand_fit {
    resistance {
        n {0.13 {r_ohm_um 3000 w0_um 0 narrow {0.15 1.0 0.2 1.0}} 0.5 {r_ohm_um 6000 w0_um 0 narrow {0.15 1.0 0.2 1.0}}}
        p {0.13 {r_ohm_um 6000 w0_um 0 narrow {0.15 1.0 0.2 1.0}} 0.5 {r_ohm_um 12000 w0_um 0 narrow {0.15 1.0 0.2 1.0}}}
    }
    gate      {n {c0_ff 0 c_ff_per_um 2.0} p {c0_ff 0 c_ff_per_um 2.0}}
    drain     {n {c0_ff 0 c_ff_per_um 1.0} p {c0_ff 0 c_ff_per_um 1.0}}
    nand_load {on {c0_ff 0 c_ff_per_um 4.0} off {c0_ff 0 c_ff_per_um 2.0}}
    channel   {n {0.13 {c0_ff 0 c_ff_per_um 0.0}} p {0.13 {c0_ff 0 c_ff_per_um 0.0}}}
}

# One coarse stage, one mid unit, one fine load and no driver buffer
proc hand_set {args} {
    set set {
        stages        1
        coarse        {wn 0.30 wp 0.60 l 0.13 wsn 0.30 wsp 0.60 ls 0.50}
        junction_0    {wn 1.00 wp 2.00 wen 0.15 wep 0.30 l 0.13}
        junctions     {{wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}}
        mid_main      {wn 0.15 wp 0.30 l 0.13}
        mid_enable    {wen 0.15 wep 0.30 l 0.13}
        mid_units     {{0.15 0.30}}
        driver_buffer {}
        fine_driver   {wn 1.00 wp 1.00 l 0.13}
        fine_load     {wn 0.15 wp 0.15 l 0.13}
        fine_loads    1
        output_buffer {{wn 0.30 wp 0.60 l 0.13} {wn 0.30 wp 0.60 l 0.13}}
        hold          2
        ref_ns        5.0
    }
    return [dict merge $set $args]
}

proc hand_nets {} {
    set nets [dict create miller_ff 0.0]
    foreach net {fine c_1 r_0 r_1 mid mid_b mid_c} {
        dict set nets $net [dict create in_cell_ff 0.0 wiring_ff 0.0]
    }
    return $nets
}

proc hand_terms {k beta} {
    set terms {}
    foreach kind {inverter coarse junction junction_0 mid nand} {
        dict set terms $kind [dict create k $k beta $beta]
    }
    return $terms
}

# Tap 0, mid 1 (the unit on) and fine 1 (the load off). Every device is
# within one finger, except junction 0, whose 2 um PMOS and 1 um NMOS fold
# into two fingers each; R = r / W holds either way here.
#
#   fine  drains pa, pb, na        1 + 1 + 1                    3.0 fF
#         load off                 2 x 0.15                     0.3
#         output buffer gates      2 x (0.3 + 0.6)              1.8
#         junction 0 a gates       2 x (1 + 2)                  6.0
#         coarse 1 gates           2 x (0.3 + 0.6)              1.8   12.9 fF
#   fine driver, fall: nb at the rail, na switching at the output, so
#         the stack node takes no charge: (3000 + 3000) x 12.9 = 77400
#   rise: pa alone, 6000 x 12.9                               = 77400
#         ln 2 x 154800 ohm fF                                       107.30 ps
#
#   r_0   junction 0 drains, a and b sides   (1 + 2) x 2        6.0 fF
#         mid main and unit gates            2 x 0.45 x 2       1.8    7.8 fF
#   junction 0 a, fall: input device at the rail switches, stack node
#         of 1 + 1 fF: 3000 x (2 + 7.8) + 3000 x 7.8          = 52800
#   rise: 3000 x (4 + 7.8) + 3000 x 7.8                       = 58800
#         ln 2 x 111600                                               77.36 ps
#
#   mid   main drains 0.45, unit drains 0.45, fine driver a gates 4.0   4.9 fF
#   mid stage, fall: main 3000 / 0.15 = 20000 ohm beside the unit stack
#         of 2 x 20000, together 13333.3 ohm; rise the same from PMOS
#         ln 2 x 2 x 13333.3 x 4.9                                    90.57 ps
#
#   period                                                           275.23 ps
test model-hand-period {the period at tap 0 is the hand sum of its stage delays} -body {
    set solved [::model::solve $hand_fit [hand_terms 1.0 0.0] [hand_set] [hand_nets] {1 1 1}]
    set stages [dict get $solved stages]
    list [llength $stages] [lmap stage $stages {format %.2f [dict get $stage t_ps]}] \
        [within [dict get $solved period_ps] 275.23 0.01]
} -result {3 {107.30 77.36 90.57} ok}

test model-hand-loads {the node loads of the hand ring are the sums written out above} -body {
    set solved [::model::solve $hand_fit [hand_terms 1.0 0.0] [hand_set] [hand_nets] {1 1 1}]
    lmap stage [dict get $solved stages] {format %.2f [dict get $stage load_ff]}
} -result {12.90 7.80 4.90}

# Each stage adds beta of the own part of the one before, so with one beta
# everywhere the period is the plain sum times k (1 + beta)
test model-input-edge {each stage adds beta of the own part of the one before} -body {
    set solved [::model::solve $hand_fit [hand_terms 0.8 0.25] [hand_set] [hand_nets] {1 1 1}]
    set stages [dict get $solved stages]
    set first [lindex $stages 0]
    set last [lindex $stages end]
    list [within [dict get $solved period_ps] [expr {0.8 * 275.23 * 1.25}] 0.01] \
        [within [dict get $first t_ps] [expr {0.8 * ([dict get $first d_ps] + 0.25 * [dict get $last d_ps])}] 0.01]
} -result {ok ok}

# The load on adds 4 x 0.15 - 2 x 0.15 = 0.3 fF and its coupling 0.1 fF to
# fine, which the fine driver sees on both edges: ln 2 x 12000 x 0.4
test model-hand-fine-load {a load on slows the fine driver by its capacitance step} -body {
    set nets [hand_nets]
    dict set nets miller_ff 0.1
    set on [::model::solve $hand_fit [hand_terms 1.0 0.0] [hand_set] $nets {1 1 0}]
    set off [::model::solve $hand_fit [hand_terms 1.0 0.0] [hand_set] $nets {1 1 1}]
    within [expr {[dict get $on period_ps] - [dict get $off period_ps]}] [expr {log(2) * 12000 * 0.4e-3}] 0.01
} -result ok

test model-hand-tap-1 {tap 1 adds the coarse stage and junction 1 to the loop} -body {
    set solved [::model::solve $hand_fit [hand_terms 1.0 0.0] [hand_set] [hand_nets] {0 1 1}]
    lmap stage [dict get $solved stages] {dict get $stage name}
} -result {{fine driver} {coarse 1} {junction 1 a} {junction 0 b} {mid stage}}

# ----------------------------------------------------------------------------
# Mid step and equation (5)
# ----------------------------------------------------------------------------
# A main inverter of 2 um NMOS and 4 um PMOS and one unit of 0.15 um and
# 0.3 um. The unit's stack is half as strong as one device of its width,
# so dW / W0 is 0.075 / 2 = 0.0375 on both edges. The mid node holds
# 3 x 2 (main drains) + 0.45 (unit drains) + 4.0 (fine driver gates)
# = 10.45 fF, and R0 is 3000 / 2 = 1500 ohm falling and 6000 / 4 rising.
# Equation (5) gives the mid step as ln 2 x 2 x 1500 x 10.45 x 0.0375 =
# 0.8149 ps, and the exact form ln 2 x 2 x 1500 x 10.45 x (1 - 1 / 1.0375)
# = 0.7854 ps.
test model-mid-step-equation-5 {one mid step follows equation (5) in its small-signal range} -body {
    set set [hand_set mid_main {wn 2.00 wp 4.00 l 0.13}]
    set low [::model::period $hand_fit [hand_terms 1.0 0.0] $set [hand_nets] {1 0 1}]
    set high [::model::period $hand_fit [hand_terms 1.0 0.0] $set [hand_nets] {1 1 1}]
    set step [expr {$low - $high}]
    list [within $step 0.7854 0.1] [within $step 0.8149 5]
} -result {ok ok}

# ----------------------------------------------------------------------------
# Equation (3) and the fitted devices
# ----------------------------------------------------------------------------

test model-stack-node {a stack node moves only with a switching device at the rail} -body {
    set devices [list {n 0.13 1.0 1} {n 0.13 1.0 1}]
    set rail [::model::edge_ps $hand_fit [list [list $devices 0]] 10.0]
    set output [::model::edge_ps $hand_fit [list [list $devices 1]] 10.0]
    list [within $rail [expr {log(2) * (3000 * 12.0 + 3000 * 10.0) * 1e-3}] 0.01] \
        [within $output [expr {log(2) * 6000 * 10.0 * 1e-3}] 0.01]
} -result {ok ok}

test model-narrow {a narrow finger takes the interpolated narrow factor} -body {
    set entry {r_ohm_um 1000 w0_um 0 narrow {0.15 0.6 0.2 0.8}}
    list [format %.3f [::model::narrow_factor $entry 0.15]] [format %.3f [::model::narrow_factor $entry 0.25]] \
        [format %.3f [::model::narrow_factor $entry 0.5]] \
        [refused {::model::narrow_factor $entry 0.1} {model: a finger of 0.1 um is narrower than *}]
} -result {0.600 0.900 1.000 refused}

test model-length {a length outside the characterised set is refused} -body {
    refused {::model::ohm $hand_fit {n 0.4 1.0 1}} {model: no fitted n resistance at a length of 0.4 um*}
} -result refused

test model-fingers {a folded device is the parallel of its fingers} -body {
    set fit [::fit::read build/fit/tt.tcl]
    set one [::model::ohm $fit {p 0.13 1.0 1}]
    set two [::model::ohm $fit {p 0.13 2.0 2}]
    within $two [expr {$one / 2.0}] 0.001
} -result ok

# ----------------------------------------------------------------------------
# Input-edge terms of the fits
# ----------------------------------------------------------------------------

test model-beta-range {an input-edge factor outside its range is refused} -body {
    list [refused {::model::check_beta test -0.01} {model: the input-edge factor of test is -0.01, outside 0 to 0.95}] \
        [::model::check_beta test 0.0] [::model::check_beta test 0.94] \
        [refused {::model::check_beta test 0.96} {model: the input-edge factor of test is 0.96, outside *}] \
        [refused {::model::check_beta test 1e} {model: the input-edge factor of test is 1e, *}]
} -result {refused 0.0 0.94 refused refused}

test model-fit-terms {every fitted corner holds the input-edge terms of every stage kind} -body {
    set wrong {}
    foreach path [glob build/fit/*.tcl] {
        if {[file tail $path] eq "wiring.tcl"} {
            continue
        }
        set fit [::fit::read $path]
        foreach kind {inverter coarse junction junction_0 mid nand} {
            foreach key {k beta} {
                set value [dict get $fit edge $kind $key]
                if {$value <= 0 || ($key eq "beta" && $value >= 0.95)} {
                    lappend wrong "[file tail $path] $kind $key $value"
                }
            }
        }
        foreach key {tap0_mid0_ff tap0_midtop_ff tap1_mid0_ff tap1_midtop_ff} {
            if {[dict get $fit edge load $key] <= 0} {
                lappend wrong "[file tail $path] load $key"
            }
        }
    }
    set wrong
} -result {}

# The terms refit from the tt fit with one context moved must move with it
test model-terms-follow {the delay factor follows the measured context delay} -body {
    set fit [::fit::read build/fit/tt.tcl]
    set parasitics [::model::library_parasitics build/extracted $::model::context_cells]
    set base [dict get [::model::edge_terms $fit $parasitics] coarse k]
    dict set fit stage coarse node_ps [expr {[dict get $fit stage coarse node_ps] * 1.1}]
    within [dict get [::model::edge_terms $fit $parasitics] coarse k] [expr {$base * 1.1}] 0.1
} -result ok

test model-terms-missing {a fit without a stage context is refused} -body {
    set fit [::fit::read build/fit/tt.tcl]
    set parasitics [::model::library_parasitics build/extracted $::model::context_cells]
    dict unset fit stage mid_top
    refused {::model::edge_terms $fit $parasitics} {model: the fit has no stage context mid_top}
} -result refused

# ----------------------------------------------------------------------------
# Least and greatest
# ----------------------------------------------------------------------------

test model-span {the range of a list holds in both orders} -body {
    list [::model::span {2.5 1.5}] [::model::span {1.5 2.5}] [refused {::model::span {}} {model: no values*}]
} -result {{1.5 2.5} {1.5 2.5} refused}

test model-ratio {a coverage ratio over a step that is not positive is refused} -body {
    list [::model::ratio 30.0 20.0] [refused {::model::ratio 30.0 0.0} {model: a predicted step of 0 ps is not positive}] \
        [refused {::model::ratio 30.0 -1.0} {model: a predicted step of -1 ps is not positive}]
} -result {1.5 refused refused}

# ----------------------------------------------------------------------------
# Prediction file
# ----------------------------------------------------------------------------

proc corner_text {name args} {
    set values [dict create offset_ps 7500 highest_ps 1000 f_lowest_mhz 133.3 f_highest_mhz 1000 \
        step_tap0_mid0_ps 2.0 step_tap0_midtop_ps 1.8 step_tap1_mid0_ps 2.1 step_tap1_midtop_ps 1.9 \
        step_least_ps 1.8 step_greatest_ps 2.1 fine_over_mid 2.0 mid_over_tap 1.5]
    return "corner $name [dict merge $values $args]"
}

test model-prediction-read {the corner asked for is read from the file} -body {
    set path [write_case predict.tcl "# header\n[corner_text tt]\n[corner_text ss_hot offset_ps 12000]\ntable tt {{0 0 7500}}\n"]
    list [dict get [::model::read_prediction $path ss_hot] offset_ps] [dict get [::model::read_prediction $path tt] offset_ps]
} -result {12000 7500}

test model-prediction-missing {a missing file or corner fails} -body {
    set path [write_case predict_one.tcl "[corner_text tt]\n"]
    list [refused {::model::read_prediction [file join $::folder none.tcl] tt} {model: no prediction file *}] \
        [refused {::model::read_prediction $path nocorner} {model: * holds no prediction for corner 'nocorner'}]
} -result {refused refused}

test model-prediction-garbled {garbled, short or non-positive lines fail} -body {
    set cases [list \
        [string map {offset_ps offset} [corner_text tt]] \
        [lrange [corner_text tt] 0 end-2] \
        [corner_text tt offset_ps 75x0] \
        [corner_text tt offset_ps 0] \
        [corner_text tt step_tap0_mid0_ps -2.0] \
        "corner tt \{offset_ps" \
        "periods tt 1 2"]
    set results {}
    foreach text $cases {
        lappend results [refused {::model::read_prediction [write_case garbled.tcl "$text\n"] tt} {model: *}]
    }
    set results
} -result {refused refused refused refused refused refused refused}

# ----------------------------------------------------------------------------
# Post-script figures of the prediction rows
# ----------------------------------------------------------------------------
# A log of period measures in the form that the bench decks print, each
# code settled and its changed pins crossed ahead of its window

proc period_log {description periods} {
    set lines {}
    set index 0
    foreach step [dict get $description steps] period $periods {
        lappend lines "period_$index = $period" "settle_$index = 100"
        if {$index > 0} {
            lappend lines "gap_$index = 10"
            set pins [dict get $step changed]
            if {[dict get $step stop]} {
                lappend pins en
            }
            if {[llength $pins]} {
                lappend lines "pins $index [join $pins]"
                for {set pin 0} {$pin < [llength $pins]} {incr pin} {
                    lappend lines "margin_${index}_$pin = 50"
                }
            }
        }
        incr index
    }
    return [join $lines \n]
}

proc description {bench codes} {
    set shape [dict create stages 1 mid_units 1 fine_loads 2 hold 2 ref_ns 5.0]
    set steps [::bench::steps $shape $codes [lrepeat [llength $codes] 1]]
    return [dict create bench $bench shape $shape steps $steps]
}

# Just past and just inside the 20 percent of the row, on both sides
test model-post-offset {the offset error is abs(predicted - simulated) over simulated} -body {
    set description [description range {{0 0 0} {1 1 2}}]
    set log [period_log $description {1000.0 400.0}]
    set results {}
    foreach predicted {1201.0 1199.0 799.0 801.0} {
        lappend results [lindex [::bench::prediction_figures $description $log [dict create offset_ps $predicted]] 0]
    }
    set results
} -result {{offset_err_pct = 20.1} {offset_err_pct = 19.9} {offset_err_pct = 20.1} {offset_err_pct = 19.9}}

test model-post-offset-code {a range log without the lowest code fails} -body {
    set description [description range {{1 0 0} {1 1 2}}]
    refused {::bench::prediction_figures $description [period_log $description {1000.0 400.0}] \
        [dict create offset_ps 1000]} {bench: the range bench measured no period at the lowest code}
} -result refused

# Mean steps of 2.0 ps at mid 0 and 1.0 ps at mid 1, with the two mid codes
# swept in both orders
test model-post-step {each mid code's mean step is set against its own prediction} -body {
    set prediction [dict create step_tap0_mid0_ps 2.41 step_tap0_midtop_ps 1.19]
    set up [description fine {{1 0 0} {1 0 1} {1 0 2} {1 1 0} {1 1 1} {1 1 2}}]
    set down [description fine {{1 1 0} {1 1 1} {1 1 2} {1 0 0} {1 0 1} {1 0 2}}]
    list [::bench::prediction_figures $up [period_log $up {504.0 502.0 500.0 402.0 401.0 400.0}] $prediction] \
        [::bench::prediction_figures $down [period_log $down {402.0 401.0 400.0 504.0 502.0 500.0}] $prediction]
} -result {{{step_err_pct = 20.5} {step_err_pct = 19}} {{step_err_pct = 20.5} {step_err_pct = 19}}}

test model-post-step-sweep {a fine log without a full sweep at a mid code fails} -body {
    set description [description fine {{1 0 0} {1 0 1} {1 0 2} {1 1 0} {1 1 1}}]
    refused {::bench::prediction_figures $description [period_log $description {504.0 502.0 500.0 402.0 401.0}] \
        [dict create step_tap0_mid0_ps 2.0 step_tap0_midtop_ps 1.0]} \
        {bench: the fine bench measured no full sweep at tap 0 and mid 1}
} -result refused

test model-post-garbled {a missing prediction figure or a garbled log fails} -body {
    set description [description range {{0 0 0} {1 1 2}}]
    list [refused {::bench::prediction_figures $description [period_log $description {1000.0 400.0}] {}} *offset_ps*] \
        [refused {::bench::prediction_figures $description "end_0 = x" [dict create offset_ps 1000]} *] \
        [refused {::bench::error_pct 0 1000 offset} {bench: the offset is '0', not a positive number}]
} -result {refused refused refused}

test model-post-corner {the post script fails without a corner or with an unknown one} -body {
    set run [file join $::folder post_run]
    file mkdir $run
    set channel [open [file join $run run.log] w]
    puts $channel "no measures"
    close $channel
    set results {}
    foreach corner {{} nocorner} {
        set environment [list env SIGNOFF_DIR=$run]
        if {$corner ne ""} {
            lappend environment SIGNOFF_CORNER=$corner
        }
        lappend results [catch {exec {*}$environment [info nameofexecutable] benches/post.tcl range 2>@1} message]
    }
    set results
} -result {1 1}

proc coverage_text {name args} {
    set fields [dict create mid_steps_tap0 {30 20} fine_ranges_tap0 {40 40} fine_over_mid_tap0 {1.3 2.0} \
        mid_steps_tap1 {31 21} fine_ranges_tap1 {41 41} fine_over_mid_tap1 {1.3 1.9} \
        tap_steps {300} mid_ranges {400} mid_over_tap {1.33}]
    return [list coverage $name [dict merge $fields $args]]
}

test model-coverage-read {every coverage step of the corner asked for is read} -body {
    set path [write_case coverage.tcl "[corner_text tt]\n[corner_text ss_hot]\n[coverage_text tt]\n[coverage_text ss_hot tap_steps {310 290}]\n"]
    list [dict get [::model::read_coverage $path ss_hot] tap_steps] [dict get [::model::read_coverage $path tt] mid_steps_tap1]
} -result {{310 290} {31 21}}

test model-coverage-refused {a missing corner, key or number of the coverage fails} -body {
    set results {}
    foreach text [list "[corner_text tt]\n" "[corner_text tt]\n[coverage_text tt tap_steps {}]\n" \
            "[corner_text tt]\n[coverage_text tt mid_ranges {400 4x0}]\n" \
            "[corner_text tt]\n[lrange [coverage_text tt] 0 1] {mid_steps_tap0}\n"] {
        lappend results [refused {::model::read_coverage [write_case coverage_bad.tcl $text] tt} {model: *}]
    }
    set results
} -result {refused refused refused refused}

test model-coarse-1 {coarse stage 1 sized apart loads fine and drives c_1 with its own widths} -body {
    set set [hand_set coarse_1 {wn 0.60 wp 1.20 l 0.13 wsn 0.60 wsp 1.20 ls 0.50}]
    set loop [::model::loop $hand_fit $set [hand_nets] {0 0 0}]
    set fine [dict get [lindex [lsearch -index 0 -inline $loop "fine driver"] 4] "coarse 1 gates"]
    set coarse [lsearch -index 0 -inline $loop "coarse 1"]
    list [format %.2f $fine] [lindex [lindex [lindex [lindex $coarse 2] 0] 0] 1 2]
} -result {3.60 0.6}

# Unit of 0.15 um at an enable length of 0.5 um: 3000 / 0.15 + 6000 / 0.15 =
# 60000 ohm, beside the main inverter's 20000 ohm; into 1 fF the fall is
# ln 2 x 15000 ohm fF = 10.397 ps
test model-enable-length {a unit's enable pair takes its own length in the mid stage} -body {
    set set [hand_set mid_enable {wen 0.15 wep 0.30 l 0.13 le 0.50}]
    set checked [::netlist::check_set $set]
    set branches [::model::mid_pulls [dict get $checked mid_main] [dict get $checked mid_units] 1 fall]
    list [lmap device [lindex $branches 1 0] {lindex $device 1}] \
        [within [::model::edge_ps $hand_fit $branches 1.0] 10.397 0.1]
} -result {{0.13 0.5} ok}

# A unit that is on loads mid with its idle stack: 3 fF per um of NMOS on
# the rise and 1 fF per um of PMOS on the fall, 0.45 and 0.30 fF for the
# 0.15/0.30 um unit. Into 1 fF, with the main inverter's 20000 ohm and the
# unit's 40000 ohm in parallel (13333 ohm on either edge, PMOS at twice
# the width and twice the r), the stage is ln 2 x 13333 x (1.30 + 1.45)
# ohm fF = 25.42 ps against 18.48 ps with no channel.
test model-channel {an on unit's idle stack loads mid on the edge where it follows} -body {
    set fit $hand_fit
    dict set fit channel {n {0.13 {c0_ff 0 c_ff_per_um 3.0}} p {0.13 {c0_ff 0 c_ff_per_um 1.0}}}
    set checked [::netlist::check_set [hand_set]]
    set main [dict get $checked mid_main]
    set units [dict get $checked mid_units]
    set extra [::model::mid_extra $fit $units 1]
    set fall [::model::mid_pulls $main $units 1 fall]
    set rise [::model::mid_pulls $main $units 1 rise]
    list [format %.2f [dict get $extra rise]] [format %.2f [dict get $extra fall]] \
        [within [::model::stage_ps $fit $fall $rise 1.0 $extra] 25.42 0.1] \
        [within [::model::stage_ps $hand_fit $fall $rise 1.0 [::model::mid_extra $hand_fit $units 1]] 18.48 0.1] \
        [format %.2f [dict get [::model::mid_extra $fit $units 0] rise]]
} -result {0.45 0.30 ok ok 0.00}

test model-gate-length {a long gate takes the fit of its length, and a length the fit lacks is refused} -body {
    set fit $hand_fit
    dict set fit gate_length {n {0.5 {c0_ff 0.1 c_ff_per_um 5.0}}}
    list [format %.3f [::model::device_ff $fit gate {n 0.5 0.4 1}]] [format %.3f [::model::device_ff $fit gate {n 0.13 0.4 1}]] \
        [refused {::model::device_ff $fit gate {n 1.0 0.4 1}} {model: no fitted gate_length of n at a length of 1.0 um*}]
} -result {2.100 0.800 refused}

test model-stack {a unit branch takes the characterised stack, and other branches the sum of their devices} -body {
    set fit $hand_fit
    dict set fit stack {n {0.5 {r_ohm_um 7500 w0_um 0 narrow {0.15 1.0 0.2 1.0}}}}
    set unit {{n 0.13 0.3 1} {n 0.5 0.3 1}}
    set other {{n 0.13 0.3 1} {n 0.5 0.6 1}}
    list [format %.0f [::model::branch_ohm $fit $unit]] [format %.0f [::model::branch_ohm $hand_fit $unit]] \
        [format %.0f [::model::branch_ohm $fit $other]]
} -result {25000 30000 20000}

# ----------------------------------------------------------------------------
# Prediction of the built ring
# ----------------------------------------------------------------------------

test model-predict-file {make predict wrote every corner of the set} -body {
    set loaded [::spec::load specs/dco.spec specs/corners.tcl]
    set missing {}
    foreach name [dict keys [dict get $loaded corners]] {
        if {[catch {::model::read_prediction build/dco/predict.tcl $name} message]} {
            lappend missing "$name: $message"
        }
    }
    set missing
} -result {}

test model-predict-set {a size set predicted from its own drawn floorplan gives what make predict gives for the first cut} -body {
    set path [write_case first_set.tcl "# first cut\n[::sizes::first_set]\n"]
    set out [file join $::folder set_prediction]
    exec [info nameofexecutable] bin/temring predict -corners tt -set $path -out $out
    set own [::model::read_prediction [file join $out predict.tcl] tt]
    set built [::model::read_prediction build/dco/predict.tcl tt]
    set results {}
    foreach key {offset_ps highest_ps step_tap0_mid0_ps fine_over_mid mid_over_tap} {
        lappend results [within [dict get $own $key] [dict get $built $key] 0.01]
    }
    set results
} -result {ok ok ok ok ok}

test model-predict-set-refused {a missing or garbled size set file fails} -body {
    set garbled [write_case garbled_set.tcl "stages 7 coarse \{wn\n"]
    set wrong [write_case wrong_set.tcl "[dict replace [::sizes::first_set] stages 0]\n"]
    set results {}
    foreach path [list [file join $::folder none.tcl] $garbled $wrong] {
        lappend results [catch {exec [info nameofexecutable] bin/temring predict -corners tt -set $path \
            -out [file join $::folder refused_prediction]} message]
    }
    set results
} -result {1 1 1}

test model-long-terms {the mid stage's input-edge terms hold within 5 percent on the long-device context} -body {
    set wrong {}
    foreach name {tt ss_hot ss_cold ff_cold} {
        set errors [dict get [::fit::read build/fit/$name.tcl] edge mid long_error_pct]
        if {[llength $errors] != 2} {
            error "no long-device errors at $name"
        }
        foreach code {0 top} error $errors {
            if {abs($error) > 5.0} {
                lappend wrong "$name mid $code $error%"
            }
        }
    }
    set wrong
} -result {}

test model-predict-order {the lowest code is slower than the highest at every corner} -body {
    set wrong {}
    foreach name {tt ss_hot ss_cold ff_cold} {
        set prediction [::model::read_prediction build/dco/predict.tcl $name]
        if {[dict get $prediction offset_ps] <= [dict get $prediction highest_ps]} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------
# One fine step against a direct run
# ----------------------------------------------------------------------------
# The fine driver of the set is driven from the mid stage at the top mid
# code, as in its context, and loads the bank (every load off), the output
# buffer, the first starved stage and junction 0, which drives the mid
# stage input. One placed load of the set's width is added, off in one
# chain and on in the other. The driver and junction 0 delays on both
# edges move by the step that the model gives from the fitted loop
# sensitivity and the load's effective capacitance step.

proc probe_load {} {
    set channel [open build/wiring/dco_fine_load.spice]
    set text [read $channel]
    close $channel
    if {![regsub -line {^\.subckt\s+dco_fine_load\s*$} $text ".subckt probe_load a b y vdd vss" text]} {
        error "build/wiring/dco_fine_load.spice holds no bare .subckt dco_fine_load"
    }
    return $text
}

test model-fine-direct {one fine step at tt against a driver, load and next-gate run} -body {
    set corner [dict get [::spec::load specs/dco.spec specs/corners.tcl] corners tt]
    dict set corner name tt
    dict set corner speed_ohm [dict get [::characterise::read_result build/char/tt.tcl] corner speed_ohm]
    set job [::characterise::new_job fine_direct]
    set lines [::characterise::header "fine step, one placed load off and on" $corner]
    lappend lines {*}[::characterise::stage_library] [probe_load] [::characterise::stage_source $corner]
    set measures {}
    foreach {state level} {off vss on vdd} {
        set p direct_$state
        lappend lines "X${p}_shape0 source ${p}_a vdd vss dco_inv"
        lappend lines "X${p}_shape1 ${p}_a vss vdd ${p}_in vdd vss dco_junction_0"
        lappend lines {*}[::characterise::mid_stage ${p}_stage ${p}_in ${p}_mid top]
        lappend lines "X${p}_driver ${p}_mid vdd ${p}_fine vdd vss dco_nand2"
        lappend lines {*}[::characterise::fine_loads $p ${p}_fine 0]
        lappend lines "X${p}_probe ${p}_fine $level ${p}_y vdd vss probe_load"
        lappend lines {*}[::characterise::mid_load ${p}_next ${p}_r0 ${p}_next_mid top]
        lappend measures {*}[::characterise::stage_measures job $state 0 [list \
            dut ${p}_mid ${p}_fine next ${p}_fine ${p}_r0] $corner]
    }
    dict set job deck [::characterise::control $lines [lindex [::characterise::timing $corner] 2] $measures 1e-12]
    dict set job corner tt
    set done [lindex [::characterise::run [list $job] [file join $::folder run] 1] 0]
    set sums {off 0.0 on 0.0}
    foreach record [dict get $done records] {
        set values [lrange $record 1 end]
        set context [dict get $values context]
        dict set sums $context [expr {[dict get $sums $context] + [dict get $values delay_ps]}]
    }
    set measured [expr {[dict get $sums on] - [dict get $sums off]}]

    set fit [::fit::read build/fit/tt.tcl]
    set nets [::model::block_nets build/fit/wiring.tcl build/dco/wires.tcl build/wiring/dco_fine_load.spice]
    set set [::sizes::first_set]
    set step [::model::fine_step $fit [dict get $fit edge] $set $nets [dict get $set stages] \
        [llength [dict get $set mid_units]]]
    set expected [expr {[dict get $fit stage fine_tap0_midtop loop_ps_per_ff] * [dict get $step delta_ff]}]
    list [format %.3f $measured] [format %.3f $expected] [within $measured $expected 20]
} -match glob -result {* * ok}

cleanupTests
