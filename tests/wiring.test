# ============================================================================
# wiring.test  Top cell wiring fitted to the block extraction
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib wires.tcl]

namespace eval ::wiring_test {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable cases  [file join tests cases wiring]
    variable folder [file join build test wiring]
    variable result {}
}

cd $::wiring_test::root
file delete -force $::wiring_test::folder
file mkdir $::wiring_test::folder

proc ::wiring_test::case {name} {
    variable cases
    return [file join $cases $name]
}

proc ::wiring_test::rounded {values {digits 3}} {
    set rounded {}
    dict for {key value} $values {
        dict set rounded $key [format %.${digits}f $value]
    }
    return $rounded
}

# Result of the block run, which every later case of the block reads
proc ::wiring_test::block {} {
    variable result
    if {$result eq ""} {
        error "the block run of wiring-block-1 gave no result"
    }
    return $result
}

# Netlists of the two cells of the case, as extract_cells gives them
proc ::wiring_test::case_netlists {} {
    return [dict create case_inv [case [file join cells case_inv.spice]] \
        case_tinv [case [file join cells case_tinv.spice]]]
}

# Records of one class with wiring from COEFFICIENTS, each net scaled by its
# factor to stand for the spread of the extraction
proc ::wiring_test::records {class coefficients nets} {
    set records {}
    foreach {m2 m3 m4 factor} $nets {
        set lengths [dict create m2 $m2 m3 $m3 m4 $m4]
        set wiring 0.0
        dict for {metal value} $coefficients {
            set wiring [expr {$wiring + $value * [dict get $lengths $metal]}]
        }
        lappend records [dict create class $class lengths $lengths wiring_ff [expr {$wiring * $factor}]]
    }
    return $records
}

# Coefficients of one fitted class, each as ok or its error in percent
proc ::wiring_test::compare {fitted expected percent} {
    set checked {}
    dict for {metal value} $expected {
        set got [dict get $fitted $metal]
        if {[::wires::within $got $value $percent]} {
            dict set checked $metal ok
        } else {
            dict set checked $metal [format "%.5f, %.2f%%" $got [::wires::error_percent $got $value]]
        }
    }
    return $checked
}

# ----------------------------------------------------------------------------
# Drawn lengths
# ----------------------------------------------------------------------------

test wiring-drawn-1 {the case reads as its block, nets and pins} -body {
    set drawn [::wires::drawn [::wiring_test::case wires.tcl]]
    list [dict get $drawn block] [dict get $drawn nets a] [dict size [dict get $drawn nets]] \
        [llength [dict get $drawn pins]] [lindex [dict get $drawn pins] 4] \
        [::wires::pin_cells [dict get $drawn pins]]
} -result {{width_um 12.000 height_um 4.480} {class ring lengths {m2 0.000 m3 4.000 m4 2.000}} 3\
           9 {net y instance Xsecond cell case_tinv port a} {case_inv case_tinv}}

test wiring-drawn-2 {a missing wire lengths file fails} -body {
    ::wires::drawn [::wiring_test::case absent.tcl]
} -returnCodes error -match glob -result {wires: no wire lengths file *absent.tcl}

test wiring-drawn-3 {a garbled length in a net line fails} -body {
    ::wires::drawn [::wiring_test::case garbled_net.tcl]
} -returnCodes error -match glob -result {wires: length '4.0x0' in line 'net a *' of * is not a number}

test wiring-drawn-4 {a net line without its metal 4 length fails} -body {
    ::wires::drawn [::wiring_test::case short_net.tcl]
} -returnCodes error -match glob -result {wires: unparsed line 'net a * m3   4.000' in *short_net.tcl}

test wiring-drawn-5 {a file without pin lines fails} -body {
    ::wires::drawn [::wiring_test::case no_pins.tcl]
} -returnCodes error -match glob -result {wires: *no_pins.tcl holds no pins}

# ----------------------------------------------------------------------------
# Netlists
# ----------------------------------------------------------------------------

test wiring-netlist-1 {every capacitor on a cell port is summed, with SPICE scales} -body {
    set netlist [::wires::netlist [::wiring_test::case [file join cells case_inv.spice]]]
    ::wiring_test::rounded [::wires::node_totals [dict get $netlist capacitors]]
} -result {a 1.000 y 0.900 vdd 0.450 vss 0.850}

test wiring-netlist-2 {continued subcircuit ports and device terminals are nodes} -body {
    set netlist [::wires::netlist [::wiring_test::case [file join cells case_tinv.spice]]]
    lsort [dict keys [dict get $netlist nodes]]
} -result {a a_10_20# a_30_20# en enb vdd vss y}

test wiring-netlist-3 {block totals count a capacitor between two nets for both} -body {
    set netlist [::wires::netlist [::wiring_test::case block.spice]]
    ::wiring_test::rounded [::wires::node_totals [dict get $netlist capacitors]]
} -result {a 2.100 y 3.150 vss 10.750 en 2.300 out 1.000 vdd 4.000}

test wiring-netlist-4 {a group of nets counts each capacitor once} -body {
    set netlist [::wires::netlist [::wiring_test::case block.spice]]
    format %.3f [::wires::touching [dict get $netlist capacitors] {a y}]
} -result 4.650

test wiring-netlist-5 {a garbled capacitor value fails} -body {
    ::wires::netlist [::wiring_test::case garbled_cap.spice]
} -returnCodes error -match glob -result {wires: capacitance '0.2x5f' is not a number in line 'C1 a vdd 0.2x5f'*}

test wiring-netlist-6 {a capacitor line without a value fails} -body {
    ::wires::netlist [::wiring_test::case unparsed_cap.spice]
} -returnCodes error -match glob -result {wires: unparsed capacitor 'C1 a vdd' in *unparsed_cap.spice}

test wiring-netlist-7 {a missing netlist fails} -body {
    ::wires::netlist [::wiring_test::case absent.spice]
} -returnCodes error -match glob -result {wires: no netlist *absent.spice}

# ----------------------------------------------------------------------------
# In-cell capacitance
# ----------------------------------------------------------------------------

test wiring-cell-1 {a net sums the ports of every pin on it} -body {
    set drawn [::wires::drawn [::wiring_test::case wires.tcl]]
    ::wiring_test::rounded [::wires::in_cell [dict get $drawn pins] [::wiring_test::case_netlists]]
} -result {a 1.000 y 1.950 vdd 0.600 vss 3.150 en 1.300 out 0.650}

test wiring-cell-2 {a pin on a port that the cell does not have fails} -body {
    set drawn [::wires::drawn [::wiring_test::case unknown_port.tcl]]
    ::wires::in_cell [dict get $drawn pins] [::wiring_test::case_netlists]
} -returnCodes error -result {wires: cell case_inv has no port b (pin of Xfirst on a)}

test wiring-cell-3 {a pin of a cell without a netlist fails} -body {
    set drawn [::wires::drawn [::wiring_test::case wires.tcl]]
    ::wires::in_cell [dict get $drawn pins] [dict create case_inv [::wiring_test::case [file join cells case_inv.spice]]]
} -returnCodes error -result {wires: no netlist of cell case_tinv}

test wiring-cell-4 {the cell extraction fails when magic is not on PATH} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [file normalize $::wiring_test::folder]
    unset -nocomplain ::auto_execs(magic)
} -body {
    ::wires::extract_cells build/gds/dco.gds {dco_inv} [file join $::wiring_test::folder tool]
} -cleanup {
    set ::env(PATH) $saved_path
    unset -nocomplain ::auto_execs(magic)
} -returnCodes error -result {wires: magic is not on PATH}

test wiring-cell-5 {the cell extraction fails when PDK_ROOT holds no ihp-sg13g2} -setup {
    set saved_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::wiring_test::folder nokit]
} -body {
    ::wires::extract_cells build/gds/dco.gds {dco_inv} [file join $::wiring_test::folder kit]
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -returnCodes error -match glob -result {wires: no Magic rc file of ihp-sg13g2 under PDK_ROOT*}

test wiring-cell-6 {lengths newer than the layout they are paired with are refused} -setup {
    set stale [file join $::wiring_test::folder stale]
    file mkdir $stale
    file copy -force [::wiring_test::case wires.tcl] [file join $stale wires.tcl]
    foreach name {dco.gds dco.spice} {
        close [open [file join $stale $name] w]
    }
    set now [clock seconds]
    file mtime [file join $stale dco.gds] [expr {$now - 20}]
    file mtime [file join $stale dco.spice] [expr {$now - 10}]
    file mtime [file join $stale wires.tcl] $now
} -body {
    ::wires::wiring [file join $stale wires.tcl] [file join $stale dco.gds] [file join $stale dco.spice] \
        [file join $stale run]
} -returnCodes error -match glob -result {wires: *wires.tcl is newer than *dco.gds; make layout first}

# ----------------------------------------------------------------------------
# Fit
# ----------------------------------------------------------------------------

test wiring-fit-1 {three layers with wire on every net give their own coefficients} -body {
    set expected {m2 0.12 m3 0.17 m4 0.21}
    set fitted [::wires::fit [::wiring_test::records control $expected {
        0.9  5.0 1.0 1.004
        0.9 12.0 2.6 0.996
        1.8  7.0 6.0 1.003
        0.5 15.0 3.0 0.997
        1.2  9.0 9.0 1.002
        2.0  3.0 4.0 0.998
    }]]
    list [dict get $fitted control fit] [::wiring_test::compare [dict get $fitted control] $expected 1]
} -result {layers {m2 ok m3 ok m4 ok}}

test wiring-fit-2 {a class without metal 2 fits metal 3 and 4 and takes one coefficient for metal 2} -body {
    set expected {m3 0.16 m4 0.19}
    set fitted [::wires::fit [::wiring_test::records ring $expected {
        0  4.0  2.0 1.002
        0  9.0  6.0 0.998
        0 12.0  3.0 1.002
        0  6.0 10.0 0.998
        0 15.0  8.0 1.001
    }]]
    set ring [dict get $fitted ring]
    list [dict get $ring fit] [::wiring_test::compare $ring $expected 1] \
        [expr {[dict get $ring m2] > 0.16 && [dict get $ring m2] < 0.19}]
} -result {layers {m3 ok m4 ok} 1}

test wiring-fit-3 {a single net gives one exact coefficient over all layers} -body {
    set fitted [::wires::fit [list {class spine lengths {m2 1.0 m3 14.0 m4 10.0} wiring_ff 10.0}]]
    ::wiring_test::rounded [dict remove [dict get $fitted spine] fit nets pin] 5
} -result {m2 0.40000 m3 0.40000 m4 0.40000}

test wiring-fit-4 {a layer on two nets only gives one coefficient for the class} -body {
    set fitted [::wires::fit [::wiring_test::records ring {m2 0.3 m3 0.16 m4 0.19} {
        1.0  4.0  2.0 1.0
        2.0  9.0  6.0 1.0
        0   12.0  3.0 1.0
        0    6.0 10.0 1.0
    }]]
    dict get $fitted ring fit
} -result lumped

test wiring-fit-5 {nets with one mix of layers give one coefficient for the class} -body {
    set fitted [::wires::fit [::wiring_test::records ring {m3 0.15 m4 0.2} {
        0  4.0 2.0 1.01
        0  8.0 4.0 0.99
        0  6.0 3.0 1.00
    }]]
    list [dict get $fitted ring fit] [format %.4f [dict get $fitted ring m3]]
} -result {lumped 0.1660}

test wiring-fit-6 {a negative layer coefficient falls back to one coefficient for the class} -body {
    set fitted [::wires::fit [::wiring_test::records ring {m3 0.3 m4 -0.1} {
        0  4.0 1.0 1.0
        0  8.0 2.5 1.0
        0  6.0 6.0 1.0
        0 10.0 3.0 1.0
    }]]
    list [dict get $fitted ring fit] [expr {[dict get $fitted ring m3] > 0}] \
        [expr {[dict get $fitted ring m3] == [dict get $fitted ring m4]}]
} -result {lumped 1 1}

test wiring-fit-6b {a negative single coefficient is refused} -body {
    ::wires::fit [list {class ring lengths {m2 0 m3 4.0 m4 2.0} wiring_ff -0.9} \
        {class ring lengths {m2 0 m3 6.0 m4 1.0} wiring_ff -0.4}]
} -returnCodes error -match glob -result {wires: fitted all coefficient of class ring is negative*}

test wiring-fit-9 {a class whose wiring follows its pins takes one term per pin and one per um} -body {
    set records {}
    foreach {pins m3 m4} {2 3.0 1.0  2 4.0 2.0  3 2.0 1.0  4 6.0 2.0} {
        lappend records [dict create class core pins $pins lengths [dict create m2 0 m3 $m3 m4 $m4] \
            wiring_ff [expr {0.2 * $pins + 0.05 * ($m3 + $m4)}]]
    }
    set fitted [dict get [::wires::fit $records] core]
    list [dict get $fitted fit] [format %.4f [dict get $fitted pin]] [format %.4f [dict get $fitted m3]] \
        [format %.4f [::wires::model_wiring [dict create core $fitted] core {m2 0 m3 5.0 m4 1.0} 3]]
} -result {pins 0.2000 0.0500 0.9000}

test wiring-fit-10 {a pin term that would go negative leaves the single coefficient} -body {
    set records {}
    foreach {pins m3 wiring} {2 3.0 0.9  3 4.0 1.0  4 6.0 1.4} {
        lappend records [dict create class core pins $pins lengths [dict create m2 0 m3 $m3 m4 0] wiring_ff $wiring]
    }
    dict get [::wires::fit $records] core fit
} -result lumped

test wiring-model-3 {a net of a pin-form class without its pin count is refused} -body {
    ::wires::model_wiring {core {fit pins nets 3 pin 0.2 m2 0.05 m3 0.05 m4 0.05}} core {m2 0 m3 5.0 m4 1.0}
} -returnCodes error -result {wires: a net of class core needs its pin count}

test wiring-fit-7 {a class without drawn length is refused} -body {
    ::wires::fit [list {class control lengths {m2 0 m3 0 m4 0} wiring_ff 0.3} \
        {class control lengths {m2 0 m3 0 m4 0} wiring_ff 0.2}]
} -returnCodes error -result {wires: class control has no drawn length}

test wiring-fit-8 {a record of a class that the model does not know is refused, not dropped} -body {
    ::wires::fit [list {class ring lengths {m2 0 m3 4.0 m4 2.0} wiring_ff 0.9} \
        {class trunk lengths {m2 0 m3 4.0 m4 2.0} wiring_ff 0.9}]
} -returnCodes error -result {wires: unknown class 'trunk' in the records to fit}

test wiring-model-1 {the model sums the coefficient of each layer times its length} -body {
    format %.4f [::wires::model_wiring {ring {fit layers nets 5 m2 0.2 m3 0.16 m4 0.19}} ring \
        {m2 0 m3 10.0 m4 5.0}]
} -result 2.5500

test wiring-model-2 {a class without coefficients fails} -body {
    ::wires::model_wiring {ring {fit layers nets 5 m2 0.2 m3 0.16 m4 0.19}} bank {m2 0 m3 10.0 m4 5.0}
} -returnCodes error -result {wires: no fitted coefficients for class bank}

test wiring-model-3 {every net of a lengths file is modelled from its class} -body {
    ::wiring_test::rounded [::wires::model_nets {
        control {fit layers nets 6 m2 0.1 m3 0.2 m4 0.3}
        ring    {fit layers nets 5 m2 0.2 m3 0.16 m4 0.19}
    } [::wiring_test::case wires.tcl]]
} -result {a 1.020 y 0.670 en 1.090}

# ----------------------------------------------------------------------------
# Bound of the model
# ----------------------------------------------------------------------------

test wiring-within-1 {15.1 percent is refused with the model above and below} -body {
    list [::wires::within 115.1 100.0 15] [::wires::within 84.9 100.0 15]
} -result {0 0}

test wiring-within-2 {14.9 percent passes with the model above and below} -body {
    list [::wires::within 114.9 100.0 15] [::wires::within 85.1 100.0 15]
} -result {1 1}

# ----------------------------------------------------------------------------
# Block as made by make
# ----------------------------------------------------------------------------
# One Magic run extracts every placed cell. The later cases read its result.

test wiring-block-1 {every routed net of the block gets its wiring and every class a fit} -body {
    set ::wiring_test::result [::wires::wiring build/dco/wires.tcl build/gds/dco.gds \
        build/extracted/dco.spice [file join $::wiring_test::folder run]]
    set drawn [::wires::drawn build/dco/wires.tcl]
    set classes {}
    dict for {net item} [dict get $drawn nets] {
        dict set classes [dict get $item class] 1
    }
    list [expr {[llength [dict get $::wiring_test::result records]] == [dict size [dict get $drawn nets]]}] \
        [expr {[lsort [dict keys [dict get $::wiring_test::result coefficients]]] eq [lsort [dict keys $classes]]}]
} -result {1 1}

test wiring-block-2 {every loop net carries in-cell and wiring capacitance} -body {
    set missing {}
    foreach net $::wires::loop {
        set found 0
        foreach record [dict get [::wiring_test::block] records] {
            if {[dict get $record net] eq $net} {
                set found 1
                if {[dict get $record in_cell_ff] <= 0 || [dict get $record wiring_ff] <= 0} {
                    lappend missing "$net [dict get $record in_cell_ff] [dict get $record wiring_ff]"
                }
            }
        }
        if {!$found} {
            lappend missing "$net absent"
        }
    }
    set missing
} -result {}

test wiring-block-3 {the model of every loop net is within 15 percent of its extracted wiring} -body {
    set outside {}
    foreach record [dict get [::wiring_test::block] records] {
        dict with record {
            if {$net in $::wires::loop && ![::wires::within $model_ff $wiring_ff 15]} {
                lappend outside [format "%s model %.3f fF against %.3f fF, %+.1f%%" $net $model_ff \
                    $wiring_ff [::wires::error_percent $model_ff $wiring_ff]]
            }
        }
    }
    set outside
} -result {}

test wiring-block-4 {the loop counts a capacitor between two of its nets once} -body {
    set each 0.0
    foreach record [dict get [::wiring_test::block] records] {
        if {[dict get $record net] in $::wires::loop} {
            set each [expr {$each + [dict get $record block_ff]}]
        }
    }
    set once [::wires::block_sum [::wiring_test::block] $::wires::loop]
    expr {$once > 0 && $once < $each}
} -result 1

test wiring-block-5 {the written fit reads back with its coefficients} -body {
    set path [::wires::write_wiring [file join $::wiring_test::folder wiring.tcl] [::wiring_test::block]]
    set read [::wires::read_wiring $path]
    set apart {}
    dict for {class item} [dict get [::wiring_test::block] coefficients] {
        foreach metal {m2 m3 m4} {
            if {abs([dict get $read coefficients $class $metal] - [dict get $item $metal]) > 1e-5} {
                lappend apart "$class $metal"
            }
        }
    }
    list [dict size [dict get $read nets]] $apart
} -match glob -result {* {}}

test wiring-block-6 {build/fit/wiring.tcl from make wiring holds the fit of this build} -body {
    set read [::wires::read_wiring build/fit/wiring.tcl]
    set apart {}
    dict for {class item} [dict get [::wiring_test::block] coefficients] {
        foreach metal {m2 m3 m4} {
            if {![dict exists $read coefficients $class $metal]
                    || abs([dict get $read coefficients $class $metal] - [dict get $item $metal]) > 1e-5} {
                lappend apart "$class $metal"
            }
        }
    }
    set apart
} -result {}

cleanupTests
