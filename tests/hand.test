# ============================================================================
# hand.test  Starved mid unit against ngspice at tt
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib spec.tcl]
source [file join $root lib fit.tcl]
source [file join $root lib bench.tcl]

set folder [file join $root build test hand]
file delete -force $folder
file mkdir $folder

set corner [dict get [::spec::load specs/dco.spec specs/corners.tcl] corners tt]
dict set corner name tt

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

# ----------------------------------------------------------------------------
# ngspice runs and their figures
# ----------------------------------------------------------------------------

# One run in a folder of its own, one thread, and the text that it printed
proc spice {name deck} {
    set path [file join $::folder $name]
    file delete -force $path
    file mkdir $path
    foreach {file text} [list deck.sp $deck .spiceinit \
            [join [concat [::characterise::osdi_lines] [list "set num_threads=1"]] \n]\n] {
        set channel [open [file join $path $file] w]
        puts -nonewline $channel $text
        close $channel
    }
    catch {exec sh -c {cd "$1" && SPICE_USERINIT_DIR="$1" ngspice -b deck.sp > ngspice.log 2>&1} run $path}
    if {![file isfile [file join $path ngspice.log]]} {
        return ""
    }
    set channel [open [file join $path ngspice.log]]
    set log [read $channel]
    close $channel
    return $log
}

# Every named figure from the printed `name = value` lines. An ngspice error
# line, a missing name or a value that is not a finite number is an error.
proc figures {log names} {
    set found {}
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*error\M} $line]} {
            error "hand: ngspice: [string trim $line]"
        }
        if {[regexp {^\s*(\S+)\s*=\s*(\S+)} $line -> name value] && ![dict exists $found $name]} {
            dict set found $name $value
        }
    }
    set result {}
    foreach name $names {
        if {![dict exists $found $name]} {
            error "hand: no figure $name in the ngspice output"
        }
        set value [dict get $found $name]
        if {![::characterise::finite $value]} {
            error "hand: figure $name is '$value', not a number"
        }
        dict set result $name $value
    }
    return $result
}

# Mean of periods in ps that repeat within LIMIT ps, so that a ring still
# starting up is not taken as settled
proc settled {periods limit} {
    if {[llength $periods] < 2} {
        error "hand: [llength $periods] period measured; settling needs two or more"
    }
    lassign [::model::span $periods] least greatest
    if {$greatest - $least > $limit} {
        error [format "hand: the periods span %.3f to %.3f ps, more than %g ps apart" $least $greatest $limit]
    }
    return [expr {[tcl::mathop::+ {*}$periods] / double([llength $periods])}]
}

# Switching R from drain currents at the supply and at half of it: the
# integral of dV / I from vdd down to vdd / 2 over ln 2, by the trapezoid rule
proc trapezoid_ohm {vdd full half} {
    foreach current [list $full $half] {
        if {![string is double -strict $current] || $current <= 0} {
            error "hand: a drain current of '$current' A"
        }
    }
    return [expr {$vdd / (4 * log(2)) * (1.0 / $full + 1.0 / $half)}]
}

# ----------------------------------------------------------------------------
# Helpers on made-up output
# ----------------------------------------------------------------------------

set meas_log {
No. of Data Rows : 2861
period_3            =  3.936170e-10 targ=  1.643159e-09 trig=  1.249564e-09
period_4            =  3.936196e-10 targ=  2.036753e-09 trig=  1.643159e-09
ngspice-45 done
}

test hand-figures-1 {printed figures are read by name} -body {
    figures $meas_log {period_4 period_3}
} -result {period_4 3.936196e-10 period_3 3.936170e-10}

test hand-figures-missing {an empty output and an output lacking one figure are refused} -body {
    list [refused {figures "" {period_3}} {hand: no figure period_3 in the ngspice output}] \
        [refused {figures $meas_log {period_3 period_5}} {hand: no figure period_5 in the ngspice output}]
} -result {refused refused}

test hand-figures-garbled {a garbled value, a NaN and an ngspice error line are refused} -body {
    set garbled [string map {3.936196e-10 3.93x6e-10} $meas_log]
    set nan [string map {3.936196e-10 nan} $meas_log]
    set failed "$meas_log\nError: measure  period_5  trig(TRIG) : out of interval\n"
    list [refused {figures $garbled {period_3 period_4}} {hand: figure period_4 is '3.93x6e-10', not a number}] \
        [refused {figures $nan {period_4}} {hand: figure period_4 is 'nan', not a number}] \
        [refused {figures $failed {period_3}} {hand: ngspice: Error: measure*out of interval}]
} -result {refused refused refused}

test hand-settled-1 {periods within the limit give their mean, in either order} -body {
    list [format %.3f [settled {393.60 393.70 393.80} 0.5]] [format %.3f [settled {393.80 393.70 393.60} 0.5]]
} -result {393.700 393.700}

test hand-settled-2 {a spread just past the limit or a single period is refused} -body {
    list [format %.2f [settled {400.0 400.5} 0.5]] \
        [refused {settled {400.0 400.51} 0.5} {hand: the periods span 400.000 to 400.510 ps, more than 0.5 ps apart}] \
        [refused {settled {400.51 400.0} 0.5} {hand: the periods span*}] \
        [refused {settled {400.0} 0.5} {hand: 1 period measured*}]
} -result {400.25 refused refused refused}

# 1.2 V over 4 ln 2 with 100 uA and 50 uA: 0.43281 x 30000 = 12984.3 ohm
test hand-trapezoid {the trapezoid R of two currents, and a current of zero or garbled refused} -body {
    list [within [trapezoid_ohm 1.2 100e-6 50e-6] 12984.3 0.01] \
        [refused {trapezoid_ohm 1.2 0 50e-6} {hand: a drain current of '0' A}] \
        [refused {trapezoid_ohm 1.2 100e-6 5e-5x} {hand: a drain current of '5e-5x' A}]
} -result {ok refused refused}

# ----------------------------------------------------------------------------
# Stack conductance
# ----------------------------------------------------------------------------
# DC points of one pull branch of a mid unit at tt: the input device at
# 0.13 um on the rail, the enable device at 1.0 um on the drain, the same
# width and both gates on. The drain is held at the supply and at half of
# it (for the PMOS, counted down from the supply).

proc stack_currents {cases} {
    set vdd [dict get $::corner vdd]
    set lines [::characterise::header "hand.test stack DC points" $::corner]
    set prints {}
    set names {}
    foreach {kind width} $cases {
        foreach fraction {1.0 0.5} {
            set node ${kind}_[expr {$fraction == 1.0 ? "full" : "half"}]
            set drain [expr {$kind eq "n" ? $fraction * $vdd : (1.0 - $fraction) * $vdd}]
            lappend lines "Vd_$node d_$node 0 [format %g $drain]"
            if {$kind eq "n"} {
                lappend lines "XMi_$node s_$node vdd vss vss sg13_lv_nmos w=${width}u l=0.13u" \
                    "XMe_$node d_$node vdd s_$node vss sg13_lv_nmos w=${width}u l=1.0u"
            } else {
                lappend lines "XMi_$node s_$node vss vdd vdd sg13_lv_pmos w=${width}u l=0.13u" \
                    "XMe_$node d_$node vss s_$node vdd sg13_lv_pmos w=${width}u l=1.0u"
            }
            lappend prints "let i_$node = abs(i(Vd_$node))" "print i_$node"
            lappend names i_$node
        }
    }
    lappend lines "" ".control" "op" {*}$prints "quit" ".endc" ".end"
    return [figures [spice stack_dc [join $lines \n]\n] $names]
}

test hand-stack {the fitted stack R at tt agrees with V / I of two DC points within 15 percent} -body {
    set fit [::fit::read build/fit/tt.tcl]
    set vdd [dict get $::corner vdd]
    set currents [stack_currents {n 0.3 p 0.6}]
    set result {}
    foreach {kind width} {n 0.3 p 0.6} {
        set hand [trapezoid_ohm $vdd [dict get $currents i_${kind}_full] [dict get $currents i_${kind}_half]]
        set fitted [::model::branch_ohm $fit [list [list $kind 0.13 $width 1] [list $kind 1.0 $width 1]]]
        puts [format "stack %s %.1f um at tt: fitted %.0f ohm, DC %.0f ohm" $kind $width $fitted $hand]
        lappend result "$kind 1.0" [within $fitted $hand 15]
    }
    set result
} -result {{n 1.0} ok {p 1.0} ok}

# ----------------------------------------------------------------------------
# One mid step
# ----------------------------------------------------------------------------
# A small ring at tap 0 with every fine load off, held at mid 0 and mid 1.
# The model takes the schematic nets, without wiring or in-cell
# capacitance, so it meets ngspice on the same netlist. Note that at these
# sizes the unit slows the ring when it is on, in the model and in ngspice
# alike, because its 1 um enable channel adds more to mid than its drive
# takes off. The step is therefore negative, and the bound is taken on its
# size.

set hand_set {
    stages        1
    coarse        {wn 0.30 wp 0.60 l 0.13 wsn 0.30 wsp 0.60 ls 0.50}
    junction_0    {wn 1.00 wp 2.00 wen 0.15 wep 0.30 l 0.13}
    junctions     {{wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}}
    mid_main      {wn 0.30 wp 0.60 l 0.13}
    mid_enable    {wen 0.15 wep 0.30 l 0.13 le 1.00}
    mid_units     {{0.30 0.60} {0.30 0.60}}
    driver_buffer {}
    fine_driver   {wn 1.00 wp 1.00 l 0.13}
    fine_load     {wn 0.15 wp 0.15 l 0.13}
    fine_loads    2
    output_buffer {{wn 0.30 wp 0.60 l 0.13} {wn 0.30 wp 0.60 l 0.13}}
    hold          2
    ref_ns        5.0
}

namespace eval ::hand {
    # en rises at start_s; the periods from rise first on are measured
    variable start_s  0.2e-9
    variable step_s   2e-12
    variable first    3
    variable periods  3
    variable spread   0.5

    # Runs are long enough for a ring twice as slow as the model
    variable margin   2.0
}

proc schematic_nets {} {
    set nets [dict create miller_ff 0.0]
    foreach net {fine c_1 r_0 r_1 mid} {
        dict set nets $net [dict create in_cell_ff 0.0 wiring_ff 0.0]
    }
    return $nets
}

proc predicted {code} {
    set fit [::fit::read build/fit/tt.tcl]
    return [::model::period $fit [dict get $fit edge] $::hand_set [schematic_nets] $code]
}

# Held ring at CODE: control pins on the rails and en raised after a short
# start, periods of the fine node in ps
proc held_periods {name code guess_ps} {
    set shape [::bench::shape $::hand_set]
    set levels [::bench::levels $shape $code]
    set pins {}
    foreach pin [::netlist::dco_pins [dict get $shape stages] [dict get $shape mid_units] [dict get $shape fine_loads]] {
        if {[dict exists $levels $pin]} {
            lappend pins [expr {[dict get $levels $pin] ? "vdd" : "vss"}]
        } else {
            lappend pins $pin
        }
    }
    set start $::hand::start_s
    set lines [::characterise::header "hand.test ring held at code $code" $::corner]
    lappend lines [::netlist::dco $::hand_set] ""
    lappend lines [format "Ven en 0 pwl(0 0 %g 0 %g {supply})" $start [expr {$start + 10e-12}]]
    lappend lines "Xdco [join $pins] dco"
    set half [expr {[dict get $::corner vdd] / 2.0}]
    set measures {}
    set names {}
    for {set rise $::hand::first} {$rise < $::hand::first + $::hand::periods} {incr rise} {
        lappend measures "meas tran period_$rise trig v(xdco.fine) val=$half rise=$rise targ v(xdco.fine) val=$half rise=[expr {$rise + 1}]"
        lappend names period_$rise
    }
    set stop [expr {$start + ($::hand::first + $::hand::periods + 1) * $::hand::margin * $guess_ps * 1e-12}]
    set deck [::characterise::control $lines $stop $measures $::hand::step_s]
    set values [dict values [figures [spice $name $deck] $names]]
    return [settled [lmap value $values {expr {$value * 1e12}}] $::hand::spread]
}

# Model and simulation at mid 0 and mid 1, run once for the tests below
proc mid_figures {} {
    if {[info exists ::mid_figures]} {
        return $::mid_figures
    }
    set result {}
    foreach mid {0 1} {
        set code [list 1 $mid 2]
        set model [predicted $code]
        set simulated [held_periods mid_$mid $code $model]
        puts [format "mid %d at tt: model %.1f ps, ngspice %.1f ps" $mid $model $simulated]
        dict set result $mid [dict create model $model simulated $simulated]
    }
    set ::mid_figures $result
    return $result
}

test hand-mid-periods {the model period at mid 0 and mid 1 agrees with a held ngspice run within 40 percent} -body {
    set figures [mid_figures]
    lmap mid {0 1} {
        within [dict get $figures $mid model] [dict get $figures $mid simulated] 40
    }
} -result {ok ok}

test hand-mid-step {the model mid step T(mid 0) - T(mid 1) agrees with the held runs within 40 percent} -body {
    set figures [mid_figures]
    set model [expr {[dict get $figures 0 model] - [dict get $figures 1 model]}]
    set simulated [expr {[dict get $figures 0 simulated] - [dict get $figures 1 simulated]}]
    puts [format "mid step at tt: model %.1f ps, ngspice %.1f ps" $model $simulated]
    within $model $simulated 40
} -result ok

# A weak 0.13 um main inverter and a strong fine driver: in ngspice the
# unit at a 1 um enable length slowed this ring, so the sign of the step is
# held against the model
test hand-mid-sign {the model step from mid 0 to mid 1 has the sign of the held runs, with a weak main inverter} -body {
    set saved $::hand_set
    set ::hand_set [dict merge $saved {mid_main {wn 0.15 wp 0.30 l 0.13} fine_driver {wn 4.00 wp 4.00 l 0.13}}]
    set figures {}
    foreach mid {0 1} {
        set code [list 1 $mid 2]
        set model [predicted $code]
        dict set figures $mid [list $model [held_periods sign_mid_$mid $code $model]]
    }
    set ::hand_set $saved
    lassign [dict get $figures 0] model_0 simulated_0
    lassign [dict get $figures 1] model_1 simulated_1
    set model [expr {$model_0 - $model_1}]
    set simulated [expr {$simulated_0 - $simulated_1}]
    expr {$model * $simulated > 0 ? "same sign" : [format "model %+.1f ps, ngspice %+.1f ps" $model $simulated]}
} -result {same sign}

cleanupTests
