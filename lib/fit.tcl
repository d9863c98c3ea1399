# ============================================================================
# fit.tcl  Fitted device, stage and wire equations per corner
# ============================================================================

source [file join [file dirname [file normalize [info script]]] characterise.tcl]
source [file join [file dirname [file normalize [info script]]] wires.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval ::fit {
    # ------------------------------------------------------------------------
    # Residual limits, percent
    # ------------------------------------------------------------------------
    # R and C residuals are the largest deviation of a point from the fit
    # against the point itself. Stage and wire residuals are taken against
    # the change that the fit predicts over the sweep, because their slope
    # is what the model uses. A quarter of the 20 percent prediction row is
    # left to each fit.
    variable limits {
        resistance  5
        capacitance 5
        stage       5
        wire        5
    }

    # R is fitted from this width up. Narrower devices keep a factor of
    # their own against the fit, because the kit's narrow-width effect makes
    # a 0.15 um NMOS about 30 percent stronger per width.
    variable wide_from_um 0.3

    # Width of the fine load whose step is reported
    variable fine_load_um 0.3

    variable sections {corner limits resistance gate drain nand_load stack gate_length channel stage fine_step
        driver wire edge}
}

# ----------------------------------------------------------------------------
# Least squares
# ----------------------------------------------------------------------------

# Straight line y = a + b x through {x y ...}; returns {a b}
proc ::fit::line {points} {
    set count [expr {[llength $points] / 2}]
    if {$count < 2} {
        error "fit: a line needs two points, got $count"
    }
    set sx 0.0; set sy 0.0; set sxx 0.0; set sxy 0.0
    foreach {x y} $points {
        set sx [expr {$sx + $x}]
        set sy [expr {$sy + $y}]
        set sxx [expr {$sxx + $x * $x}]
        set sxy [expr {$sxy + $x * $y}]
    }
    set denominator [expr {$count * $sxx - $sx * $sx}]
    if {abs($denominator) < 1e-30} {
        error "fit: the points of a line share one x"
    }
    set slope [expr {($count * $sxy - $sx * $sy) / $denominator}]
    return [list [expr {($sy - $slope * $sx) / $count}] $slope]
}

# Largest deviation from y = a + b x, in percent of each point (mode
# point) or of the fitted change over the sweep (mode span)
proc ::fit::residual {points intercept slope mode} {
    set xs [lmap {x y} $points {set x}]
    set span [expr {abs($slope * ([tcl::mathfunc::max {*}$xs] - [tcl::mathfunc::min {*}$xs]))}]
    set worst 0.0
    foreach {x y} $points {
        set error [expr {abs($y - ($intercept + $slope * $x))}]
        set base [expr {$mode eq "span" ? $span : abs($y)}]
        if {$base <= 0} {
            error "fit: a residual against a zero [expr {$mode eq "span" ? "span" : "point"}]"
        }
        set worst [expr {max($worst, 100.0 * $error / $base)}]
    }
    return $worst
}

proc ::fit::check {corner section item residual} {
    variable limits
    set limit [dict get $limits $section]
    if {$residual > $limit} {
        error [format "fit: %s %s %s residual %.2f%% is over the limit of %g%%" \
            $corner $section $item $residual $limit]
    }
    return [format %.3g $residual]
}

proc ::fit::number {value} {
    return [format %.5g $value]
}

# Records of one kind, as dicts
proc ::fit::select {records kind} {
    set chosen {}
    foreach record $records {
        if {[dict get $record record] eq $kind} {
            lappend chosen $record
        }
    }
    if {![llength $chosen]} {
        error "fit: no $kind records"
    }
    return $chosen
}

proc ::fit::values {records key} {
    return [lsort -unique -real [lmap record $records {dict get $record $key}]]
}

proc ::fit::same {a b} {
    return [expr {abs($a - $b) < 1e-9}]
}

# ----------------------------------------------------------------------------
# Switching resistance, R = r(L) / (W + w0(L))
# ----------------------------------------------------------------------------
# Equation (4) of the review holds R to 1/W. The kit's PMOS grows weaker
# per width as it widens (R W rises 15 percent from 0.3 to 1.0 um at
# L = 1.0 um), which a plain r / W fit misses by up to 10 percent, so the
# width carries an offset w0 fitted with r. The conductance 1 / R is then a
# straight line in W. r_plain and residual_plain record the plain fit.

proc ::fit::resistance {records corner {type resistance}} {
    variable wide_from_um
    set chosen [select $records $type]
    set result {}
    foreach kind [lsort -unique [lmap record $chosen {dict get $record kind}]] {
        set own [lmap record $chosen {expr {[dict get $record kind] eq $kind ? $record : [continue]}}]
        foreach length [values $own l_um] {
            set at [lmap record $own {expr {[same [dict get $record l_um] $length] ? $record : [continue]}}]
            set wide {}
            set narrow {}
            foreach width [values $at w_um] {
                set ohm [::characterise::resistance $at $kind $length $width $type]
                if {$ohm <= 0} {
                    error "fit: $corner $kind at l $length w $width has a resistance of $ohm ohm"
                }
                lappend [expr {$width >= $wide_from_um - 1e-9 ? "wide" : "narrow"}] $width $ohm
            }
            if {[llength $wide] < 6} {
                error "fit: $corner $kind at l $length has fewer than three widths from $wide_from_um um"
            }
            set conductance [lmap {width ohm} $wide {list $width [expr {1.0 / $ohm}]}]
            lassign [line [join $conductance]] g0 g
            if {$g <= 0} {
                error "fit: $corner $kind at l $length has a conductance that falls with width"
            }
            set r [expr {1.0 / $g}]
            set offset [expr {$g0 / $g}]
            set plain 0.0
            foreach {width ohm} $wide {
                set plain [expr {$plain + $ohm * $width}]
            }
            set plain [expr {$plain / ([llength $wide] / 2)}]
            set worst 0.0
            set worst_plain 0.0
            foreach {width ohm} $wide {
                set worst [expr {max($worst, 100.0 * abs($ohm - $r / ($width + $offset)) / $ohm)}]
                set worst_plain [expr {max($worst_plain, 100.0 * abs($ohm - $plain / $width) / $ohm)}]
            }
            set factors {}
            foreach {width ohm} $narrow {
                lappend factors $width [format %.4f [expr {$ohm * ($width + $offset) / $r}]]
            }
            dict set result $kind $length [dict create r_ohm_um [number $r] w0_um [format %.4f $offset] \
                residual_pct [check $corner resistance [string trim "[expr {$type eq "resistance" ? "" : $type}] $kind l $length"] $worst] narrow $factors \
                r_plain_ohm_um [number $plain] residual_plain_pct [format %.3g $worst_plain]]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Capacitance, C = c0 + c W
# ----------------------------------------------------------------------------
# The charge of a rising and a falling edge are averaged and taken over the
# supply.

proc ::fit::capacitance_line {points corner item} {
    lassign [line $points] c0 c
    set worst [residual $points $c0 $c point]
    return [dict create c0_ff [number $c0] c_ff_per_um [number $c] \
        residual_pct [check $corner capacitance $item $worst]]
}

proc ::fit::charges {records field value vdd} {
    set points {}
    foreach width [values $records w_um] {
        set charge {}
        foreach record $records {
            if {[dict get $record $field] eq $value && [same [dict get $record w_um] $width]} {
                dict set charge [dict get $record edge] [dict get $record charge_fc]
            }
        }
        if {[dict size $charge] == 0} {
            continue
        }
        if {![dict exists $charge rise] || ![dict exists $charge fall]} {
            error "fit: $field $value at $width um has a charge of one edge only"
        }
        lappend points $width [expr {(abs([dict get $charge rise]) + abs([dict get $charge fall])) / (2.0 * $vdd)}]
    }
    if {[llength $points] < 4} {
        error "fit: fewer than two widths with both edges for $field $value"
    }
    return $points
}

proc ::fit::capacitance {records kind corner vdd} {
    set chosen [select $records $kind]
    set result {}
    foreach device {n p} {
        dict set result $device [capacitance_line [charges $chosen kind $device $vdd] $corner "$kind $device"]
    }
    return $result
}

proc ::fit::nand_load {records corner vdd} {
    set chosen [select $records nand_load]
    set result {}
    foreach state {on off} {
        dict set result $state [capacitance_line [charges $chosen state $state $vdd] $corner "nand_load $state"]
    }
    return $result
}

# ----------------------------------------------------------------------------
# Long devices
# ----------------------------------------------------------------------------
# Gate capacitance is fitted per length as at 0.13 um. The channel of an on
# enable device over an idle stack is the charge above the same stack with
# the enable off, on the edge on which the stack node follows the output:
# the rise for NMOS and the fall for PMOS.

proc ::fit::gate_length {records corner vdd} {
    set chosen [select $records gate_length]
    set result {}
    foreach kind {n p} {
        set own [lmap record $chosen {expr {[dict get $record kind] eq $kind ? $record : [continue]}}]
        foreach length [values $own l_um] {
            set at [lmap record $own {expr {[same [dict get $record l_um] $length] ? $record : [continue]}}]
            dict set result $kind $length [capacitance_line [charges $at kind $kind $vdd] $corner "gate $kind l $length"]
        }
    }
    return $result
}

proc ::fit::channel {records corner vdd} {
    set chosen [select $records channel]
    set result {}
    foreach kind {n p} edge {rise fall} {
        set own [lmap record $chosen {expr {[dict get $record kind] eq $kind && [dict get $record edge] eq $edge ? $record : [continue]}}]
        foreach length [values $own l_um] {
            set points {}
            foreach width [values $own w_um] {
                set charge {}
                foreach record $own {
                    if {[same [dict get $record l_um] $length] && [same [dict get $record w_um] $width]} {
                        dict set charge [dict get $record state] [dict get $record charge_fc]
                    }
                }
                if {![dict exists $charge on] || ![dict exists $charge off]} {
                    error "fit: $corner channel $kind at l $length w $width lacks its on or off run"
                }
                set extra [expr {(abs([dict get $charge on]) - abs([dict get $charge off])) / $vdd}]
                if {$extra <= 0} {
                    error [format "fit: %s channel %s at l %g w %g takes %.4g fF, not more than its idle stack" \
                        $corner $kind $length $width $extra]
                }
                lappend points $width $extra
            }
            if {[llength $points] < 4} {
                error "fit: $corner channel $kind at l $length has fewer than two widths"
            }
            dict set result $kind $length [capacitance_line $points $corner "channel $kind l $length"]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Stages in context
# ----------------------------------------------------------------------------
# The node term is the stage's own delay on both edges, and the loop term
# adds the gate after it, against the extra load on the node.

proc ::fit::stage {records corner} {
    set sums {}
    foreach record [select $records stage] {
        dict set sums [dict get $record context] [dict get $record extra_ff] \
            [dict get $record stage] [dict get $record edge] [dict get $record delay_ps]
    }
    set result {}
    foreach context [lsort [dict keys $sums]] {
        set node {}
        set loop {}
        set parts [dict get $sums $context]
        foreach extra [lsort -real [dict keys $parts]] {
            set total {}
            foreach stage {dut next} {
                set sum 0.0
                foreach edge {1 2} {
                    if {![dict exists $parts $extra $stage $edge]} {
                        error "fit: $corner stage $context at $extra fF has no $stage delay on edge $edge"
                    }
                    set sum [expr {$sum + [dict get $parts $extra $stage $edge]}]
                }
                dict set total $stage $sum
            }
            lappend node $extra [dict get $total dut]
            lappend loop $extra [expr {[dict get $total dut] + [dict get $total next]}]
        }
        lassign [line $node] node_ps node_slope
        lassign [line $loop] loop_ps loop_slope
        set count [expr {[llength $node] / 2}]
        set entry [dict create node_ps [number $node_ps] node_ps_per_ff [number $node_slope] \
            loop_ps [number $loop_ps] loop_ps_per_ff [number $loop_slope] \
            loop_over_node [format %.3f [expr {$loop_slope / $node_slope}]] points $count]

        # The stage before, where the context measures it, with no extra load
        set least [lindex [lsort -real [dict keys $parts]] 0]
        if {[dict exists $parts $least prev]} {
            set sum 0.0
            foreach edge {1 2} {
                if {![dict exists $parts $least prev $edge]} {
                    error "fit: $corner stage $context has no prev delay on edge $edge"
                }
                set sum [expr {$sum + [dict get $parts $least prev $edge]}]
            }
            dict set entry prev_ps [number $sum]
        }
        if {$count > 2} {
            set worst [expr {max([residual $node $node_ps $node_slope span], [residual $loop $loop_ps $loop_slope span])}]
            dict set entry residual_pct [check $corner stage $context $worst]
        } else {
            dict set entry residual_pct {}
        }
        dict set result $context $entry
    }
    return $result
}

# Fine step of one load of fine_load_um: the loop sensitivity of the fine
# node times the on and off capacitance difference of the load
proc ::fit::fine_step {stage nand_load} {
    variable fine_load_um
    set delta 0.0
    foreach {state sign} {on 1 off -1} {
        set entry [dict get $nand_load $state]
        set delta [expr {$delta + $sign * ([dict get $entry c0_ff] + [dict get $entry c_ff_per_um] * $fine_load_um)}]
    }
    set result [dict create load_um $fine_load_um delta_ff [number $delta]]
    foreach tap {0 1} {
        foreach code {0 top} {
            set context fine_tap${tap}_mid$code
            if {![dict exists $stage $context]} {
                error "fit: no stage context $context for the fine step"
            }
            dict set result tap${tap}_mid$code [number [expr {[dict get $stage $context loop_ps_per_ff] * $delta}]]
        }
    }
    return $result
}

# ----------------------------------------------------------------------------
# Kit buffer output resistance
# ----------------------------------------------------------------------------
# R of each output edge is the delay slope over the loads divided by ln 2,
# as for the unit devices, and ohm is the mean of the two edges.

proc ::fit::driver {records corner} {
    set chosen [select $records driver]
    set result {}
    set sum 0.0
    foreach edge {rise fall} {
        set delays {}
        foreach record $chosen {
            if {[dict get $record edge] ne $edge} {
                continue
            }
            foreach key {load_ff delay_ps} {
                set value [dict get $record $key]
                if {![string is double -strict $value]} {
                    error "fit: $corner driver $edge has $key '$value', not a number"
                }
                if {$value <= 0} {
                    error "fit: $corner driver $edge has $key $value, not above zero"
                }
            }
            set load [expr {double([dict get $record load_ff])}]
            if {[dict exists $delays $load]} {
                error "fit: $corner driver $edge has two delays at $load fF"
            }
            dict set delays $load [dict get $record delay_ps]
        }
        if {[dict size $delays] < 2} {
            error "fit: $corner driver $edge has fewer than two loads"
        }
        set slope [lindex [line [lsort -real -stride 2 $delays]] 1]
        set ohm [expr {$slope * 1e-12 / (log(2) * 1e-15)}]
        if {$ohm <= 0} {
            error [format "fit: %s driver %s has a resistance of %.4g ohm" $corner $edge $ohm]
        }
        dict set result ${edge}_ohm [number $ohm]
        set sum [expr {$sum + $ohm}]
    }
    dict set result ohm [number [expr {$sum / 2}]]
    return $result
}

proc ::fit::driver_ohm {fit} {
    if {![dict exists $fit driver ohm]} {
        error "fit: the fit has no driver resistance"
    }
    set ohm [dict get $fit driver ohm]
    if {![string is double -strict $ohm] || $ohm <= 0} {
        error "fit: the driver resistance is '$ohm'"
    }
    return $ohm
}

# ----------------------------------------------------------------------------
# Wires, C = c0 + c L
# ----------------------------------------------------------------------------

proc ::fit::wire {wires corner} {
    set result {}
    foreach record $wires {
        dict lappend points [list [dict get $record layer] [dict get $record setting]] \
            [dict get $record length_um] [dict get $record cap_ff]
        dict set widths [list [dict get $record layer] [dict get $record setting]] [dict get $record width_um]
    }
    if {![info exists points]} {
        error "fit: no wire records"
    }
    dict for {key series} $points {
        lassign $key layer setting
        lassign [line $series] c0 c
        set worst [residual $series $c0 $c span]
        dict set result $layer $setting [dict create width_um [dict get $widths $key] \
            c0_ff [number $c0] c_ff_per_um [number $c] \
            residual_pct [check $corner wire "$layer $setting" $worst]]
    }
    return $result
}

# ----------------------------------------------------------------------------
# One corner
# ----------------------------------------------------------------------------

proc ::fit::corner {result wires} {
    variable limits
    set header [dict get $result corner]
    set name [dict get $header name]
    set vdd [dict get $header vdd]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        error "fit: $name has a supply of '$vdd'"
    }
    set records [dict get $result records]
    set fit [dict create corner [dict filter $header key name process vdd temp section] \
        limits [dict create {*}$limits]]
    dict set fit resistance [resistance $records $name]
    dict set fit gate [capacitance $records gate $name $vdd]
    dict set fit drain [capacitance $records drain $name $vdd]
    dict set fit nand_load [nand_load $records $name $vdd]
    dict set fit stack [resistance $records $name stack]
    dict set fit gate_length [gate_length $records $name $vdd]
    dict set fit channel [channel $records $name $vdd]
    dict set fit stage [stage $records $name]
    dict set fit fine_step [fine_step [dict get $fit stage] [dict get $fit nand_load]]
    dict set fit driver [driver $records $name]
    dict set fit wire [wire $wires $name]
    return $fit
}

# ----------------------------------------------------------------------------
# Files
# ----------------------------------------------------------------------------

proc ::fit::write {path fit} {
    set rule [string repeat # 76]
    set name [dict get $fit corner name]
    set lines [list $rule "# [file tail $path]  Fitted equations at corner $name" \
        "# Written by bin/temring fit from build/char; do not edit." $rule ""]
    dict for {section value} $fit {
        if {[llength $value] > 2 && $section ni {corner limits}} {
            lappend lines "$section \{"
            dict for {key entry} $value {
                lappend lines "    [list $key $entry]"
            }
            lappend lines "\}"
        } else {
            lappend lines [list $section $value]
        }
    }
    set channel [open $path.partial w]
    puts $channel [join $lines \n]
    close $channel
    file rename -force $path.partial $path
    return $path
}

proc ::fit::read {path} {
    variable sections
    if {![file isfile $path]} {
        error "fit: no fit file $path"
    }
    set channel [open $path]
    set text [::read $channel]
    close $channel
    set body [join [lmap line [split $text \n] {expr {[string match "#*" [string trim $line]] ? [continue] : $line}}] \n]
    if {[catch {dict size $body}]} {
        error "fit: $path is not a list of sections"
    }
    foreach section $sections {
        if {![dict exists $body $section]} {
            error "fit: $path has no section '$section'"
        }
    }
    foreach section [dict keys $body] {
        if {$section ni $sections} {
            error "fit: $path has an unknown section '$section'"
        }
    }
    return $body
}

# Fits every corner result in CHAR and writes FOLDER/CORNER.tcl. The
# input-edge terms of the delay model set the stage contexts against
# equation (3) on the drawn cells of EXTRACTED.
proc ::fit::all {names char folder {extracted build/extracted}} {
    set wires [::wires::read [file join $char wire.tcl]]
    set parasitics [::model::library_parasitics $extracted $::model::context_cells]
    set paths {}
    file mkdir $folder
    foreach name $names {
        file delete [file join $folder $name.tcl]
        set fit [corner [::characterise::read_result [file join $char $name.tcl]] $wires]
        if {[catch {::model::edge_terms $fit $parasitics} edge]} {
            error "fit: $name: $edge"
        }
        dict set fit edge $edge
        lappend paths [write [file join $folder $name.tcl] $fit]
    }
    return $paths
}
