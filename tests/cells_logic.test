# ============================================================================
# cells_logic.test  Logic of the unit cell schematics at tt
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib netlist.tcl]

namespace eval ::cells_logic {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable vdd    1.2
    variable temp   27
    variable period 5e-9
    variable edge   50e-12
    variable view   schematic
}

cd $::cells_logic::root

# ----------------------------------------------------------------------------
# Kit and simulator
# ----------------------------------------------------------------------------

proc ::cells_logic::kit_root {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "PDK_ROOT is not set; the testbenches need the ihp-sg13g2 models"
    }
    return $::env(PDK_ROOT)
}

proc ::cells_logic::model_library {} {
    set path [file join [kit_root] ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    if {![file isfile $path]} {
        error "no model library at $path"
    }
    return $path
}

proc ::cells_logic::spiceinit {} {
    set osdi [file join [kit_root] ihp-sg13g2 libs.tech ngspice osdi]
    set lines [list "set num_threads=1"]
    foreach model {psp103 psp103_nqs} {
        set path [file join $osdi $model.osdi]
        if {![file isfile $path]} {
            error "no OSDI model at $path"
        }
        lappend lines "osdi '$path'"
    }
    return [join $lines \n]\n
}

proc ::cells_logic::write_file {path text} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

# ----------------------------------------------------------------------------
# Deck and run
# ----------------------------------------------------------------------------

# A cell as written from its sizes, or as extracted from its layout by
# signoff extract, which keeps the schematic's port order and net names
proc ::cells_logic::cell_text {cell} {
    variable view
    variable root
    if {$view eq "schematic"} {
        return [::netlist::subckt $cell [::sizes::defaults $cell]]
    }
    set path [file join $root build extracted $cell.spice]
    if {![file isfile $path]} {
        error "no extracted netlist $path; run make extracted"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

proc ::cells_logic::deck {name cells lines control} {
    variable vdd
    variable temp
    set text [list "* cells_logic $name testbench" ".lib [model_library] mos_tt" ""]
    foreach cell $cells {
        lappend text [cell_text $cell] ""
    }
    lappend text ".temp $temp" "Vsupply vdd 0 $vdd" "Vground vss 0 0" {*}$lines
    lappend text "" ".control" {*}$control "quit" ".endc" ".end"
    return [join $text \n]\n
}

# Runs one deck in its own folder and returns the named figures
proc ::cells_logic::simulate {name text names} {
    variable root
    variable view
    set folder [file join build test cells_logic $view $name]
    set log [file join $folder ngspice.log]
    set ngspice [auto_execok ngspice]
    if {$ngspice eq ""} {
        error "ngspice is not on PATH"
    }

    set path [file join $root $folder]
    file mkdir $path
    write_file [file join $path .spiceinit] [spiceinit]
    write_file [file join $path deck.sp] $text

    # The run folder holds the only .spiceinit read, because CI runs with
    # an empty HOME.
    set previous [pwd]
    set had_init [info exists ::env(SPICE_USERINIT_DIR)]
    if {$had_init} {
        set saved_init $::env(SPICE_USERINIT_DIR)
    }
    set ::env(SPICE_USERINIT_DIR) $path
    cd $path
    try {
        set status [catch {exec {*}$ngspice -b deck.sp 2>@1} output]
    } finally {
        cd $previous
        if {$had_init} {
            set ::env(SPICE_USERINIT_DIR) $saved_init
        } else {
            unset ::env(SPICE_USERINIT_DIR)
        }
    }
    write_file [file join $path ngspice.log] $output\n
    if {$status} {
        error "ngspice failed on $name; see $log"
    }

    # Figures
    set figures {}
    foreach line [split $output \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "ngspice reported '[string trim $line]' on $name; see $log"
        }
        if {[regexp {^\s*([a-z]\w*)\s*=\s*(\S+)} $line -> key value]} {
            dict set figures $key $value
        }
    }
    set result {}
    foreach key $names {
        if {![dict exists $figures $key]} {
            error "ngspice printed no figure '$key' for $name; see $log"
        }
        set value [dict get $figures $key]
        if {![string is double -strict $value]} {
            error "ngspice printed '$key = $value' for $name; see $log"
        }
        dict set result $key $value
    }
    return $result
}

# ----------------------------------------------------------------------------
# Input states and levels
# ----------------------------------------------------------------------------

proc ::cells_logic::pwl {levels period} {
    variable vdd
    variable edge
    set points [list 0 [expr {[lindex $levels 0] * $vdd}]]
    for {set state 1} {$state < [llength $levels]} {incr state} {
        set start [expr {$state * $period}]
        lappend points [format %g $start] [expr {[lindex $levels $state-1] * $vdd}]
        lappend points [format %g [expr {$start + $edge}]] [expr {[lindex $levels $state] * $vdd}]
    }
    return "pwl([join $points])"
}

proc ::cells_logic::level {value} {
    variable vdd
    if {$value > 0.9 * $vdd} {
        return 1
    }
    if {$value < 0.1 * $vdd} {
        return 0
    }
    return [format %.3fV $value]
}

# Steps the inputs through their states and returns, for every probe, its
# logic level near the end of each state.
proc ::cells_logic::states {name cells lines inputs probes {period {}}} {
    if {$period eq ""} {
        set period $::cells_logic::period
    }
    set count [llength [lindex $inputs 1]]
    foreach {node levels} $inputs {
        lappend lines "V$node $node 0 [pwl $levels $period]"
    }

    set control [list "tran 10p [format %g [expr {$count * $period}]]"]
    set names {}
    foreach probe $probes {
        for {set state 0} {$state < $count} {incr state} {
            set key [string map {. _} [string tolower $probe]]_$state
            lappend names $key
            lappend control "meas tran $key find v($probe) at=[format %g [expr {($state + 0.9) * $period}]]"
        }
    }
    set figures [simulate $name [deck $name $cells $lines $control] $names]

    set result {}
    foreach probe $probes {
        set levels {}
        for {set state 0} {$state < $count} {incr state} {
            set key [string map {. _} [string tolower $probe]]_$state
            lappend levels [level [dict get $figures $key]]
        }
        dict set result $probe $levels
    }
    return $result
}

# Every test runs on the schematic and on the extracted layout
foreach view {schematic extracted} {
    set ::cells_logic::view $view

    # ----------------------------------------------------------------------------
    # Inverter and NAND cells
    # ----------------------------------------------------------------------------

    test cells_logic-inverter-1-$view {dco_inv inverts} -body {
        ::cells_logic::states inverter dco_inv {
            "Xdut a y vdd vss dco_inv"
        } {a {0 1}} y
    } -result {y {1 0}}

    test cells_logic-nand2-1-$view {dco_nand2 is a NAND2} -body {
        ::cells_logic::states nand2 dco_nand2 {
            "Xdut a b y vdd vss dco_nand2"
        } {a {0 0 1 1} b {0 1 0 1}} y
    } -result {y {1 1 1 0}}

    test cells_logic-nand_load-1-$view {dco_nand_load is a NAND2} -body {
        ::cells_logic::states nand_load dco_nand_load {
            "Xdut a b y vdd vss dco_nand_load"
        } {a {0 0 1 1} b {0 1 0 1}} y
    } -result {y {1 1 1 0}}

    # ----------------------------------------------------------------------------
    # Current-starved inverter
    # ----------------------------------------------------------------------------

    test cells_logic-csinv-1-$view {dco_csinv inverts} -body {
        ::cells_logic::states csinv_logic dco_csinv {
            "Xdut a y vdd vss dco_csinv"
        } {a {0 1 0}} y
    } -result {y {1 0 1}}

    # Both cells share one input source and each drives its own dco_inv
    proc ::cells_logic::delays {} {
        variable vdd
        set half [expr {$vdd / 2}]
        set lines [list \
            "Va a 0 pwl(0 0 2n 0 2.05n $vdd 7n $vdd 7.05n 0)" \
            "Xstarved      a        ystarved vdd vss dco_csinv" \
            "Xplain        a        yplain   vdd vss dco_inv" \
            "Xstarved_load ystarved zstarved vdd vss dco_inv" \
            "Xplain_load   yplain   zplain   vdd vss dco_inv"]
        set control [list "tran 5p 12n"]
        set names {}
        foreach cell {starved plain} {
            foreach {edge input output} {fall rise fall rise fall rise} {
                lappend names ${cell}_$edge
                lappend control "meas tran ${cell}_$edge trig v(a) val=$half $input=1 targ v(y$cell) val=$half $output=1"
            }
        }
        set figures [simulate csinv_delay [deck csinv_delay {dco_inv dco_csinv} $lines $control] $names]

        set result {}
        foreach edge {fall rise} {
            set starved [dict get $figures starved_$edge]
            set plain [dict get $figures plain_$edge]
            if {$plain > 0 && $starved > $plain} {
                lappend result $edge slower
            } else {
                lappend result $edge [format "starved %.1f ps, plain %.1f ps" \
                    [expr {$starved * 1e12}] [expr {$plain * 1e12}]]
            }
        }
        return $result
    }

    test cells_logic-csinv-2-$view {dco_csinv is slower than dco_inv on both edges} -body {
        ::cells_logic::delays
    } -result {fall slower rise slower}

    # ----------------------------------------------------------------------------
    # Tri-state inverter
    # ----------------------------------------------------------------------------

    test cells_logic-tinv-1-$view {dco_tinv inverts with en high} -body {
        ::cells_logic::states tinv_enabled dco_tinv {
            "Xdut a en y vdd vss dco_tinv"
        } {en {1 1 1} a {0 1 0}} y
    } -result {y {1 0 1}}

    # A 1 MOhm resistor pulls y away from the level the cell would drive. With
    # en high the cell wins, and with en low y must follow the resistor. The
    # states run 10 ns because y settles through the resistor.
    test cells_logic-tinv-2-$view {dco_tinv output is high impedance with en low} -body {
        ::cells_logic::states tinv_off dco_tinv {
            "Xdut a en y vdd vss dco_tinv"
            "Rweak y bias 1meg"
        } {en {1 1 0 0} a {0 1 1 0} bias {0 1 1 0}} y 10e-9
    } -result {y {1 0 1 0}}

    test cells_logic-tinv-3-$view {dco_mid_unit_long, with its 1 um enable pair, inverts with en high} -body {
        ::cells_logic::states mid_unit_long_enabled dco_mid_unit_long {
            "Xdut a en y vdd vss dco_mid_unit_long"
        } {en {1 1 1} a {0 1 0}} y
    } -result {y {1 0 1}}

    test cells_logic-tinv-4-$view {dco_mid_unit_long output is high impedance with en low} -body {
        ::cells_logic::states mid_unit_long_off dco_mid_unit_long {
            "Xdut a en y vdd vss dco_mid_unit_long"
            "Rweak y bias 1meg"
        } {en {1 1 0 0} a {0 1 1 0} bias {0 1 1 0}} y 10e-9
    } -result {y {1 0 1 0}}

    test cells_logic-inverter-2-$view {dco_mid_main_long, at 0.5 um, inverts} -body {
        ::cells_logic::states mid_main_long dco_mid_main_long {
            "Xdut a y vdd vss dco_mid_main_long"
        } {a {0 1 0}} y
    } -result {y {1 0 1}}

    test cells_logic-csinv-3-$view {dco_coarse_1 inverts} -body {
        ::cells_logic::states coarse_1 dco_coarse_1 {
            "Xdut a y vdd vss dco_coarse_1"
        } {a {0 1 0}} y
    } -result {y {1 0 1}}

    # ----------------------------------------------------------------------------
    # Tap junction
    # ----------------------------------------------------------------------------

    test cells_logic-junction-1-$view {dco_junction inverts a with sel high and b with sel low} -body {
        ::cells_logic::states junction dco_junction {
            "Xdut a b sel y vdd vss dco_junction"
        } {sel {1 1 0 0} a {0 1 0 1} b {1 0 1 0}} y
    } -result {y {1 0 0 1}}

    test cells_logic-junction-2-$view {dco_junction_0, folded in four fingers, selects as dco_junction} -body {
        ::cells_logic::states junction_0 dco_junction_0 {
            "Xdut a b sel y vdd vss dco_junction_0"
        } {sel {1 1 0 0} a {0 1 0 1} b {1 0 1 0}} y
    } -result {y {1 0 0 1}}

    # Sides sized apart: four a fingers and two b fingers, then three and two
    foreach {index cell} {3 dco_junction_0_split 4 dco_junction_odd} {
        test cells_logic-junction-$index-$view "$cell, its sides sized apart, selects as dco_junction" -body {
            ::cells_logic::states $cell $cell [list "Xdut a b sel y vdd vss $cell"] \
                {sel {1 1 0 0} a {0 1 0 1} b {1 0 1 0}} y
        } -result {y {1 0 0 1}}
    }

    # ----------------------------------------------------------------------------
    # Fine bank
    # ----------------------------------------------------------------------------

    # Loads are enabled in pairs (0 and 1 on, 2 and 3 off, and so on), so load 0
    # is on and load 30 is off.
    proc ::cells_logic::enabled {index} {
        return [expr {$index % 4 < 2}]
    }

    proc ::cells_logic::bank_expected {} {
        set expected {}
        set count [dict get [::sizes::defaults dco_fine_bank] count]
        for {set index 0} {$index < $count} {incr index} {
            if {[enabled $index]} {
                lappend expected y_$index {1 0 1}
            } else {
                lappend expected y_$index {1 1 1}
            }
        }
        return $expected
    }

    proc ::cells_logic::bank_levels {} {
        set count [dict get [::sizes::defaults dco_fine_bank] count]
        set ports {}
        set inputs {fine {0 1 0}}
        set probes {}
        for {set index 0} {$index < $count} {incr index} {
            set level [enabled $index]
            lappend ports fine_$index
            lappend inputs fine_$index [list $level $level $level]
            lappend probes xbank.y_$index
        }
        set lines [list "Xbank fine [join $ports] vdd vss dco_fine_bank"]
        set result {}
        dict for {probe levels} [states fine_bank {dco_nand_load dco_fine_bank} $lines $inputs $probes] {
            lappend result [string range $probe [string length xbank.] end] $levels
        }
        return $result
    }

    test cells_logic-fine_bank-1-$view {dco_fine_bank loads follow fine only when enabled} -body {
        ::cells_logic::bank_levels
    } -result [::cells_logic::bank_expected]
}

cleanupTests
