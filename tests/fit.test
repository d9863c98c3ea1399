# ============================================================================
# fit.test  Fitted equations, their limits and hand checks
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib spec.tcl]
source [file join $root lib fit.tcl]

set folder [file join $root build test fit]
file delete -force $folder
file mkdir $folder

set corners [dict get [::spec::load specs/dco.spec specs/corners.tcl] corners]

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
# Synthetic records
# ----------------------------------------------------------------------------

# Delays of one device kind for R = factor * r / (W + w0) over loads of 10
# and 30 fF per um, with a fixed 15 ps offset
proc resistance_records {kind lengths r w0 {factors {}} {order increasing}} {
    set records {}
    foreach length $lengths {
        foreach width {0.15 0.2 0.3 0.5 0.75 1.0} {
            set factor [expr {[dict exists $factors $width] ? [dict get $factors $width] : 1.0}]
            set ohm [expr {$factor * [dict get $r $length] / ($width + $w0)}]
            set loads [list [expr {10 * $width}] [expr {30 * $width}]]
            if {$order eq "decreasing"} {
                set loads [lreverse $loads]
            }
            foreach load $loads {
                lappend records [dict create record resistance kind $kind l_um $length w_um $width \
                    load_ff $load delay_ps [expr {15.0 + log(2) * $ohm * $load * 1e-3}]]
            }
        }
    }
    return $records
}

# Charges of C = c0 + c W on both edges at supply vdd, for kind, or C given
# per width in cap
proc charge_records {record field values vdd cap} {
    set records {}
    foreach value $values {
        dict for {width farads} $cap {
            foreach {edge sign} {rise 1 fall -1} {
                lappend records [dict create record $record $field $value w_um $width edge $edge \
                    charge_fc [expr {$sign * $farads * $vdd}]]
            }
        }
    }
    return $records
}

proc linear_cap {c0 c widths} {
    set cap {}
    foreach width $widths {
        dict set cap $width [expr {$c0 + $c * $width}]
    }
    return $cap
}

# Stage delays of a context: per edge, base plus slope times the extra load
proc stage_records {context dut_slope next_slope {bend 0}} {
    set records {}
    foreach extra {0 3 6} {
        foreach edge {1 2} {
            lappend records [dict create record stage context $context extra_ff $extra stage dut edge $edge \
                delay_ps [expr {100.0 + $dut_slope * $extra}]]
            set next [expr {80.0 + $next_slope * $extra + ($extra == 3 ? $bend / 2.0 : 0)}]
            lappend records [dict create record stage context $context extra_ff $extra stage next edge $edge \
                delay_ps $next]
        }
    }
    return $records
}

# Delays of the kit buffer on both edges over loads of 10 and 30 fF, with
# offsets of 40 and 45 ps
proc driver_records {rise_ohm fall_ohm {order increasing}} {
    set loads {10 30}
    if {$order eq "decreasing"} {
        set loads [lreverse $loads]
    }
    set records {}
    foreach load $loads {
        foreach {edge offset ohm} [list rise 40.0 $rise_ohm fall 45.0 $fall_ohm] {
            lappend records [dict create record driver edge $edge load_ff $load \
                delay_ps [expr {$offset + log(2) * $ohm * $load * 1e-3}]]
        }
    }
    return $records
}

# ----------------------------------------------------------------------------
# Fits on synthetic points
# ----------------------------------------------------------------------------

test fit-resistance-1 {R = r / W returns r within 1 percent and no width offset} -body {
    set fit [::fit::resistance [resistance_records n {0.13 0.5} {0.13 2300 0.5 3900} 0] tt]
    list [within [dict get $fit n 0.13 r_ohm_um] 2300 1] [within [dict get $fit n 0.5 r_ohm_um] 3900 1] \
        [expr {abs([dict get $fit n 0.13 w0_um]) < 0.001}]
} -result {ok ok 1}

test fit-resistance-2 {a width offset and narrow factors are returned} -body {
    set fit [::fit::resistance [resistance_records p {0.13} {0.13 4500} 0.05 {0.15 0.70 0.2 0.90}] tt]
    set entry [dict get $fit p 0.13]
    list [within [dict get $entry r_ohm_um] 4500 1] [within [dict get $entry w0_um] 0.05 2] \
        [within [dict get $entry narrow 0.15] 0.70 1] [within [dict get $entry narrow 0.2] 0.90 1]
} -result {ok ok ok ok}

test fit-resistance-3 {the loads in either order give the same fit} -body {
    set up [::fit::resistance [resistance_records n {0.13} {0.13 2300} 0.02] tt]
    set down [::fit::resistance [resistance_records n {0.13} {0.13 2300} 0.02 {} decreasing] tt]
    expr {$up eq $down}
} -result 1

test fit-resistance-4 {a width 30 percent off the line is refused} -body {
    refused {::fit::resistance [resistance_records n {0.13} {0.13 2300} 0 {0.5 1.3}] tt} \
        {fit: tt resistance n l 0.13 residual * over the limit of 5%}
} -result refused

test fit-resistance-5 {the offending width is found first or last} -body {
    set first [refused {::fit::resistance [resistance_records n {0.13} {0.13 2300} 0 {0.3 1.3}] tt} {*over the limit*}]
    set last [refused {::fit::resistance [resistance_records n {0.13} {0.13 2300} 0 {1.0 1.3}] tt} {*over the limit*}]
    list $first $last
} -result {refused refused}

test fit-capacitance-1 {C = c0 + c W returns c0 and c within 1 percent on both kinds} -body {
    set records [charge_records gate kind {n p} 1.2 [linear_cap 0.05 2.2 {0.15 0.3 0.5 0.75 1.0}]]
    set fit [::fit::capacitance $records gate tt 1.2]
    list [within [dict get $fit n c0_ff] 0.05 1] [within [dict get $fit n c_ff_per_um] 2.2 1] \
        [within [dict get $fit p c_ff_per_um] 2.2 1]
} -result {ok ok ok}

test fit-capacitance-2 {the NAND load on and off lines are fitted apart} -body {
    set records [concat [charge_records nand_load state on 1.08 [linear_cap 0.02 4.0 {0.15 0.3 0.6}]] \
        [charge_records nand_load state off 1.08 [linear_cap 0.01 2.4 {0.15 0.3 0.6}]]]
    set fit [::fit::nand_load $records ss_cold 1.08]
    list [within [dict get $fit on c_ff_per_um] 4.0 1] [within [dict get $fit off c_ff_per_um] 2.4 1] \
        [within [dict get $fit off c0_ff] 0.01 1]
} -result {ok ok ok}

# The middle of three evenly spaced points lifted by d gives a residual of
# 100 d / 3 percent against the first point, so d = 0.1515 is 5.05 percent
# and d = 0.1485 is 4.95 percent against the limit of 5.
foreach {name lift expected} {past 0.1515 refused inside 0.1485 kept} {
    test fit-capacitance-limit-$name "a capacitance residual just $name the limit is $expected" -body {
        set cap [dict create 0.3 1.0e-15 0.6 [expr {(2.0 + $lift) * 1e-15}] 0.9 3.0e-15]
        set cap [dict map {width value} $cap {expr {$value * 1e15}}]
        set records [charge_records gate kind {n p} 1.2 $cap]
        if {[catch {::fit::capacitance $records gate tt 1.2} message]} {
            expr {[string match "*over the limit of 5%*" $message] ? "refused" : $message}
        } else {
            set residual [dict get $message n residual_pct]
            expr {abs($residual - 100.0 * $lift / 3) < 0.01 ? "kept" : "kept at $residual"}
        }
    } -result $expected
}

test fit-capacitance-edge {a width with the charge of one edge only is refused} -body {
    set records [charge_records gate kind {n p} 1.2 [linear_cap 0.05 2.2 {0.15 0.3 0.5}]]
    set records [lmap record $records {expr {[dict get $record kind] eq "n" && [dict get $record w_um] == 0.3
        && [dict get $record edge] eq "fall" ? [continue] : $record}}]
    refused {::fit::capacitance $records gate tt 1.2} {fit: kind n at 0.3 um has a charge of one edge only}
} -result refused

test fit-capacitance-order {the widths in reverse order give the same fit} -body {
    set cap [linear_cap 0.03 1.9 {0.15 0.3 0.5 0.75 1.0}]
    set forward [::fit::capacitance [charge_records drain kind {n p} 1.2 $cap] drain tt 1.2]
    set reverse [::fit::capacitance [lreverse [charge_records drain kind {n p} 1.2 $cap]] drain tt 1.2]
    expr {$forward eq $reverse}
} -result 1

test fit-stage-1 {node and loop slopes come from both edges} -body {
    set fit [::fit::stage [stage_records coarse 2.0 0.5] tt]
    set entry [dict get $fit coarse]
    list [within [dict get $entry node_ps_per_ff] 4.0 1] [within [dict get $entry loop_ps_per_ff] 5.0 1] \
        [within [dict get $entry node_ps] 200.0 1] [within [dict get $entry loop_ps] 360.0 1] \
        [dict get $entry points]
} -result {ok ok ok ok 3}

# The loop sum bends by d at 3 fF, a residual of 100 (2 d / 3) / (6 S)
# percent of the fitted span; with S = 5 ps/fF, d = 2.2725 is 5.05 percent
# and d = 2.2275 is 4.95 percent.
foreach {name bend expected} {past 2.2725 refused inside 2.2275 kept} {
    test fit-stage-limit-$name "a stage residual just $name the limit is $expected" -body {
        if {[catch {::fit::stage [stage_records mid_top 2.0 0.5 $bend] tt} message]} {
            expr {[string match "*stage mid_top residual*over the limit of 5%*" $message] ? "refused" : $message}
        } else {
            set residual [dict get $message mid_top residual_pct]
            expr {abs($residual - 100.0 * (2.0 * $bend / 3.0) / 30.0) < 0.01 ? "kept" : "kept at $residual"}
        }
    } -result $expected
}

test fit-stage-2 {a context of two points has no residual} -body {
    set records [lmap record [stage_records junction 1.0 0.2] {expr {[dict get $record extra_ff] == 3 ? [continue] : $record}}]
    set entry [dict get [::fit::stage $records ss_hot] junction]
    list [dict get $entry points] [dict get $entry residual_pct] [within [dict get $entry loop_ps_per_ff] 2.4 1]
} -result {2 {} ok}

test fit-stage-3 {a missing edge is refused} -body {
    set records [lrange [stage_records junction 1.0 0.2] 1 end]
    refused {::fit::stage $records tt} {fit: tt stage junction at 0 fF has no dut delay on edge 1}
} -result refused

test fit-fine-step {the fine step is the loop slope times C_on - C_off of one load} -body {
    set stage {}
    foreach tap {0 1} {
        foreach code {0 top} {
            dict set stage fine_tap${tap}_mid$code loop_ps_per_ff [expr {$tap + 4.0}]
        }
    }
    set nand_load {on {c0_ff 0.01 c_ff_per_um 4.0} off {c0_ff 0.0 c_ff_per_um 2.0}}
    set step [::fit::fine_step $stage $nand_load]
    list [within [dict get $step delta_ff] 0.61 0.1] [within [dict get $step tap0_midtop] 2.44 0.1] \
        [within [dict get $step tap1_mid0] 3.05 0.1]
} -result {ok ok ok}

test fit-driver-1 {the kit buffer R of each edge and their mean come within 1 percent} -body {
    set fit [::fit::driver [driver_records 4000 3200] tt]
    list [within [dict get $fit rise_ohm] 4000 1] [within [dict get $fit fall_ohm] 3200 1] \
        [within [dict get $fit ohm] 3600 1]
} -result {ok ok ok}

test fit-driver-2 {the two loads in either order give the same fit} -body {
    set up [::fit::driver [driver_records 4000 3200] tt]
    set down [::fit::driver [driver_records 4000 3200 decreasing] tt]
    expr {$up eq $down ? "equal" : "$up against $down"}
} -result equal

foreach order {increasing decreasing} {
    test fit-driver-missing_$order "a missing load is refused with the loads $order" -body {
        set records [lmap record [driver_records 4000 3200 $order] {
            expr {[dict get $record edge] eq "fall" && [dict get $record load_ff] == 30 ? [continue] : $record}}]
        refused {::fit::driver $records ss_hot} {fit: ss_hot driver fall has fewer than two loads}
    } -result refused
}

test fit-driver-garbled {a garbled delay is refused} -body {
    set records [driver_records 4000 3200]
    lset records 2 [dict replace [lindex $records 2] delay_ps 81.2x]
    refused {::fit::driver $records tt} {fit: tt driver rise has delay_ps '81.2x', not a number}
} -result refused

test fit-driver-negative {a delay of zero and a delay falling with load are refused} -body {
    set zero [driver_records 4000 3200]
    lset zero 0 [dict replace [lindex $zero 0] delay_ps 0]
    set falling [driver_records -1000 3200]
    list [refused {::fit::driver $zero tt} {fit: tt driver rise has delay_ps 0, not above zero}] \
        [refused {::fit::driver $falling tt} {fit: tt driver rise has a resistance of -1000 ohm}]
} -result {refused refused}

test fit-driver-double {two delays at one load are refused} -body {
    set records [concat [driver_records 4000 3200] [lrange [driver_records 4100 3200] 0 0]]
    refused {::fit::driver $records tt} {fit: tt driver rise has two delays at 10.0 fF}
} -result refused

test fit-driver-none {a result without driver records is refused} -body {
    refused {::fit::driver [resistance_records n {0.13} {0.13 2300} 0] tt} {fit: no driver records}
} -result refused

test fit-driver-read {the mean R is read back from a written fit and refused when absent} -body {
    set fit [::fit::read build/fit/tt.tcl]
    dict set fit driver [::fit::driver [driver_records 4000 3200] tt]
    set path [::fit::write [file join $::folder driver.tcl] $fit]
    list [within [::fit::driver_ohm [::fit::read $path]] 3600 1] \
        [refused {::fit::driver_ohm [dict remove $fit driver]} {fit: the fit has no driver resistance}] \
        [refused {::fit::driver_ohm [dict set fit driver ohm 3.6k]} {fit: the driver resistance is '3.6k'}]
} -result {ok refused refused}

test fit-wire-1 {wire capacitance per length and at zero length} -body {
    set wires {}
    foreach length {5 10 20 40} {
        lappend wires [dict create layer metal2 setting isolated width_um 0.2 space_um {} \
            length_um $length cap_ff [expr {0.014 + 0.073 * $length}]]
    }
    set entry [dict get [::fit::wire $wires tt] metal2 isolated]
    list [within [dict get $entry c_ff_per_um] 0.073 1] [within [dict get $entry c0_ff] 0.014 1]
} -result {ok ok}

test fit-line-1 {a line of one point or of one x is refused} -body {
    list [refused {::fit::line {1 2}} {fit: a line needs two points*}] \
        [refused {::fit::line {1 2 1 3}} {fit: the points of a line share one x}]
} -result {refused refused}

test fit-check-1 {a residual exactly at the limit is kept and one above is refused} -body {
    list [::fit::check tt wire metal1 5.0] [refused {::fit::check tt wire metal1 5.001} {*over the limit of 5%}]
} -result {5 refused}

# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

test fit-input-1 {a result without NAND load records is refused} -body {
    set result [dict create corner {name tt process tt vdd 1.2 temp 27 section mos_tt} \
        records [concat [resistance_records n {0.13} {0.13 2300} 0] [resistance_records p {0.13} {0.13 4400} 0] \
            [charge_records gate kind {n p} 1.2 [linear_cap 0 2 {0.3 0.6}]] \
            [charge_records drain kind {n p} 1.2 [linear_cap 0 1 {0.3 0.6}]]]]
    refused {::fit::corner $result {}} {fit: no nand_load records}
} -result refused

test fit-input-2 {a garbled supply is refused} -body {
    set result [dict create corner {name tt process tt vdd 1.2x temp 27 section mos_tt} records {}]
    refused {::fit::corner $result {}} {fit: tt has a supply of '1.2x'}
} -result refused

test fit-input-3 {a missing fit file is refused} -body {
    refused {::fit::read [file join $::folder none.tcl]} {fit: no fit file *}
} -result refused

test fit-input-4 {a fit file with an unknown or missing section is refused} -body {
    set good [::fit::read build/fit/tt.tcl]
    set unknown [write_case unknown.tcl "[string map {"\n" " "} $good] spare {a 1}"]
    set missing [write_case missing.tcl [dict remove $good wire]]
    list [refused {::fit::read $unknown} {fit: * has an unknown section 'spare'}] \
        [refused {::fit::read $missing} {fit: * has no section 'wire'}]
} -result {refused refused}

test fit-input-5 {a fit file that is not a list of sections is refused} -body {
    set path [write_case garbled.tcl "corner \{name tt\nlimits"]
    refused {::fit::read $path} {fit: * is not a list of sections}
} -result refused

test fit-input-6 {a corner without a characterisation result is refused} -body {
    refused {::fit::all {tt} [file join $::folder nochar] [file join $::folder fit]} {wires: *}
} -result refused

test fit-input-7 {a garbled number in a result file is refused} -body {
    set path [write_case garbled_result.tcl [join {
        "corner tt process tt vdd 1.2 temp 27 section mos_tt"
        "resistance kind n l_um 0.13 w_um 0.3x load_ff 3 delay_ps 20"
    } \n]]
    refused {::characterise::read_result $path} {characterise: * line 2 has w_um '0.3x', not a number}
} -result refused

# ----------------------------------------------------------------------------
# Fits of the characterised kit
# ----------------------------------------------------------------------------

proc fit_of {corner} {
    return [::fit::read [file join build fit $corner.tcl]]
}

proc fitted_ohm {fit kind length width} {
    set entry [dict get $fit resistance $kind $length]
    return [expr {[dict get $entry r_ohm_um] / ($width + [dict get $entry w0_um])}]
}

test fit-kit-1 {every corner of the corner set has a fit with its own supply and temperature} -body {
    set wrong {}
    dict for {name corner} $::corners {
        set fit [fit_of $name]
        foreach key {process vdd temp} {
            if {[dict get $fit corner $key] != [dict get $corner $key]} {
                lappend wrong "$name $key"
            }
        }
    }
    list [dict size $::corners] $wrong
} -result {13 {}}

test fit-kit-2 {two lengths at equal width give different R} -body {
    set fit [fit_of tt]
    lmap kind {n p} {
        set ratio [expr {[fitted_ohm $fit $kind 0.5 0.3] / [fitted_ohm $fit $kind 0.13 0.3]}]
        expr {$ratio > 1.3 ? "longer is weaker" : "ratio $ratio"}
    }
} -result {{longer is weaker} {longer is weaker}}

test fit-kit-3 {every fit stays inside its residual limits} -body {
    set over {}
    dict for {name corner} $::corners {
        set fit [fit_of $name]
        foreach {section limit} [dict get $fit limits] {
            foreach residual [regexp -all -inline {residual_pct ([0-9.eE+-]+)} [dict get $fit [expr {$section eq "capacitance" ? "gate" : $section}]]] {
                if {[string is double -strict $residual] && $residual > $limit} {
                    lappend over "$name $section $residual"
                }
            }
        }
    }
    set over
} -result {}

# DC operating points at tt, Vgs at the supply, Vds at the supply and at
# half of it. The switching resistance of the fit is the integral of dV / I
# from the supply down to half of it over ln 2; the trapezoid rule on the
# two points gives R = (vdd / (4 ln 2)) (1 / I(vdd) + 1 / I(vdd / 2)).
proc hand_resistance {cases} {
    set corner [dict get $::corners tt]
    dict set corner name tt
    set vdd [dict get $corner vdd]
    set job [::characterise::new_job hand_dc]
    set lines [::characterise::header "fit.test hand DC points" $corner]
    set prints {}
    set index 0
    foreach {kind length width} $cases {
        foreach fraction {1.0 0.5} {
            incr index
            set drain [expr {$kind eq "n" ? $fraction * $vdd : (1.0 - $fraction) * $vdd}]
            lappend lines "Vd$index d$index 0 [format %g $drain]"
            if {$kind eq "n"} {
                lappend lines "XM$index d$index vdd vss vss sg13_lv_nmos w=${width}u l=${length}u"
            } else {
                lappend lines "XM$index d$index vss vdd vdd sg13_lv_pmos w=${width}u l=${length}u"
            }
            set name [::characterise::figure job [list hand kind $kind l_um $length w_um $width fraction $fraction] current_a 1]
            lappend prints "let $name = abs(i(Vd$index))" "print $name"
        }
    }
    lappend lines "" ".control" "op" {*}$prints "quit" ".endc" ".end"
    dict set job deck [join $lines \n]\n
    dict set job corner tt
    set done [::characterise::run [list $job] [file join $::folder run] 1]
    set currents {}
    foreach record [dict get [lindex $done 0] records] {
        set fields [lrange $record 1 end]
        dict set currents [list [dict get $fields kind] [dict get $fields l_um] [dict get $fields w_um]] \
            [dict get $fields fraction] [dict get $fields current_a]
    }
    set result {}
    dict for {key pair} $currents {
        lappend result $key [expr {$vdd / (4 * log(2)) * (1.0 / [dict get $pair 1.0] + 1.0 / [dict get $pair 0.5])}]
    }
    return $result
}

test fit-kit-4 {fitted R at tt agrees with V / I of two DC points within 15 percent} -body {
    set fit [fit_of tt]
    set result {}
    foreach {key ohm} [hand_resistance {n 0.13 0.3 n 0.5 0.3 p 0.13 0.3 p 0.5 0.3}] {
        lassign $key kind length width
        lappend result "$kind $length" [within [fitted_ohm $fit $kind $length $width] $ohm 15]
    }
    set result
} -result {{n 0.13} ok {n 0.5} ok {p 0.13} ok {p 0.5} ok}

# DC points of the kit buffer at tt with its output held at half the supply
# by a source, input high and then low. The switching R sits above this
# figure, because the output devices are near saturation over the half
# swing and a constant current would give 1 / ln 2 times (vdd / 2) / I.
proc driver_hand_ohm {} {
    set corner [dict get $::corners tt]
    dict set corner name tt
    set half [expr {[dict get $corner vdd] / 2.0}]
    set job [::characterise::new_job driver_dc]
    set lines [::characterise::header "fit.test kit buffer DC points" $corner]
    lappend lines ".include '[::characterise::cell_library]'"
    set prints {}
    foreach {input level} {high vdd low vss} {
        lappend lines "X$input out_$input $level vdd vss $::characterise::driver_cell"
        lappend lines "Vout_$input out_$input 0 [format %g $half]"
        set name [::characterise::figure job [list driver_dc input $input] current_a 1]
        lappend prints "let $name = abs(i(Vout_$input))" "print $name"
    }
    lappend lines "" ".control" "op" {*}$prints "quit" ".endc" ".end"
    dict set job deck [join $lines \n]\n
    dict set job corner tt
    set done [::characterise::run [list $job] [file join $::folder run] 1]
    set sum 0.0
    foreach record [dict get [lindex $done 0] records] {
        set current [dict get [lrange $record 1 end] current_a]
        if {$current <= 0} {
            error "the kit buffer DC current is $current A"
        }
        set sum [expr {$sum + $half / $current}]
    }
    return [expr {$sum / 2}]
}

test fit-kit-driver {the fitted kit buffer R at tt agrees with its DC figure at half supply within 40 percent} -body {
    set hand [driver_hand_ohm]
    set fitted [::fit::driver_ohm [fit_of tt]]
    puts [format "kit buffer at tt: fitted %.0f ohm, DC %.0f ohm" $fitted $hand]
    within $fitted $hand 40
} -result ok

test fit-kit-driver_corners {every corner has a kit buffer R, and ss_hot is above tt and tt above ff_cold} -body {
    set wrong {}
    dict for {name corner} $::corners {
        if {[catch {::fit::driver_ohm [fit_of $name]} message]} {
            lappend wrong "$name: $message"
        }
    }
    set order [lmap name {ss_hot tt ff_cold} {::fit::driver_ohm [fit_of $name]}]
    list $wrong [expr {[lindex $order 0] > [lindex $order 1] && [lindex $order 1] > [lindex $order 2]}]
} -result {{} 1}

# Gate capacitance per width from the model card: the oxide capacitance
# 3.9 e0 / toxo over the drawn length and one more overlap lov, because the
# drain overlap carries twice its charge as the drain swings against the
# gate. The switching gate charge also holds the inversion layer and the
# poly depletion, which the card's toxo leaves out, so the match is loose.
# Each value is the first after the device's own toxo line.
proc card_value {text device name} {
    set start [string first "sg13g2_lv_${device}mos_toxo'" $text]
    if {$start < 0 || ![regexp -start [expr {$start - 60}] "\\m$name\\s*=\\s*'(\[0-9.eE+-\]+)" $text -> value]} {
        error "no $name for ${device}mos on the model card"
    }
    return $value
}

test fit-kit-5 {fitted gate capacitance per width agrees with the model card within 35 percent} -body {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models sg13g2_moslv_parm.lib]
    set channel [open $path]
    set card [read $channel]
    close $channel
    set fit [fit_of tt]
    set result {}
    foreach device {n p} {
        set oxide [expr {3.9 * 8.854e-12 / [card_value $card $device toxo]}]
        set overlap [expr {[card_value $card $device lov] * 1e6}]
        set hand [expr {$oxide * 1e3 * (0.13 + $overlap)}]
        lappend result $device [within [dict get $fit gate $device c_ff_per_um] $hand 35]
    }
    set result
} -result {n ok p ok}

# Drain capacitance per width of an off device from the model card: the
# gate overlap Cox lov and the outer fringe cfrw, which is given for 1 um of
# width, and the junction at zero bias over the kit's default diffusion
# (z1 = 0.34 um long), with its STI side and its gate edge. The junction
# shrinks under reverse bias, so the fit should come out below this.
test fit-kit-6 {fitted drain capacitance per width agrees with the model card within 35 percent} -body {
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models]
    set card {}
    foreach name {sg13g2_moslv_parm.lib sg13g2_moslv_mod.lib} {
        set channel [open [file join $folder $name]]
        append card [read $channel]
        close $channel
    }
    if {![regexp {\msubckt sg13_lv_nmos\M[^\n]*\n[^\n]*\mz1=([0-9.eE+-]+)} $card -> z1]} {
        error "no z1 on the sg13_lv_nmos subcircuit"
    }
    set z1 [expr {$z1 * 1e6}]
    set fit [fit_of tt]
    set result {}
    foreach device {n p} {
        set oxide [expr {3.9 * 8.854e-12 / [card_value $card $device toxo] * 1e3}]
        set overlap [expr {$oxide * [card_value $card $device lov] * 1e6}]
        set fringe [expr {[card_value $card $device cfrw] * 1e15}]
        set junction [expr {[card_value $card $device cjorbot] * 1e3 * $z1 \
            + ([card_value $card $device cjorsti] + [card_value $card $device cjorgat]) * 1e9}]
        lappend result $device [within [dict get $fit drain $device c_ff_per_um] [expr {$overlap + $fringe + $junction}] 35]
    }
    set result
} -result {n ok p ok}

# One direct run at tt: the fine chain of the characterisation at tap 0
# and the top mid code, with the bank as extracted (31 loads, not merged),
# once with every load off and once with load 0 on.
proc direct_step {} {
    set corner [dict get $::corners tt]
    dict set corner name tt
    dict set corner speed_ohm [dict get [::characterise::read_result build/char/tt.tcl] corner speed_ohm]
    set job [::characterise::new_job direct_step]
    set lines [::characterise::header "fit.test direct fine step" $corner]
    lappend lines {*}[::characterise::stage_library] [::characterise::extracted dco_fine_bank] "" \
        [::characterise::stage_source $corner]
    lappend lines "Xedge_shape0 source edge_a vdd vss dco_inv" \
        "Xedge_shape1 edge_a vss vdd edge_in vdd vss dco_junction_0"
    lappend lines {*}[::characterise::mid_stage edge_stage edge_in edge_mid top]
    lappend lines "Xedge_driver edge_mid vdd edge_fine vdd vss dco_nand2"
    lappend lines {*}[::characterise::fine_loads edge edge_fine 0]
    set measures {}
    foreach state {off on} {
        set p direct_$state
        set controls [lrepeat 31 vss]
        if {$state eq "on"} {
            lset controls 0 vdd
        }
        lappend lines "E${p}_copy ${p}_mid 0 edge_mid 0 1"
        lappend lines "X${p}_driver ${p}_mid vdd ${p}_fine vdd vss dco_nand2"
        foreach line [::characterise::fine_loads $p ${p}_fine 0] {
            if {[string match "X${p}_bank *" $line]} {
                set line "X${p}_bank ${p}_fine [join $controls] vdd vss dco_fine_bank"
            }
            lappend lines $line
        }
        lappend lines {*}[::characterise::mid_load ${p}_next ${p}_r0 ${p}_next_mid top]
        lappend measures {*}[::characterise::stage_measures job $p 0 \
            [list dut ${p}_mid ${p}_fine next ${p}_fine ${p}_r0] $corner]
    }
    dict set job deck [::characterise::control $lines [lindex [::characterise::timing $corner] 2] $measures 5e-12]
    dict set job fall [lindex [::characterise::timing $corner] 1]
    dict set job corner tt
    set done [::characterise::run [list $job] [file join $::folder run] 1]
    set loop {direct_off 0.0 direct_on 0.0}
    foreach record [dict get [lindex $done 0] records] {
        set context [dict get [lrange $record 1 end] context]
        dict set loop $context [expr {[dict get $loop $context] + [lindex $record end]}]
    }
    return [expr {[dict get $loop direct_on] - [dict get $loop direct_off]}]
}

test fit-kit-7 {the fitted fine step at tt agrees with a direct run of one real load within 20 percent} -body {
    set step [direct_step]
    list [expr {$step > 0}] [within [dict get [fit_of tt] fine_step tap0_midtop] $step 20]
} -result {1 ok}

# ----------------------------------------------------------------------------
# Long devices
# ----------------------------------------------------------------------------

# Stack records are resistance records under their own name
proc stack_records {args} {
    return [lmap record [resistance_records {*}$args] {dict set record record stack}]
}

# Channel charge of a stack: the off state takes OFF fF per um and the on
# state adds C0 + C W on the edge where the stack node follows
proc channel_records {kind length c0 c off {widths {0.15 0.3 0.5 0.75 1.0}}} {
    set records {}
    set follows [expr {$kind eq "n" ? "rise" : "fall"}]
    foreach width $widths {
        foreach state {on off} {
            foreach {edge sign} {rise 1 fall -1} {
                set farads [expr {$off * $width}]
                if {$state eq "on" && $edge eq $follows} {
                    set farads [expr {$farads + $c0 + $c * $width}]
                }
                lappend records [dict create record channel kind $kind l_um $length w_um $width state $state \
                    edge $edge charge_fc [expr {$sign * $farads * 1.2}]]
            }
        }
    }
    return $records
}

test fit-stack-1 {a stack is fitted per enable length as R = r / (W + w0)} -body {
    set fit [::fit::resistance [stack_records n {0.13 1.0} {0.13 4100 1.0 7800} 0] tt stack]
    list [within [dict get $fit n 0.13 r_ohm_um] 4100 0.1] [within [dict get $fit n 1.0 r_ohm_um] 7800 0.1]
} -result {ok ok}

test fit-stack-2 {a stack width 30 percent off the line is refused under its own name} -body {
    refused {::fit::resistance [stack_records n {1.0} {1.0 7800} 0 {0.5 1.3}] tt stack} \
        {fit: tt resistance stack n l 1.0 residual * over the limit of 5%}
} -result refused

test fit-gate-length-1 {gate capacitance is fitted at every length apart} -body {
    set records {}
    foreach length {0.5 1.0} c {5.0 10.0} {
        foreach record [charge_records gate_length kind {n p} 1.2 [linear_cap 0.05 $c {0.15 0.3 0.5 0.75 1.0}]] {
            lappend records [dict set record l_um $length]
        }
    }
    set fit [::fit::gate_length $records tt 1.2]
    list [within [dict get $fit n 0.5 c_ff_per_um] 5.0 0.1] [within [dict get $fit p 1.0 c_ff_per_um] 10.0 0.1] \
        [within [dict get $fit n 1.0 c0_ff] 0.05 0.1]
} -result {ok ok ok}

test fit-channel-1 {the channel is the on charge above the off charge, NMOS on the rise and PMOS on the fall} -body {
    set fit [::fit::channel [concat [channel_records n 1.0 0.02 9.4 0.9] [channel_records p 1.0 0.01 7.8 0.7]] tt 1.2]
    list [within [dict get $fit n 1.0 c_ff_per_um] 9.4 0.1] [within [dict get $fit p 1.0 c_ff_per_um] 7.8 0.1] \
        [within [dict get $fit n 1.0 c0_ff] 0.02 0.5]
} -result {ok ok ok}

test fit-channel-2 {an on stack that takes no more than its off stack, or lacks a state, is refused} -body {
    set equal [channel_records n 1.0 0 0 0.9]
    set lacking [lmap record [channel_records n 1.0 0.02 9.4 0.9] {
        expr {[dict get $record state] eq "off" && [dict get $record w_um] == 0.5 ? [continue] : $record}
    }]
    list [refused {::fit::channel $equal tt 1.2} {fit: tt channel n at l 1 w 0.15 takes 0 fF*}] \
        [refused {::fit::channel $lacking tt 1.2} {fit: tt channel n at l 1.0 w 0.5 lacks its on or off run}] \
        [refused {::fit::channel {} tt 1.2} {fit: no channel records}]
} -result {refused refused refused}

test fit-channel-3 {a channel width 10 percent off the line is refused} -body {
    set records {}
    foreach record [channel_records n 1.0 0.02 9.4 0.9] {
        if {[dict get $record w_um] == 0.5 && [dict get $record state] eq "on" && [dict get $record edge] eq "rise"} {
            dict set record charge_fc [expr {1.1 * [dict get $record charge_fc]}]
        }
        lappend records $record
    }
    refused {::fit::channel $records tt 1.2} {fit: tt capacitance channel n l 1.0 residual * over the limit of 5%}
} -result refused

# The ngspice runs are summed from the result files and checked against
# the total that the command wrote, which adds the Magic run.
test fit-kit-8 {characterisation stays under 5 core-minutes} -body {
    set seconds 0.0
    dict for {name corner} $::corners {
        foreach run [dict get [::characterise::read_result build/char/$name.tcl] runs] {
            set seconds [expr {$seconds + [dict get $run cpu_s]}]
        }
    }
    set channel [open build/char/cost.tcl]
    set cost [read $channel]
    close $channel
    set total [expr {[dict get $cost ngspice_s] + [dict get $cost magic_s]}]
    list [expr {abs($seconds - [dict get $cost ngspice_s]) < 0.1 * [llength [dict keys $::corners]]}] \
        [expr {$total < 300 ? "under" : "[format %.1f [expr {$total / 60}]] core-minutes"}]
} -result {1 under}

cleanupTests
