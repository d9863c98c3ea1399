# ============================================================================
# characterise.tcl  ngspice characterisation of devices and ring stages
# ============================================================================

source [file join [file dirname [file normalize [info script]]] netlist.tcl]

namespace eval ::characterise {
    variable root [file dirname [file dirname [file normalize [info script]]]]

    # ------------------------------------------------------------------------
    # Sweeps
    # ------------------------------------------------------------------------
    # 0.13 um is the switching length and the rest are the starving lengths
    # that the search may use. Loads scale with width, so every device
    # switches in about the same time.
    variable lengths        {0.13 0.25 0.35 0.5 0.7 1.0}
    variable widths         {0.15 0.2 0.3 0.5 0.75 1.0}
    variable load_ff_per_um {10 30}
    variable cap_widths     {0.15 0.3 0.5 0.75 1.0}

    # Kit buffer that drives the control pins in the testbenches
    variable driver_cell    sg13g2_buf_1
    variable driver_load_ff {10 30}

    # Extra load on the node under test, fF. The fine node takes three
    # points at every corner; the other stages take two, and a third at tt
    # that gives their fits a residual.
    variable extra_ff       {0 3 6}
    variable extra_ff_short {0 6}

    # ------------------------------------------------------------------------
    # Transient settings
    # ------------------------------------------------------------------------
    # Switching resistance moved by 0.2 percent from a 1 ps to a 5 ps step
    # and by 0.5 percent from 5 ps to the 10 ps used. Capacitance keeps 5 ps,
    # against 1.1 percent at 10 ps. Stage chains take 15 ps, which kept
    # their delays within 0.8 percent and their load slopes within 0.5
    # percent of 5 ps at tt; 20 ps moved the slopes by 2.3 percent.
    variable step_s      5e-12
    variable device_step 10e-12
    variable stage_step  15e-12
    variable device_stop 2.5e-9
    variable stage_rise  0.1e-9
    variable stage_edge  30e-12
    variable cap_edge    50e-12
    variable seed        7

    # The kit buffer input falls at 1.1 ns. With the fall at 0.6 ns the
    # 30 fF output at ss_hot had not settled at the rail, and its fall R came
    # out 2.8 percent low. A fall at 2 ns moved R by less than 0.1 percent,
    # and a 2 ps step by 0.2 percent.
    variable driver_fall 1.1e-9
    variable driver_stop 2.2e-9

    # Stage chains get stage_window after each edge at tt. Other corners
    # scale it by their switching resistance against tt's (reference_ohm,
    # NMOS and PMOS of 0.3 um at 0.13 um), down to window_floor, and the
    # last node of every chain crossed within 0.87 of its window at all 13
    # corners. A run whose first edge has not reached the last node by the
    # second edge fails.
    variable stage_window  1.1e-9
    variable window_floor  0.8
    variable reference_ohm 22360

    # Complement of the swept device in the gate capacitance runs, um
    variable gate_partner {n 0.60 p 0.30}

    # Long devices: the enable pair of a mid unit takes a starving length,
    # so its stack, its gate and its channel are swept over those lengths
    variable long_lengths {0.25 0.35 0.5 0.7 1.0}
}

# ----------------------------------------------------------------------------
# Kit and deck text
# ----------------------------------------------------------------------------

proc ::characterise::osdi_lines {} {
    set folder [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice osdi]
    set lines {}
    foreach model {psp103 psp103_nqs} {
        set path [file join $folder $model.osdi]
        if {![file isfile $path]} {
            error "characterise: no OSDI model $path"
        }
        lappend lines "osdi '$path'"
    }
    return $lines
}

proc ::characterise::spiceinit {} {
    variable seed
    return [join [concat [osdi_lines] [list "set num_threads=1" "set rndseed=$seed"]] \n]\n
}

proc ::characterise::header {title corner} {
    set lines [list "* $title" ""]
    lappend lines ".lib [dict get $corner library] [dict get $corner section]"
    lappend lines ".temp [dict get $corner temp]" ".options temp=[dict get $corner temp]"
    lappend lines ".param supply = [dict get $corner vdd]"
    lappend lines "Vsupply vdd 0 {supply}" "Vground vss 0 0" ""
    return $lines
}

proc ::characterise::control {lines stop measures {step {}}} {
    variable step_s
    if {$step eq ""} {
        set step $step_s
    }
    lappend lines "" ".control" "tran [format %g $step] [format %g $stop]"
    lappend lines {*}$measures "quit" ".endc" ".end"
    return [join $lines \n]\n
}

proc ::characterise::um {value} {
    return [format %gu $value]
}

proc ::characterise::cell_library {} {
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    if {![file isfile $path]} {
        error "characterise: no kit cell library $path"
    }
    return $path
}

# A drawn cell as extracted by signoff extract
proc ::characterise::extracted {cell} {
    variable root
    set path [file join $root build extracted $cell.spice]
    if {![file isfile $path]} {
        error "characterise: no extracted netlist $path; run make extracted"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return [string trim $text]
}

# ----------------------------------------------------------------------------
# Measure bookkeeping
# ----------------------------------------------------------------------------
# Each figure is printed under a short name m<N>; the job keeps the record
# that the figure belongs to, the key of its value and the scale to apply.

proc ::characterise::figure {job_var record key scale} {
    upvar 1 $job_var job
    set name m[dict size [dict get $job figures]]
    dict set job figures $name [list $record $key $scale]
    return $name
}

proc ::characterise::new_job {name} {
    return [dict create name $name figures {} deck {}]
}

# ----------------------------------------------------------------------------
# Unit devices: switching resistance
# ----------------------------------------------------------------------------
# Each device discharges (NMOS) or charges (PMOS) an ideal load from the
# opposite rail after a fast gate step. The fit takes R from the slope of
# delay against load, which leaves out the device's own drain capacitance.

proc ::characterise::devices_job {corner} {
    return [switching_job $corner resistance]
}

# A mid unit's stack, the input device at 0.13 um under the enable device
proc ::characterise::stacks_job {corner} {
    return [switching_job $corner stack]
}

proc ::characterise::switching_job {corner type} {
    variable device_step
    variable lengths
    variable widths
    variable load_ff_per_um
    variable device_stop
    set half [expr {[dict get $corner vdd] / 2.0}]
    set job [new_job [dict get {resistance devices stack stacks} $type]]
    set title [dict get {resistance devices stack "mid unit stacks"} $type]
    set lines [header "characterise $title [dict get $corner name]" $corner]
    lappend lines "Vgate_n gate_n 0 pwl(0 0 50p 0 60p {supply})"
    lappend lines "Vgate_p gate_p 0 pwl(0 {supply} 50p {supply} 60p 0)"
    set measures {}
    set index 0
    foreach kind {n p} {
        if {$kind eq "n"} {
            lassign [list gate_n vss vdd sg13_lv_nmos "{supply}" rise fall] gate rail on model start in out
        } else {
            lassign {gate_p vdd vss sg13_lv_pmos 0 fall rise} gate rail on model start in out
        }
        foreach length $lengths {
            foreach width $widths {
                foreach per_um $load_ff_per_um {
                    incr index
                    set node d$index
                    set load [expr {$per_um * $width}]
                    if {$type eq "stack"} {
                        lappend lines "XMi$index s$index $gate $rail $rail $model w=[um $width] l=0.13u"
                        lappend lines "XMe$index $node $on s$index $rail $model w=[um $width] l=[um $length]"
                    } else {
                        lappend lines "XM$index $node $gate $rail $rail $model w=[um $width] l=[um $length]"
                    }
                    lappend lines ".ic v($node)=$start"
                    lappend lines "Cload$index $node 0 [format %gf $load]"
                    set record [list $type kind $kind l_um $length w_um $width load_ff [format %g $load]]
                    set name [figure job $record delay_ps 1e12]
                    lappend measures "meas tran $name trig v($gate) val=$half $in=1 targ v($node) val=$half $out=1"
                }
            }
        }
    }
    dict set job deck [control $lines $device_stop $measures $device_step]
    return $job
}

# ----------------------------------------------------------------------------
# Kit buffer: output resistance
# ----------------------------------------------------------------------------
# The testbenches drive every control pin of the DCO through a resistor of
# the R fitted here. One buffer per ideal load takes a fast edge each way,
# and the fit takes R of each output edge from the slope of delay against
# load.

proc ::characterise::driver_job {corner} {
    variable driver_cell
    variable driver_load_ff
    variable driver_fall
    variable driver_stop
    variable device_step
    set half [expr {[dict get $corner vdd] / 2.0}]
    set job [new_job driver]
    set lines [header "characterise driver [dict get $corner name]" $corner]
    lappend lines ".include '[cell_library]'"
    lappend lines [format "Vin in 0 pwl(0 0 50p 0 60p {supply} %g {supply} %g 0)" \
        $driver_fall [expr {$driver_fall + 10e-12}]]
    set measures {}
    set index 0
    foreach load $driver_load_ff {
        incr index
        lappend lines "Xbuffer$index out$index in vdd vss $driver_cell"
        lappend lines "Cload$index out$index 0 [format %gf $load]"
        foreach edge {rise fall} {
            set name [figure job [list driver edge $edge load_ff $load] delay_ps 1e12]
            lappend measures "meas tran $name trig v(in) val=$half $edge=1 targ v(out$index) val=$half $edge=1"
        }
    }
    dict set job deck [control $lines $driver_stop $measures $device_step]
    return $job
}

# ----------------------------------------------------------------------------
# Long devices: mid unit stack, gate and channel
# ----------------------------------------------------------------------------
# The stack is a mid unit's pull branch: the input device at 0.13 um at the
# rail takes the gate step, and the enable device of the swept length sits
# on the load with its gate on, fitted as the single devices are. Gate charge
# is swept against length as in the capacitance runs. The channel runs swing
# the output of a stack whose input device is off, with the enable device on
# and off, so that the difference is the charge that an on unit's idle stack
# draws from mid: its enable channel and the stack node, which follow the
# output.

proc ::characterise::long_job {corner} {
    variable lengths
    variable long_lengths
    variable cap_widths
    variable cap_edge
    set job [new_job long]
    set lines [header "characterise long devices [dict get $corner name]" $corner]
    lappend lines "Vin in 0 pwl(0 0 0.2n 0 [format %g [expr {0.2e-9 + $cap_edge}]] {supply} 1.2n {supply} [format %g [expr {1.2e-9 + $cap_edge}]] 0)"
    set windows {rise {0.1n 1.1n} fall {1.1n 2.1n}}
    set measures {}
    set index 0

    # Gate charge against length
    foreach kind {n p} {
        foreach length $long_lengths {
            foreach width $cap_widths {
                incr index
                lappend lines {*}[gate_stage $index $kind $width $length]
                lappend measures {*}[charge_measures job $index $windows \
                    [list gate_length kind $kind l_um $length w_um $width]]
            }
        }
    }

    # Channel of the enable device, on and off, over an idle stack
    foreach kind {n p} {
        set rail [expr {$kind eq "n" ? "vss" : "vdd"}]
        set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
        foreach length $lengths {
            foreach width $cap_widths {
                foreach {state gate} [list on [expr {$kind eq "n" ? "vdd" : "vss"}] off $rail] {
                    incr index
                    lappend lines "Vsense$index in y$index 0"
                    lappend lines "XMe$index y$index $gate s$index $rail $model w=[um $width] l=[um $length]"
                    lappend lines "XMi$index s$index $rail $rail $rail $model w=[um $width] l=0.13u"
                    lappend measures {*}[charge_measures job $index $windows \
                        [list channel kind $kind l_um $length w_um $width state $state]]
                }
            }
        }
    }
    dict set job deck [control $lines 2.2e-9 $measures]
    return $job
}

# ----------------------------------------------------------------------------
# Unit devices: gate, drain and NAND load capacitance
# ----------------------------------------------------------------------------
# Charge is integrated through a 0 V source in series with the terminal over
# each input edge, so the Miller charge of a switching drain is included.

# Inverter of the swept gate, KIND at WIDTH and LENGTH, with a 0.13 um
# complement of the fixed partner width, its gate charge sensed by Vsense
proc ::characterise::gate_stage {index kind width length} {
    variable gate_partner
    set partner [dict get $gate_partner $kind]
    set lines [list "Vsense$index in g$index 0"]
    if {$kind eq "n"} {
        lappend lines "XMn$index y$index g$index vss vss sg13_lv_nmos w=[um $width] l=[um $length]"
        lappend lines "XMp$index y$index in vdd vdd sg13_lv_pmos w=[um $partner] l=0.13u"
    } else {
        lappend lines "XMn$index y$index in vss vss sg13_lv_nmos w=[um $partner] l=0.13u"
        lappend lines "XMp$index y$index g$index vdd vdd sg13_lv_pmos w=[um $width] l=[um $length]"
    }
    lappend lines "Cy$index y$index 0 2f"
    return $lines
}

# Charge through Vsense of INDEX over each edge's window, as figures of RECORD
proc ::characterise::charge_measures {job_var index windows record} {
    upvar 1 $job_var job
    set measures {}
    dict for {direction window} $windows {
        set name [figure job [concat $record [list edge $direction]] charge_fc 1e15]
        lappend measures "meas tran $name integ i(Vsense$index) from=[lindex $window 0] to=[lindex $window 1]"
    }
    return $measures
}

proc ::characterise::capacitances_job {corner} {
    variable cap_widths
    variable cap_edge
    set job [new_job capacitances]
    set lines [header "characterise capacitances [dict get $corner name]" $corner]
    lappend lines "Vin in 0 pwl(0 0 0.2n 0 [format %g [expr {0.2e-9 + $cap_edge}]] {supply} 1.2n {supply} [format %g [expr {1.2e-9 + $cap_edge}]] 0)"
    set windows {rise {0.1n 1.1n} fall {1.1n 2.1n}}
    set measures {}
    set index 0

    # Gate: the swept device in an inverter with a fixed complement
    foreach kind {n p} {
        foreach width $cap_widths {
            incr index
            lappend lines {*}[gate_stage $index $kind $width 0.13]
            lappend measures {*}[charge_measures job $index $windows [list gate kind $kind w_um $width]]
        }
    }

    # Drain: an off device whose drain is swung rail to rail
    foreach kind {n p} {
        foreach width $cap_widths {
            incr index
            lappend lines "Vsense$index in d$index 0"
            if {$kind eq "n"} {
                lappend lines "XMd$index d$index vss vss vss sg13_lv_nmos w=[um $width] l=0.13u"
            } else {
                lappend lines "XMd$index d$index vdd vdd vdd sg13_lv_pmos w=[um $width] l=0.13u"
            }
            lappend measures {*}[charge_measures job $index $windows [list drain kind $kind w_um $width]]
        }
    }

    # NAND load: input a on the edge, b on (high) or off (low), y open
    foreach width $cap_widths {
        set cell nand_load_[::sizes::nm nand_load w $width]
        lappend lines [::netlist::variant dco_nand_load $cell [list wn $width wp $width l 0.13]]
        foreach {state level} {on vdd off vss} {
            incr index
            lappend lines "Vsense$index in a$index 0"
            lappend lines "Xload$index a$index $level y$index vdd vss $cell"
            lappend measures {*}[charge_measures job $index $windows [list nand_load state $state w_um $width]]
        }
    }
    dict set job deck [control $lines 2.2e-9 $measures]
    return $job
}

# ----------------------------------------------------------------------------
# Stages in context
# ----------------------------------------------------------------------------
# Every chain starts from one ideal edge pair, shaped by real cells, and runs
# the stage under test into its real load and the gate after it. An ideal
# capacitor of each extra_ff value is added on the node under test. The
# chain's stage delays are measured on both edges, which is what the stage
# adds to the loop period.

# Rise, fall and stop time of the stage chains at a corner
proc ::characterise::timing {corner} {
    variable stage_rise
    variable stage_window
    variable reference_ohm
    variable window_floor
    set window [expr {$stage_window * max($window_floor, [dict get $corner speed_ohm] / $reference_ohm)}]
    return [list $stage_rise [expr {$stage_rise + $window}] [expr {$stage_rise + 2 * $window}]]
}

proc ::characterise::stage_source {corner} {
    variable stage_edge
    lassign [timing $corner] rise fall
    return [format "Vsource source 0 pwl(0 0 %g 0 %g {supply} %g {supply} %g 0)" \
        $rise [expr {$rise + $stage_edge}] $fall [expr {$fall + $stage_edge}]]
}

# Merges the identical parallel parts of an extracted netlist, for a state
# in which they all sit at the same voltages. MAP renames nodes by pattern.
# Devices that then share their nodes, model, width and length become one
# kit device with m set to their count and the mean of their diffusion
# areas and perimeters, which keeps the sum of their junction capacitance.
# Capacitors between merged nodes add up, and capacitors between nodes
# merged into one are dropped, because they carry no charge there.
proc ::characterise::collapse {text name ports map} {
    set devices {}
    set caps {}
    foreach line [split $text \n] {
        set fields [regexp -inline -all {\S+} $line]
        set kind [string index [lindex $fields 0] 0]
        if {$kind ni {X C}} {
            continue
        }
        set count [expr {$kind eq "X" ? 4 : 2}]
        set nodes [lmap node [lrange $fields 1 $count] {rename $node $map}]
        set rest [lrange $fields [expr {$count + 1}] end]
        if {$kind eq "X"} {
            # Drain and source are symmetric, so they are put in one order
            set swap [expr {[string compare [lindex $nodes 0] [lindex $nodes 2]] > 0}]
            if {$swap} {
                set nodes [lreplace $nodes 0 2 [lindex $nodes 2] [lindex $nodes 1] [lindex $nodes 0]]
            }
            set key [concat $nodes [lindex $rest 0]]
            set geometry {}
            foreach parameter [lrange $rest 1 end] {
                lassign [split $parameter =] key_name value
                if {$key_name in {ad as pd ps}} {
                    if {$swap} {
                        set key_name [string map {d s s d} $key_name]
                    }
                    dict set geometry $key_name [farads $value]
                } else {
                    lappend key $parameter
                }
            }
            dict lappend devices $key $geometry
        } elseif {[lindex $nodes 0] ne [lindex $nodes 1]} {
            set key [lsort $nodes]
            set value [farads [lindex $rest 0]]
            if {[dict exists $caps $key]} {
                set value [expr {$value + [dict get $caps $key]}]
            }
            dict set caps $key $value
        }
    }
    if {![dict size $devices]} {
        error "characterise: $name has no devices to merge"
    }
    set lines [list ".subckt $name [join $ports]"]
    set index 0
    dict for {device shapes} $devices {
        set count [llength $shapes]
        set means {}
        foreach key_name {ad as pd ps} {
            set sum 0.0
            foreach shape $shapes {
                set sum [expr {$sum + [dict get $shape $key_name]}]
            }
            lappend means $key_name=[format %.6g [expr {$sum / $count}]]
        }
        lappend lines "X$index [lrange $device 0 4] m=$count [join [concat $means [lrange $device 5 end]]]"
        incr index
    }
    set index 0
    dict for {nodes value} $caps {
        lappend lines "C$index [join $nodes] [format %.6g $value]"
        incr index
    }
    lappend lines ".ends $name"
    return [join $lines \n]
}

proc ::characterise::rename {node map} {
    foreach {pattern merged} $map {
        if {[regexp "^$pattern\$" $node]} {
            return $merged
        }
    }
    return $node
}

# Node map that merges the unnamed stack nodes of parallel fingers. Each
# such node is named by the devices on it (model, gate and far terminal),
# so the fingers of one stack share a name.
proc ::characterise::finger_map {text} {
    set touches {}
    foreach line [split $text \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[string index [lindex $fields 0] 0] ne "X"} {
            continue
        }
        lassign [lrange $fields 1 5] drain gate source bulk model
        foreach {node far} [list $drain $source $source $drain] {
            if {[string match net_* $node]} {
                dict lappend touches $node "$model:$gate:[expr {[string match net_* $far] ? "stack" : $far}]"
            }
        }
    }
    set map {}
    dict for {node parts} $touches {
        lappend map [string map {. \\.} $node] [string map {: _} "stack_[join [lsort $parts] _]"]
    }
    return $map
}

proc ::characterise::farads {value} {
    set scales {f 1e-15 p 1e-12 n 1e-9 u 1e-6 a 1e-18}
    if {[regexp {^([-+0-9.eE]+)([fpnua]?)$} $value -> number unit] && [string is double -strict $number]} {
        return [expr {$number * ($unit eq "" ? 1.0 : [dict get $scales $unit])}]
    }
    error "characterise: capacitance '$value' is not a number"
}

# Library of the chains. Drawn cells are taken as extracted, with their
# parallel fingers merged. The fine bank is merged by symmetry as well,
# because in every chain its loads share one control level. The first-cut
# mid units are not drawn, so they are schematics, written without their
# enable inverters and with the enables on the rails. Where the units are
# only a load (mid code 0, and the mid stage after junction 0) they are one
# unit of the summed widths, which keeps their gate area.
proc ::characterise::stage_library {} {
    set lines {}
    foreach cell {dco_inv dco_nand2 dco_csinv dco_junction dco_junction_0 dco_mid_main_long dco_mid_unit_long} {
        set text [extracted $cell]
        lappend lines [collapse $text $cell [::netlist::ports $cell] [finger_map $text]] ""
    }
    set text [extracted dco_fine_bank]
    lappend lines [collapse $text ctx_bank {fine control vdd vss} \
        [concat {{fine_\d+} control {y_\d+} y {xload\d+_s1} s1} [finger_map $text]]] ""
    lappend lines [::netlist::variant dco_inv ctx_mid_main [::sizes::ring mid_main]] ""
    foreach width [lsort -unique [::sizes::mid_widths]] {
        set wn [::sizes::nm mid_unit wn $width]
        lappend lines ".subckt ctx_mid_unit_$wn a y on_p on_n vdd vss"
        lappend lines {*}[::netlist::tristate "" a y on_p on_n $wn [expr {2 * $wn}] 130]
        lappend lines ".ends ctx_mid_unit_$wn" ""
    }
    set total 0
    foreach width [::sizes::mid_widths] {
        incr total [::sizes::nm mid_unit wn $width]
    }
    set fingers [::sizes::fingers $total [expr {2 * $total}]]
    set wn [um [expr {$total / 1000.0 / $fingers}]]
    set wp [um [expr {2 * $total / 1000.0 / $fingers}]]
    lappend lines ".subckt ctx_mid_merged a y on_p on_n vdd vss" \
        "XMpi p a    vdd vdd sg13_lv_pmos w=$wp l=0.13u m=$fingers" \
        "XMpe y on_p p   vdd sg13_lv_pmos w=$wp l=0.13u m=$fingers" \
        "XMne y on_n n   vss sg13_lv_nmos w=$wn l=0.13u m=$fingers" \
        "XMni n a    vss vss sg13_lv_nmos w=$wn l=0.13u m=$fingers" \
        ".ends ctx_mid_merged" ""
    return $lines
}

proc ::characterise::enables {code} {
    return [expr {$code eq "top" ? "vss vdd" : "vdd vss"}]
}

# Mid stage at the lowest (0) or the top mid code, input in, output out
proc ::characterise::mid_stage {prefix in out code} {
    set lines [list "X${prefix}_main $in $out vdd vss ctx_mid_main"]
    set index 0
    foreach width [::sizes::mid_widths] {
        set wn [::sizes::nm mid_unit wn $width]
        lappend lines "X${prefix}_unit$index $in $out [enables $code] vdd vss ctx_mid_unit_$wn"
        incr index
    }
    return $lines
}

# Mid stage of the drawn long cells: the long main inverter and
# the context's count of dco_mid_unit_long, all on at the top code
proc ::characterise::long_mid_stage {prefix in out code} {
    set long_units $::sizes::context_long_units
    set enable [expr {$code eq "top" ? "vdd" : "vss"}]
    set lines [list "X${prefix}_main $in $out vdd vss dco_mid_main_long"]
    for {set index 0} {$index < $long_units} {incr index} {
        lappend lines "X${prefix}_unit$index $in $enable $out vdd vss dco_mid_unit_long"
    }
    return $lines
}

proc ::characterise::mid_load {prefix in out code} {
    return [list "X${prefix}_main $in $out vdd vss ctx_mid_main" \
        "X${prefix}_units $in $out [enables $code] vdd vss ctx_mid_merged"]
}

# Loads of the fine node at a tap: bank (all loads off, or all on), output
# buffer, first starved stage and junction 0's a input. At tap 1 the
# starved stage is the gate after fine, so it gets its own load, the next
# starved stage and junction 1, which is selected there.
proc ::characterise::fine_loads {prefix fine tap {control vss}} {
    set lines [list \
        "X${prefix}_bank $fine $control vdd vss ctx_bank" \
        "X${prefix}_buffer $fine ${prefix}_clkb vdd vss dco_inv" \
        "X${prefix}_coarse1 $fine ${prefix}_c1 vdd vss dco_csinv"]
    if {$tap == 0} {
        lappend lines "X${prefix}_junction0 $fine vss vdd ${prefix}_r0 vdd vss dco_junction_0"
    } else {
        lappend lines "X${prefix}_junction0 $fine ${prefix}_r1 vss ${prefix}_r0 vdd vss dco_junction_0"
        lappend lines "X${prefix}_coarse2 ${prefix}_c1 ${prefix}_c2 vdd vss dco_csinv"
        lappend lines "X${prefix}_junction1 ${prefix}_c1 vss vdd ${prefix}_r1 vdd vss dco_junction"
    }
    return $lines
}

# Delay figures of the named stages on both edges
proc ::characterise::stage_measures {job_var context extra path corner} {
    upvar 1 $job_var job
    lassign [timing $corner] stage_rise stage_fall
    set half [expr {[dict get $corner vdd] / 2.0}]
    set measures {}
    foreach {stage from to} $path {
        foreach {edge start} [list 1 $stage_rise 2 $stage_fall] {
            set record [list stage context $context extra_ff $extra stage $stage edge $edge]
            set name [figure job $record delay_ps 1e12]
            set td [format %g $start]
            lappend measures "meas tran $name trig v($from) val=$half td=$td cross=1 targ v($to) val=$half td=$td cross=1"
        }
    }
    return $measures
}

proc ::characterise::extra_points {family corner} {
    variable extra_ff
    variable extra_ff_short
    if {$family eq "fine" || [dict get $corner name] eq "tt"} {
        return $extra_ff
    }
    return $extra_ff_short
}

proc ::characterise::extra_cap {prefix node extra} {
    if {$extra == 0} {
        return {}
    }
    return [list "C${prefix}_extra $node vss [format %gf $extra]"]
}

# Coarse chain and tap chain: a starved stage into the next one and an idle
# junction a input, a junction b side into the next, junction 1 into
# junction 0's b side and the mid stage at mid 0, and a plain inverter into
# the next, as in the driver buffer
proc ::characterise::coarse_job {corner} {
    variable stage_step
    set job [new_job coarse]
    set lines [header "characterise coarse and tap stages [dict get $corner name]" $corner]
    lappend lines {*}[stage_library] [stage_source $corner]
    set measures {}
    foreach extra [extra_points coarse $corner] {
        set p inverter_$extra
        lappend lines "X${p}_shape0 source ${p}_a vdd vss dco_inv"
        lappend lines "X${p}_shape1 ${p}_a ${p}_b vdd vss dco_inv"
        foreach {from to} [list ${p}_b ${p}_c ${p}_c ${p}_d ${p}_d ${p}_e] {
            lappend lines "X${p}_$to $from $to vdd vss dco_inv"
        }
        lappend lines {*}[extra_cap $p ${p}_c $extra]
        lappend measures {*}[stage_measures job inverter $extra [list \
            dut ${p}_b ${p}_c next ${p}_c ${p}_d] $corner]

        set p coarse_$extra
        lappend lines "X${p}_shape0 source ${p}_a vdd vss dco_inv"
        lappend lines "X${p}_shape1 ${p}_a ${p}_b vdd vss dco_csinv"
        foreach {from to} [list ${p}_b ${p}_c ${p}_c ${p}_d ${p}_d ${p}_e] {
            lappend lines "X${p}_$to $from $to vdd vss dco_csinv"
        }
        foreach node [list ${p}_c ${p}_d] {
            lappend lines "X${p}_j$node $node vss vss ${p}_r$node vdd vss dco_junction"
        }
        lappend lines {*}[extra_cap $p ${p}_c $extra]
        lappend measures {*}[stage_measures job coarse $extra [list \
            dut ${p}_b ${p}_c next ${p}_c ${p}_d] $corner]

        set p junction_$extra
        lappend lines "X${p}_shape0 source ${p}_a vdd vss dco_inv"
        lappend lines "X${p}_shape1 vss ${p}_a vss ${p}_b vdd vss dco_junction"
        foreach {from to} [list ${p}_b ${p}_c ${p}_c ${p}_d ${p}_d ${p}_e] {
            lappend lines "X${p}_$to vss $from vss $to vdd vss dco_junction"
        }
        lappend lines {*}[extra_cap $p ${p}_c $extra]
        lappend measures {*}[stage_measures job junction $extra [list \
            dut ${p}_b ${p}_c next ${p}_c ${p}_d] $corner]

        set p junction_one_$extra
        lappend lines "X${p}_shape0 source ${p}_a vdd vss dco_inv"
        lappend lines "X${p}_shape1 vss ${p}_a vss ${p}_b vdd vss dco_junction"
        lappend lines "X${p}_one vss ${p}_b vss ${p}_c vdd vss dco_junction"
        lappend lines "X${p}_zero vss ${p}_c vss ${p}_d vdd vss dco_junction_0"
        lappend lines {*}[mid_load ${p}_load ${p}_d ${p}_e 0]
        lappend lines {*}[extra_cap $p ${p}_c $extra]
        lappend measures {*}[stage_measures job junction_one $extra [list \
            dut ${p}_b ${p}_c next ${p}_c ${p}_d] $corner]
    }
    dict set job deck [control $lines [lindex [timing $corner] 2] $measures $stage_step]
    dict set job fall [lindex [timing $corner] 1]
    return $job
}

# Mid stage into the fine driver at the lowest and the top mid code, and
# the fine driver into the fine node and the gate after it (junction 0 at
# tap 0, the first starved stage at tap 1). Chains other than the shaping
# one copy its edge through an ideal buffer, so each sees the real edge
# without a shaping stage of its own.
proc ::characterise::stages_job {corner} {
    variable stage_step
    set job [new_job stages]
    set lines [header "characterise mid stage and fine node [dict get $corner name]" $corner]
    lappend lines {*}[stage_library] [stage_source $corner]
    set measures {}
    foreach code {0 top} {
        set edge mid_${code}_0
        foreach extra [extra_points mid $corner] {
            set p mid_${code}_$extra
            if {$extra == 0} {
                lappend lines "X${p}_shape0 source ${p}_a vdd vss dco_inv"
                lappend lines "X${p}_shape1 ${p}_a vss vdd ${p}_in vdd vss dco_junction_0"
            } else {
                lappend lines "E${p}_copy ${p}_in 0 ${edge}_in 0 1"
            }
            if {$code eq "top"} {
                lappend lines {*}[mid_stage ${p}_stage ${p}_in ${p}_mid $code]
            } else {
                lappend lines {*}[mid_load ${p}_stage ${p}_in ${p}_mid $code]
            }
            lappend lines "X${p}_driver ${p}_mid vdd ${p}_fine vdd vss dco_nand2"
            lappend lines {*}[fine_loads $p ${p}_fine 0]
            lappend lines {*}[extra_cap $p ${p}_mid $extra]
            lappend measures {*}[stage_measures job mid_$code $extra [list \
                dut ${p}_in ${p}_mid next ${p}_mid ${p}_fine] $corner]
        }
        # Mid stage of long devices: the long main inverter and a bank of
        # long-enable units, each as drawn with its enable on a rail, so
        # that the input-edge terms are tried on such a stage. Junction 0's
        # delay into it is measured too, because its input load differs.
        variable extra_ff_short
        foreach extra $extra_ff_short {
            set p mid_long_${code}_$extra
            if {$extra == 0} {
                lappend lines "X${p}_shape0 source ${p}_a vdd vss dco_inv"
                lappend lines "X${p}_shape1 ${p}_a vss vdd ${p}_in vdd vss dco_junction_0"
            } else {
                lappend lines "E${p}_copy ${p}_a 0 mid_long_${code}_0_a 0 1"
                lappend lines "X${p}_shape1 ${p}_a vss vdd ${p}_in vdd vss dco_junction_0"
            }
            lappend lines {*}[long_mid_stage ${p}_stage ${p}_in ${p}_mid $code]
            lappend lines "X${p}_driver ${p}_mid vdd ${p}_fine vdd vss dco_nand2"
            lappend lines {*}[fine_loads $p ${p}_fine 0]
            lappend lines {*}[extra_cap $p ${p}_mid $extra]
            lappend measures {*}[stage_measures job mid_long_$code $extra [list \
                prev ${p}_a ${p}_in dut ${p}_in ${p}_mid next ${p}_mid ${p}_fine] $corner]
        }

        # The bank with every load on gives the mean step of one load
        foreach tap {0 1} {
            foreach {control suffix} {vss "" vdd _on} {
                foreach extra [extra_points fine $corner] {
                    set q fine_${tap}_${code}${suffix}_$extra
                    lappend lines "E${q}_copy ${q}_mid 0 ${edge}_mid 0 1"
                    lappend lines "X${q}_driver ${q}_mid vdd ${q}_fine vdd vss dco_nand2"
                    lappend lines {*}[fine_loads $q ${q}_fine $tap $control]
                    lappend lines {*}[extra_cap $q ${q}_fine $extra]
                    if {$tap == 0} {
                        lappend lines {*}[mid_load ${q}_next ${q}_r0 ${q}_next_mid $code]
                        set next ${q}_r0
                    } else {
                        set next ${q}_c1
                    }
                    lappend measures {*}[stage_measures job fine_tap${tap}_mid$code$suffix $extra [list \
                        dut ${q}_mid ${q}_fine next ${q}_fine $next] $corner]
                }
            }
        }
    }
    dict set job deck [control $lines [lindex [timing $corner] 2] $measures $stage_step]
    dict set job fall [lindex [timing $corner] 1]
    return $job
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc ::characterise::unit_jobs {corner} {
    set jobs {}
    foreach job [list [devices_job $corner] [capacitances_job $corner] [driver_job $corner] [stacks_job $corner] [long_job $corner]] {
        lappend jobs [dict set job corner [dict get $corner name]]
    }
    return $jobs
}

proc ::characterise::stage_jobs {corner} {
    set jobs {}
    foreach job [list [stages_job $corner] [coarse_job $corner]] {
        lappend jobs [dict set job corner [dict get $corner name]]
    }
    return $jobs
}

# Switching resistance from the delay slope over the loads of one device
proc ::characterise::resistance {records kind length width {type resistance}} {
    set points {}
    foreach record $records {
        if {[dict get $record record] eq $type && [dict get $record kind] eq $kind
                && abs([dict get $record l_um] - $length) < 1e-9 && abs([dict get $record w_um] - $width) < 1e-9} {
            lappend points [dict get $record load_ff] [dict get $record delay_ps]
        }
    }
    if {[llength $points] < 4} {
        error "characterise: fewer than two loads for $kind at l $length w $width"
    }
    lassign [lsort -real -stride 2 $points] low low_delay
    lassign [lrange [lsort -real -stride 2 $points] end-1 end] high high_delay
    if {$high <= $low} {
        error "characterise: loads of $kind at l $length w $width do not differ"
    }
    return [expr {($high_delay - $low_delay) * 1e-12 / (log(2) * ($high - $low) * 1e-15)}]
}

proc ::characterise::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# Parses the figures of one finished run; every expected figure must be
# there and numeric, and an ngspice error line fails the run
proc ::characterise::records {job log} {
    set found {}
    set target {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M} $line] || [regexp {^\s*\S+\s*=\s*failed\M} $line]
                || [regexp -nocase {^\s*warning\M.*\mignored\M} $line]} {
            error "ngspice: [string trim $line]"
        }
        if {[regexp {^\s*(m\d+)\s*=\s*(\S+)} $line -> name value]} {
            dict set found $name $value
            if {[regexp {\mtarg=\s*(\S+)} $line -> time]} {
                dict set target $name $time
            }
        }
    }
    set records {}
    dict for {name entry} [dict get $job figures] {
        lassign $entry record key scale
        if {![dict exists $found $name]} {
            error "no figure $name ([join $record])"
        }
        set value [dict get $found $name]
        if {![finite $value]} {
            error "figure $name ([join $record]) is '$value'"
        }
        if {[dict exists $job fall] && [lindex $record 0] eq "stage" && [dict get [lrange $record 1 end] edge] == 1} {
            if {![dict exists $target $name] || ![string is double -strict [dict get $target $name]]} {
                error "figure $name ([join $record]) has no crossing time"
            }
            if {[dict get $target $name] >= [dict get $job fall]} {
                error "figure $name ([join $record]) crosses at [dict get $target $name] s, after the second edge"
            }
        }
        lappend records [concat $record [list $key [format %.6g [expr {$value * $scale}]]]]
    }
    return $records
}

# A number that is neither infinite nor NaN
proc ::characterise::finite {value} {
    return [expr {[string is double -strict $value] && ![catch {expr {abs($value) < 1e300}} small] && $small}]
}

proc ::characterise::cpu_seconds {path} {
    if {![file isfile $path]} {
        return 0
    }
    set channel [open $path]
    set lines [split [string trim [read $channel]] \n]
    close $channel
    set total 0.0
    foreach field [lindex $lines end] {
        if {[regexp {^(\d+)m([\d.]+)s$} $field -> minutes seconds]} {
            set total [expr {$total + 60 * $minutes + $seconds}]
        }
    }
    return $total
}

# Runs every job with at most WORKERS ngspice processes at once, each in a
# folder of its own under FOLDER, and returns the jobs with their records
proc ::characterise::run {jobs folder workers} {
    variable pool
    if {[auto_execok ngspice] eq ""} {
        error "characterise: ngspice is not on PATH"
    }
    if {![string is integer -strict $workers] || $workers < 1} {
        error "characterise: the worker count is '$workers'; it must be a whole number of 1 or more"
    }
    set init [spiceinit]
    set script {cd "$1" && SPICE_USERINIT_DIR="$1" ngspice -b deck.sp > ngspice.log 2>&1; status=$?; times > cpu.txt; exit $status}
    set pool [dict create waiting $jobs running 0 done {} failed {} total [llength $jobs]]
    while {[llength [dict get $pool waiting]] || [dict get $pool running]} {
        while {[dict get $pool running] < $workers && [llength [dict get $pool waiting]]} {
            set job [lindex [dict get $pool waiting] 0]
            dict set pool waiting [lrange [dict get $pool waiting] 1 end]
            set path [file normalize [file join $folder [dict get $job corner] [dict get $job name]]]
            file delete -force $path
            file mkdir $path
            write_file [file join $path .spiceinit] $init
            write_file [file join $path deck.sp] [dict get $job deck]
            dict set job folder $path
            dict set job started [clock milliseconds]
            set channel [open |[list bash -c $script run $path 2>@1] r]
            fconfigure $channel -blocking 0
            fileevent $channel readable [list ::characterise::finished $channel $job]
            dict incr pool running
        }
        vwait ::characterise::pool
    }
    if {[llength [dict get $pool failed]]} {
        error "characterise: [join [dict get $pool failed] {; }]"
    }
    return [dict get $pool done]
}

proc ::characterise::finished {channel job} {
    variable pool
    read $channel
    if {![eof $channel]} {
        return
    }
    fconfigure $channel -blocking 1
    set status [catch {close $channel}]
    set folder [dict get $job folder]
    set label "[dict get $job corner] [dict get $job name]"
    set seconds [cpu_seconds [file join $folder cpu.txt]]
    dict set job cpu_s $seconds
    set log ""
    if {[file isfile [file join $folder ngspice.log]]} {
        set channel [open [file join $folder ngspice.log]]
        set log [read $channel]
        close $channel
    }
    if {$status} {
        set problem "ngspice exited with an error"
    } else {
        set problem [expr {[catch {records $job $log} result] ? $result : ""}]
    }
    set jobs [dict get $pool done]
    if {$problem ne ""} {
        dict lappend pool failed "$label: $problem; see [file join $folder ngspice.log]"
        set state failed
    } else {
        dict set job records $result
        dict set job deck {}
        dict set job figures {}
        dict lappend pool done $job
        set state done
    }
    dict incr pool running -1
    set count [expr {[llength [dict get $pool done]] + [llength [dict get $pool failed]]}]
    puts [format "characterise: %-28s %-6s %6.1f s cpu  (%d/%d)" $label $state $seconds $count [dict get $pool total]]
    flush stdout
}

# ----------------------------------------------------------------------------
# Result files
# ----------------------------------------------------------------------------

proc ::characterise::result_text {corner jobs} {
    set rule [string repeat # 76]
    set name [dict get $corner name]
    set lines [list $rule "# $name.tcl  Characterisation results at corner $name" \
        "# Written by bin/temring characterise; do not edit." $rule ""]
    lappend lines [list corner $name process [dict get $corner process] vdd [dict get $corner vdd] \
        temp [dict get $corner temp] section [dict get $corner section] \
        speed_ohm [format %.1f [dict get $corner speed_ohm]]]
    set seconds 0.0
    foreach job $jobs {
        set seconds [expr {$seconds + [dict get $job cpu_s]}]
        lappend lines [list run [dict get $job name] cpu_s [format %.2f [dict get $job cpu_s]] \
            records [llength [dict get $job records]]]
    }
    lappend lines ""
    foreach job $jobs {
        foreach record [dict get $job records] {
            lappend lines $record
        }
    }
    return [join $lines \n]\n
}

# Characterises every corner and writes FOLDER/CORNER.tcl for each. The
# unit devices run first, because the stage chains take their timing from
# each corner's switching resistance. A corner whose runs fail leaves no
# result file.
proc ::characterise::all {corners folder workers} {
    set run_folder [file join $folder run]
    set jobs {}
    dict for {name corner} $corners {
        file delete [file join $folder $name.tcl]
        lappend jobs {*}[unit_jobs [dict set corner name $name]]
    }
    set done [run $jobs $run_folder $workers]

    set jobs {}
    dict for {name corner} $corners {
        set records {}
        foreach job $done {
            if {[dict get $job corner] eq $name && [dict get $job name] eq "devices"} {
                set records [lmap record [dict get $job records] {concat record $record}]
            }
        }
        set speed [expr {[resistance $records n 0.13 0.3] + [resistance $records p 0.13 0.3]}]
        dict set corner name $name
        dict set corner speed_ohm $speed
        dict set corners $name $corner
        lappend jobs {*}[stage_jobs $corner]
    }
    lappend done {*}[run $jobs $run_folder $workers]

    set seconds 0.0
    dict for {name corner} $corners {
        set own {}
        foreach job $done {
            if {[dict get $job corner] eq $name} {
                lappend own $job
                set seconds [expr {$seconds + [dict get $job cpu_s]}]
            }
        }
        set path [file join $folder $name.tcl]
        write_file $path.partial [result_text $corner $own]
        file rename -force $path.partial $path
    }
    return $seconds
}

# ----------------------------------------------------------------------------
# Result reader
# ----------------------------------------------------------------------------
# Returns {corner {...} runs {...} records {...}}; a missing file, a line
# that is not a record of a known kind, or a garbled value is refused.

namespace eval ::characterise {
    variable record_keys {
        resistance  {kind l_um w_um load_ff delay_ps}
        stack       {kind l_um w_um load_ff delay_ps}
        gate_length {kind l_um w_um edge charge_fc}
        channel     {kind l_um w_um state edge charge_fc}
        gate       {kind w_um edge charge_fc}
        drain      {kind w_um edge charge_fc}
        nand_load  {state w_um edge charge_fc}
        driver     {edge load_ff delay_ps}
        stage      {context extra_ff stage edge delay_ps}
    }
    variable number_keys {l_um w_um load_ff delay_ps charge_fc extra_ff}
}

proc ::characterise::read_result {path} {
    variable record_keys
    variable number_keys
    if {![file isfile $path]} {
        error "characterise: no result file $path"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    set corner {}
    set runs {}
    set records {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count]} {
            error "characterise: $path line $number is not a record: $line"
        }
        set kind [lindex $line 0]
        if {$count % 2 != ($kind in {corner run} ? 0 : 1)} {
            error "characterise: $path line $number is not a record: $line"
        }
        set fields [lrange $line 1 end]
        switch -- $kind {
            corner {
                set corner [concat [list name] $fields]
                continue
            }
            run {
                lappend runs [concat [list name] $fields]
                continue
            }
        }
        if {![dict exists $record_keys $kind]} {
            error "characterise: $path line $number has an unknown record '$kind'"
        }
        foreach key [dict get $record_keys $kind] {
            if {![dict exists $fields $key]} {
                error "characterise: $path line $number has no '$key'"
            }
            set value [dict get $fields $key]
            if {$key in $number_keys && ![string is double -strict $value]} {
                error "characterise: $path line $number has $key '$value', not a number"
            }
        }
        lappend records [concat [list record $kind] $fields]
    }
    if {$corner eq ""} {
        error "characterise: $path has no corner line"
    }
    if {![llength $records]} {
        error "characterise: $path holds no records"
    }
    return [dict create corner $corner runs $runs records $records]
}
