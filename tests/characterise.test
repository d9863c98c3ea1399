# ============================================================================
# characterise.test  Characterisation decks, runs and result files
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib spec.tcl]
source [file join $root lib characterise.tcl]

set kit          ihp-sg13g2
set spec_path    [file join $root specs dco.spec]
set corners_path [file join $root specs corners.tcl]
set char_folder  [file join $root build char]

set folder [file join $root build test characterise]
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

proc write_case {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set corners [::spec::read_corners $corners_path $kit]

# A corner of the set as the stage decks take it
proc corner_at {name {speed {}}} {
    set corner [dict get $::corners $name]
    dict set corner name $name
    if {$speed eq ""} {
        set speed $::characterise::reference_ohm
    }
    dict set corner speed_ohm $speed
    return $corner
}

# ----------------------------------------------------------------------------
# Collapse of parallel parts
# ----------------------------------------------------------------------------

set ports {in out vdd vss}
set stack_map [list {net_\d+} stack]

proc cell {lines} {
    return [join [concat [list ".subckt pair $::ports"] $lines [list ".ends pair"]] \n]
}

proc collapsed {lines {map {}}} {
    return [::characterise::collapse [cell $lines] pair $::ports $map]
}

test characterise-collapse-1 {two identical parallel devices become one with m=2} -body {
    collapsed {
        "X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=0.5u l=0.13u"
        "X1 out in vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=0.5u l=0.13u"
    }
} -result [cell {
    "X0 out in vss vss sg13_lv_nmos m=2 ad=1e-13 as=2e-13 pd=1.2e-06 ps=2.4e-06 w=0.5u l=0.13u"
}]

test characterise-collapse-2 {capacitors between merged nodes add up in either node order} -body {
    collapsed {
        "X0 out in net_1 vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u"
        "X1 out in net_2 vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u"
        "C0 in out 0.5f"
        "C1 out in 0.25f"
        "C2 net_1 vdd 1f"
        "C3 vdd net_2 2e-15"
    } $stack_map
} -result [cell {
    "X0 out in stack vdd sg13_lv_pmos m=2 ad=1e-13 as=1e-13 pd=1e-06 ps=1e-06 w=1u l=0.13u"
    "C0 in out 7.5e-16"
    "C1 stack vdd 3e-15"
}]

test characterise-collapse-3 {a capacitor between two nodes merged into one is dropped} -body {
    collapsed {
        "X0 out in net_1 vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u"
        "X1 out in net_2 vdd sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=1u l=0.13u"
        "C0 net_1 net_2 5f"
        "C1 net_1 vdd 1f"
    } $stack_map
} -result [cell {
    "X0 out in stack vdd sg13_lv_pmos m=2 ad=1e-13 as=1e-13 pd=1e-06 ps=1e-06 w=1u l=0.13u"
    "C0 stack vdd 1e-15"
}]

# Both orders of the two devices give the line of the first case
foreach {order lines} {
    drain_first {
        "X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=0.5u l=0.13u"
        "X1 vss in out vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=0.5u l=0.13u"
    }
    source_first {
        "X0 vss in out vss sg13_lv_nmos ad=0.2p pd=2.4u as=0.1p ps=1.2u w=0.5u l=0.13u"
        "X1 out in vss vss sg13_lv_nmos ad=0.1p pd=1.2u as=0.2p ps=2.4u w=0.5u l=0.13u"
    }
} {
    test characterise-collapse-swap-$order "drain and source in swapped order merge ($order)" -body {
        collapsed $lines
    } -result [cell {
        "X0 out in vss vss sg13_lv_nmos m=2 ad=1e-13 as=2e-13 pd=1.2e-06 ps=2.4e-06 w=0.5u l=0.13u"
    }]
}

test characterise-collapse-4 {devices of unequal diffusion areas merge with the mean areas} -body {
    collapsed {
        "X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=0.5u l=0.13u"
        "X1 out in vss vss sg13_lv_nmos ad=0.3p pd=3u as=0.4p ps=4u w=0.5u l=0.13u"
    }
} -result [cell {
    "X0 out in vss vss sg13_lv_nmos m=2 ad=2e-13 as=3e-13 pd=2e-06 ps=3e-06 w=0.5u l=0.13u"
}]

test characterise-collapse-5 {devices of other widths or models stay apart} -body {
    collapsed {
        "X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u"
        "X1 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.55u l=0.13u"
        "X2 out in vss vss sg13_lv_pmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u"
    }
} -result [cell {
    "X0 out in vss vss sg13_lv_nmos m=1 ad=1e-13 as=1e-13 pd=1e-06 ps=1e-06 w=0.5u l=0.13u"
    "X1 out in vss vss sg13_lv_nmos m=1 ad=1e-13 as=1e-13 pd=1e-06 ps=1e-06 w=0.55u l=0.13u"
    "X2 out in vss vss sg13_lv_pmos m=1 ad=1e-13 as=1e-13 pd=1e-06 ps=1e-06 w=0.5u l=0.13u"
}]

test characterise-collapse-garbled_cap {a garbled capacitor value is refused} -body {
    refused {collapsed {
        "X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=0.5u l=0.13u"
        "C0 in out 1.5x"
    }} "characterise: capacitance '1.5x' is not a number"
} -result refused

test characterise-collapse-garbled_area {a garbled diffusion area is refused} -body {
    refused {collapsed {
        "X0 out in vss vss sg13_lv_nmos ad=0.1q pd=1u as=0.1p ps=1u w=0.5u l=0.13u"
    }} "characterise: * '0.1q' is not a number"
} -result refused

test characterise-collapse-no_ps {a device without ps is refused} -body {
    refused {collapsed {
        "X0 out in vss vss sg13_lv_nmos ad=0.1p pd=1u as=0.1p w=0.5u l=0.13u"
    }} "*ps*"
} -result refused

test characterise-collapse-empty {a netlist without devices is refused} -body {
    refused {collapsed {}} "characterise: *"
} -result refused

# ----------------------------------------------------------------------------
# Finger map on the extracted junction 0
# ----------------------------------------------------------------------------

proc kit_devices {text} {
    set devices {}
    foreach line [split $text \n] {
        set fields [regexp -inline -all {\S+} $line]
        if {[string index [lindex $fields 0] 0] eq "X"} {
            lappend devices $fields
        }
    }
    return $devices
}

proc parameter {fields name default} {
    foreach field [lrange $fields 6 end] {
        if {[regexp "^$name=(.*)\$" $field -> value]} {
            return $value
        }
    }
    return $default
}

# Sum of m times w in um for every model and gate net
proc widths {text} {
    set totals {}
    foreach fields [kit_devices $text] {
        set width [parameter $fields w {}]
        if {![regexp {^([0-9.]+)u$} $width -> width]} {
            error "device width '$width' in: [join $fields]"
        }
        set key [list [lindex $fields 5] [lindex $fields 2]]
        set sum [expr {[dict exists $totals $key] ? [dict get $totals $key] : 0.0}]
        dict set totals $key [expr {$sum + [parameter $fields m 1] * $width}]
    }
    return [lsort -stride 2 [dict map {key value} $totals {format %.4f $value}]]
}

# Sum in fF of the capacitors touching each port. Ports are not renamed,
# so a capacitor on a port is never one between two nodes merged into one,
# and every capacitor with an end on the port is counted. A capacitor
# between two ports counts for both.
proc port_caps {text ports} {
    set totals {}
    foreach port $ports {
        set sum 0.0
        foreach line [split $text \n] {
            set fields [regexp -inline -all {\S+} $line]
            if {[string index [lindex $fields 0] 0] ne "C"} {
                continue
            }
            if {$port in [lrange $fields 1 2] && [lindex $fields 1] ne [lindex $fields 2]} {
                set sum [expr {$sum + [::characterise::farads [lindex $fields 3]]}]
            }
        }
        lappend totals $port [format %.4f [expr {$sum * 1e15}]]
    }
    return $totals
}

set junction_ports [::netlist::ports dco_junction_0]

# Extracted and collapsed text of junction 0
proc junction {} {
    set text [::characterise::extracted dco_junction_0]
    set merged [::characterise::collapse $text dco_junction_0_merged $::junction_ports \
        [::characterise::finger_map $text]]
    return [list $text $merged]
}

test characterise-fingers-1 {the collapsed junction 0 has fewer devices} -body {
    lassign [junction] text merged
    set before [llength [kit_devices $text]]
    set after [llength [kit_devices $merged]]
    expr {$after < $before ? "fewer" : "$after devices against $before"}
} -result fewer

test characterise-fingers-2 {the collapsed junction 0 keeps the width on every gate net} -body {
    lassign [junction] text merged
    set before [widths $text]
    set after [widths $merged]
    expr {$before eq $after ? "equal" : "before $before, after $after"}
} -result equal

test characterise-fingers-3 {the collapsed junction 0 keeps the capacitance on every port} -body {
    lassign [junction] text merged
    set before [port_caps $text $junction_ports]
    set after [port_caps $merged $junction_ports]
    expr {$before eq $after ? "equal" : "before $before, after $after"}
} -result equal

test characterise-fingers-4 {every stack node of junction 0 is renamed} -body {
    lassign [junction] text merged
    set left {}
    foreach fields [kit_devices $merged] {
        foreach node [lrange $fields 1 4] {
            if {[string match net_* $node]} {
                lappend left $node
            }
        }
    }
    lsort -unique $left
} -result {}

# ----------------------------------------------------------------------------
# Collapsed junction 0 against the extracted one at tt
# ----------------------------------------------------------------------------
# One shaped edge drives both cells, each with a dco_inv load. The deck is
# built and run by the ::characterise procedures.

set run_folder [file join $folder run]

test characterise-collapse_run-1 {collapsed and extracted junction 0 agree within 0.5 percent} -body {
    lassign [junction] text merged
    set corner [corner_at tt]
    set job [::characterise::new_job junction_0_collapse]
    dict set job corner tt
    set lines [::characterise::header "characterise.test junction 0 collapse" $corner]
    lappend lines [::characterise::extracted dco_inv] "" $text "" $merged ""
    lappend lines [::characterise::stage_source $corner]
    lappend lines "Xshape source x vdd vss dco_inv"
    foreach view {original merged} cell {dco_junction_0 dco_junction_0_merged} {
        lappend lines "X$view x vss vdd y_$view vdd vss $cell"
        lappend lines "X${view}_load y_$view z_$view vdd vss dco_inv"
    }
    set measures [::characterise::stage_measures job collapse 0 \
        [list original x y_original merged x y_merged] $corner]
    lassign [::characterise::timing $corner] rise fall stop
    dict set job deck [::characterise::control $lines $stop $measures $::characterise::stage_step]
    dict set job fall $fall

    set done [::characterise::run [list $job] $run_folder 1]
    set delays {}
    foreach record [dict get [lindex $done 0] records] {
        set fields [lrange $record 1 end]
        dict set delays [dict get $fields stage] [dict get $fields edge] [dict get $fields delay_ps]
    }
    set result {}
    foreach edge {1 2} {
        set original_ps [dict get $delays original $edge]
        set merged_ps [dict get $delays merged $edge]
        set percent [expr {100.0 * abs($merged_ps - $original_ps) / $original_ps}]
        if {$original_ps > 0 && $percent <= 0.5} {
            lappend result $edge within
        } else {
            lappend result $edge [format "original %.3f ps, merged %.3f ps" $original_ps $merged_ps]
        }
    }
    set result
} -result {1 within 2 within}

# ----------------------------------------------------------------------------
# Figures of a run
# ----------------------------------------------------------------------------

# A stage job of two figures, edge 1 and edge 2, with its second edge at 1.2 ns
proc stage_job {} {
    set job [::characterise::new_job stages]
    foreach edge {1 2} {
        ::characterise::figure job [list stage context coarse extra_ff 0 stage dut edge $edge] delay_ps 1e12
    }
    dict set job fall 1.2e-9
    return $job
}

proc figure_line {name value {target 3.845726e-10}} {
    return [format "%-19s =  %s targ=  %s trig=  2.379532e-10" $name $value $target]
}

set good_log [join [list "No. of Data Rows : 160" \
    [figure_line m0 1.466194e-10] [figure_line m1 1.535782e-10 1.418255e-09] "ngspice-45 done"] \n]

test characterise-records-1 {a complete log gives every record in ps} -body {
    ::characterise::records [stage_job] $good_log
} -result {{stage context coarse extra_ff 0 stage dut edge 1 delay_ps 146.619} {stage context coarse extra_ff 0 stage dut edge 2 delay_ps 153.578}}

test characterise-records-missing {a figure missing from the log is refused} -body {
    refused {::characterise::records [stage_job] [figure_line m0 1.466194e-10]} \
        "no figure m1 (stage context coarse extra_ff 0 stage dut edge 2)"
} -result refused

foreach value {1.5x nan inf} {
    test characterise-records-garbled_$value "a figure of '$value' is refused" -body {
        refused {::characterise::records [stage_job] [join [list [figure_line m0 1.466194e-10] \
            [figure_line m1 $value 1.418255e-09]] \n]} "figure m1 (*) is '$value'"
    } -result refused
}

test characterise-records-error {a log line starting with Error is refused} -body {
    refused {::characterise::records [stage_job] "$good_log\nError: measure  m1  (TARG) : out of interval"} \
        "ngspice: Error: measure*"
} -result refused

test characterise-records-failed {a figure printed as failed is refused} -body {
    refused {::characterise::records [stage_job] [join [list [figure_line m0 1.466194e-10] "m1 = failed"] \n]} \
        "ngspice: m1 = failed"
} -result refused

# ngspice drops a netlist line it cannot parse with a warning and still runs
# the deck, so the log of such a run must not pass.
test characterise-records-ignored_line {a netlist line that ngspice ignored is refused} -body {
    refused {::characterise::records [stage_job] \
        "Warning: 'rgarbled in' is not a valid resistor instance line, ignored!\n$good_log"} "*rgarbled in*"
} -result refused

foreach {name target} {at 1.2e-09 after 1.25e-09} {
    test characterise-records-late_$name "an edge 1 crossing $name the second edge is refused" -body {
        refused {::characterise::records [stage_job] [join [list [figure_line m0 1.466194e-10 $target] \
            [figure_line m1 1.535782e-10 1.418255e-09]] \n]} "figure m0 (*) crosses at $target s, after the second edge"
    } -result refused
}

test characterise-records-before {an edge 1 crossing just before the second edge is kept} -body {
    llength [::characterise::records [stage_job] [join [list [figure_line m0 1.466194e-10 1.19999e-09] \
        [figure_line m1 1.535782e-10 1.418255e-09]] \n]]
} -result 2

test characterise-records-no_target {an edge 1 figure without a crossing time is refused} -body {
    refused {::characterise::records [stage_job] [join [list "m0 = 1.466194e-10" \
        [figure_line m1 1.535782e-10 1.418255e-09]] \n]} "figure m0 (*) has no crossing time"
} -result refused

# ----------------------------------------------------------------------------
# Switching resistance
# ----------------------------------------------------------------------------

proc device_records {pairs {kind n} {length 0.13} {width 0.3}} {
    set records {}
    foreach {load delay} $pairs {
        lappend records [list record resistance kind $kind l_um $length w_um $width load_ff $load delay_ps $delay]
    }
    return $records
}

set hand_ohm [expr {100e-12 / (log(2) * 20e-15)}]

foreach {order pairs} {rising {10 100 30 200} falling {30 200 10 100}} {
    test characterise-resistance-$order "loads in $order order give the slope over the loads" -body {
        set ohm [::characterise::resistance [device_records $pairs] n 0.13 0.3]
        expr {abs($ohm - $hand_ohm) < 1e-6 * $hand_ohm ? "equal" : "$ohm against $hand_ohm"}
    } -result equal
}

test characterise-resistance-extremes {three loads give the slope of the least and the greatest} -body {
    set ohm [::characterise::resistance [device_records {20 170 30 200 10 100}] n 0.13 0.3]
    expr {abs($ohm - $hand_ohm) < 1e-6 * $hand_ohm ? "equal" : "$ohm against $hand_ohm"}
} -result equal

test characterise-resistance-others {records of another kind, length or width are left out} -body {
    set records [concat [device_records {10 100 30 200}] [device_records {10 50 30 400} p] \
        [device_records {10 50 30 400} n 0.25] [device_records {10 50 30 400} n 0.13 0.5]]
    set ohm [::characterise::resistance $records n 0.13 0.3]
    expr {abs($ohm - $hand_ohm) < 1e-6 * $hand_ohm ? "equal" : "$ohm against $hand_ohm"}
} -result equal

test characterise-resistance-one_load {one load is refused} -body {
    refused {::characterise::resistance [device_records {10 100}] n 0.13 0.3} \
        "characterise: fewer than two loads for n at l 0.13 w 0.3"
} -result refused

test characterise-resistance-same_load {two points at one load are refused} -body {
    refused {::characterise::resistance [device_records {10 100 10 120}] n 0.13 0.3} \
        "characterise: loads of n at l 0.13 w 0.3 do not differ"
} -result refused

# ----------------------------------------------------------------------------
# Kit buffer deck
# ----------------------------------------------------------------------------

test characterise-driver-deck {the driver deck includes the kit cell library and places one buffer per load} -body {
    set deck [dict get [::characterise::driver_job [corner_at tt]] deck]
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]
    set buffers [regexp -all -line {^Xbuffer\d+ \S+ in vdd vss sg13g2_buf_1$} $deck]
    list [expr {[string first ".include '$library'" $deck] >= 0}] $buffers \
        [regexp -nocase {\.subckt} $deck]
} -result {1 2 0}

test characterise-driver-figures {the driver job has a figure of each edge at each load} -body {
    set job [::characterise::driver_job [corner_at ss_hot]]
    lsort [lmap {name entry} [dict get $job figures] {join [lindex $entry 0]}]
} -result {{driver edge fall load_ff 10} {driver edge fall load_ff 30} {driver edge rise load_ff 10} {driver edge rise load_ff 30}}

test characterise-driver-no_kit {a kit without the cell library fails the driver deck} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $folder no_kit]
    file mkdir [file join $::env(PDK_ROOT) ihp-sg13g2 libs.ref sg13g2_stdcell spice]
} -body {
    refused {::characterise::driver_job [corner_at tt]} "characterise: no kit cell library *sg13g2_stdcell.spice"
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result refused

# ----------------------------------------------------------------------------
# Stage timing
# ----------------------------------------------------------------------------

proc times {ratio} {
    set timing [::characterise::timing [corner_at tt [expr {$ratio * $::characterise::reference_ohm}]]]
    return [lmap time $timing {format %.6g $time}]
}

# Rise stays at 0.1 ns, fall is rise plus one window and stop is rise plus
# two windows
foreach {name ratio expected} {
    reference 1.0  {1e-10 1.2e-09 2.3e-09}
    slow      2.0  {1e-10 2.3e-09 4.5e-09}
    above     0.81 {1e-10 9.91e-10 1.882e-09}
    below     0.79 {1e-10 9.8e-10 1.86e-09}
    fast      0.1  {1e-10 9.8e-10 1.86e-09}
} {
    test characterise-timing-$name "timing at $ratio times the reference resistance" -body {
        times $ratio
    } -result $expected
}

test characterise-timing-garbled {a garbled switching resistance is refused} -body {
    refused {::characterise::timing [corner_at tt 22k]} "*"
} -result refused

test characterise-timing-missing {a corner without a switching resistance is refused} -body {
    refused {::characterise::timing [dict remove [corner_at tt] speed_ohm]} "*speed_ohm*"
} -result refused

# ----------------------------------------------------------------------------
# Extra load points
# ----------------------------------------------------------------------------

test characterise-extra-1 {fine takes three points at every corner, the others three at tt only} -body {
    set wrong {}
    dict for {name corner} $corners {
        dict set corner name $name
        foreach family {fine mid coarse} {
            set expected [expr {$family eq "fine" || $name eq "tt" ? {0 3 6} : {0 6}}]
            set points [::characterise::extra_points $family $corner]
            if {$points ne $expected} {
                lappend wrong "$name $family $points"
            }
        }
    }
    set wrong
} -result {}

# Contexts by family as the stage and coarse jobs name them
set families {
    fine   {fine_tap0_mid0 fine_tap0_midtop fine_tap1_mid0 fine_tap1_midtop
            fine_tap0_mid0_on fine_tap0_midtop_on fine_tap1_mid0_on fine_tap1_midtop_on}
    mid    {mid_0 mid_top}
    coarse {coarse junction junction_one inverter}
}

test characterise-extra-2 {the real results hold the extra loads of every context} -body {
    set wrong {}
    dict for {name corner} $corners {
        dict set corner name $name
        set found {}
        foreach record [dict get [::characterise::read_result [file join $char_folder $name.tcl]] records] {
            if {[dict get $record record] eq "stage"} {
                dict lappend found [dict get $record context] [dict get $record extra_ff]
            }
        }
        dict for {family contexts} $families {
            foreach context $contexts {
                set points {}
                if {[dict exists $found $context]} {
                    set points [lsort -unique -real [dict get $found $context]]
                }
                if {$points ne [::characterise::extra_points $family $corner]} {
                    lappend wrong "$name $context $points"
                }
            }
        }
    }
    set wrong
} -result {}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

foreach workers {0 two} {
    test characterise-run-workers_$workers "a worker count of $workers is refused" -body {
        refused {::characterise::run {} $run_folder $workers} \
            "characterise: the worker count is '$workers'; it must be a whole number of 1 or more"
    } -result refused
}

test characterise-run-garbled {a deck that ngspice cannot read fails with its run folder} -body {
    set corner [corner_at tt]
    set job [::characterise::new_job garbled]
    dict set job corner tt
    set lines [::characterise::header "characterise.test garbled deck" $corner]
    lappend lines "Vin in 0 pwl(0 0 1n {supply})" "Rload in 0 1k" "Mgarbled in"
    set name [::characterise::figure job {resistance kind n l_um 0.13 w_um 0.3 load_ff 3} delay_ps 1e12]
    dict set job deck [::characterise::control $lines 2e-9 [list "meas tran $name when v(in)=0.6"]]
    refused {::characterise::run [list $job] $run_folder 1} \
        "characterise: tt garbled: *[file join $run_folder tt garbled]*"
} -result refused

# ----------------------------------------------------------------------------
# Result reader
# ----------------------------------------------------------------------------

test characterise-read-1 {the tt result holds records of every kind} -body {
    set result [::characterise::read_result [file join $char_folder tt.tcl]]
    lsort -unique [lmap record [dict get $result records] {dict get $record record}]
} -result {channel drain driver gate gate_length nand_load resistance stack stage}

proc result_with {name line} {
    return [write_case $name [join [list \
        "# $name" \
        "" \
        "corner tt process tt vdd 1.20 temp 27 section mos_tt speed_ohm 22360.1" \
        "run devices cpu_s 1.00 records 1" \
        "resistance kind n l_um 0.13 w_um 0.3 load_ff 3 delay_ps 10" \
        $line] \n]\n]
}

test characterise-read-good {a hand-made result is read} -body {
    set result [::characterise::read_result [result_with good.tcl \
        "stage context coarse extra_ff 0 stage dut edge 1 delay_ps 20"]]
    list [dict get $result corner name] [llength [dict get $result runs]] [llength [dict get $result records]]
} -result {tt 1 2}

test characterise-read-missing_file {a missing result file is refused} -body {
    set path [file join $folder absent.tcl]
    refused {::characterise::read_result $path} "characterise: no result file $path"
} -result refused

foreach {name line pattern} {
    odd_words    {resistance kind n l_um}                                   {line 6 is not a record: *}
    open_brace   "resistance kind \{n l_um 0.13"                            {line 6 is not a record: *}
    unknown_kind {wire layer m1 setting narrow}                             {line 6 has an unknown record 'wire'}
    missing_key  {resistance kind n l_um 0.13 w_um 0.3 delay_ps 10}         {line 6 has no 'load_ff'}
    garbled      {resistance kind n l_um 0.13 w_um 0.3x load_ff 3 delay_ps 10} {line 6 has w_um '0.3x', not a number}
    stage_extra  {stage context coarse extra_ff 3f stage dut edge 1 delay_ps 20} {line 6 has extra_ff '3f', not a number}
    driver_delay {driver edge rise load_ff 10 delay_ps 81.2x}                 {line 6 has delay_ps '81.2x', not a number}
    driver_load  {driver edge fall delay_ps 81.2}                             {line 6 has no 'load_ff'}
    stack_length {stack kind n l_um 1.0u w_um 0.3 load_ff 3 delay_ps 10}     {line 6 has l_um '1.0u', not a number}
    channel_state {channel kind n l_um 1.0 w_um 0.3 edge rise charge_fc 1.9} {line 6 has no 'state'}
    gate_length  {gate_length kind p l_um 0.5 w_um 0.3 edge fall charge_fc x} {line 6 has charge_fc 'x', not a number}
} {
    test characterise-read-$name "a result with $name is refused" -body {
        set path [result_with $name.tcl $line]
        refused {::characterise::read_result $path} "characterise: $path $pattern"
    } -result refused
}

test characterise-read-no_corner {a result without a corner line is refused} -body {
    set path [write_case no_corner.tcl "resistance kind n l_um 0.13 w_um 0.3 load_ff 3 delay_ps 10\n"]
    refused {::characterise::read_result $path} "characterise: $path has no corner line"
} -result refused

test characterise-read-no_records {a result without records is refused} -body {
    set path [write_case no_records.tcl "corner tt process tt vdd 1.20 temp 27\n"]
    refused {::characterise::read_result $path} "characterise: $path holds no records"
} -result refused

# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

proc temring {args} {
    set status [catch {exec [info nameofexecutable] [file join $::root bin temring] {*}$args 2>@1} output options]
    if {!$status} {
        return [list 0 $output]
    }
    set code [dict get $options -errorcode]
    if {[lindex $code 0] eq "CHILDSTATUS"} {
        set code [lindex $code 2]
    }
    return [list $code $output]
}

# Modification time and text of the files a characterisation writes first
proc char_state {} {
    set state {}
    foreach name {tt.tcl wire.tcl} {
        set path [file join $::char_folder $name]
        lappend state $name [file mtime $path] [read_text $path]
    }
    return $state
}

proc command_result {words pattern} {
    set before [char_state]
    lassign [temring characterise {*}$words] code output
    set result {}
    lappend result [expr {$code ne "0" ? "failed" : "exit 0"}]
    lappend result [expr {[string match $pattern [lindex [split $output \n] 0]] ? "message" : $output}]
    lappend result [expr {[char_state] eq $before ? "untouched" : "changed"}]
    return $result
}

test characterise-command-spec {a specification missing a key stops characterise} -body {
    set text [read_text $spec_path]
    regsub -line {^kit\s.*$} $text "" text
    set path [write_case missing_kit.spec $text]
    command_result [list -spec $path] "temring: spec: *"
} -result {failed message untouched}

test characterise-command-workers {a worker count of 0 stops characterise before any run} -body {
    command_result {-workers 0} "temring: the worker count is '0'*"
} -result {failed message untouched}

# ----------------------------------------------------------------------------
# Results of the characterisation
# ----------------------------------------------------------------------------

test characterise-results-1 {every corner has a result with its own corner line and every run} -body {
    set wrong {}
    dict for {name corner} $corners {
        set path [file join $char_folder $name.tcl]
        if {[catch {::characterise::read_result $path} result]} {
            lappend wrong $result
            continue
        }
        set header [dict get $result corner]
        if {[dict get $header name] ne $name || [dict get $header process] ne [dict get $corner process]
                || [dict get $header vdd] != [dict get $corner vdd] || [dict get $header temp] != [dict get $corner temp]} {
            lappend wrong "$name corner line: $header"
        }
        set runs [lsort [lmap run [dict get $result runs] {dict get $run name}]]
        if {$runs ne {capacitances coarse devices driver long stacks stages}} {
            lappend wrong "$name runs: $runs"
        }
    }
    set wrong
} -result {}

test characterise-results-2 {the record counts of the run lines add up to the records} -body {
    set wrong {}
    dict for {name corner} $corners {
        set result [::characterise::read_result [file join $char_folder $name.tcl]]
        set total 0
        foreach run [dict get $result runs] {
            incr total [dict get $run records]
        }
        if {$total != [llength [dict get $result records]]} {
            lappend wrong "$name $total against [llength [dict get $result records]]"
        }
    }
    set wrong
} -result {}

cleanupTests
