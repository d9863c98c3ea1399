# ============================================================================
# netlist.test  Top cell writer, size set check and loop trace
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib netlist.tcl]

set set [::sizes::first_set]

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return accepted
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

proc with {key value} {
    set changed $::set
    dict set changed $key $value
    return $changed
}

# ----------------------------------------------------------------------------
# Top cell text
# ----------------------------------------------------------------------------

test netlist-dco-1 "the first-cut set gives an odd loop at every tap" -body {
    regexp {Loop inversions by tap: ([0-9: ]+)} [::netlist::dco $set] -> counts
    set counts
} -result {0:5 1:7 2:9 3:11 4:13 5:15 6:17 7:19}

test netlist-dco-2 "the pins follow the pin table" -body {
    set text [::netlist::dco $set]
    regexp {\.subckt dco\n((?:\+[^\n]*\n)+)} $text -> lines
    set pins [regsub -all {\+ } [string map {\n " "} $lines] ""]
    list [lindex $pins 0] [lindex $pins 1] [lindex $pins 8] [lindex $pins 9] [lindex $pins 32] \
        [lrange $pins end-2 end] [llength $pins]
} -result {en tap_0 tap_7 mid_0 fine_0 {clk vdd vss} 66}

test netlist-dco-3 "no m= on an own subcircuit instance" -body {
    regexp -line {^X\S*(?: \S+)* m=} [::netlist::dco $set]
} -result 0

test netlist-dco-4 "junction 0 takes its two sides apart" -body {
    set junction [dict get $set junction_0]
    dict set junction wnb 0.80
    dict set junction wpb 1.60
    set text [::netlist::dco [with junction_0 $junction]]
    list [regexp {XMbni1\s+bn1\s+b\s+vss\s+vss\s+sg13_lv_nmos w=0.4u} $text] \
        [regexp {XMani1\s+an1\s+a\s+vss\s+vss\s+sg13_lv_nmos w=0.5u} $text]
} -result {1 1}

test netlist-dco-coarse-1 "coarse stage 1 sized apart gets its own cell, and the same size none" -body {
    set wide {wn 0.60 wp 1.20 l 0.13 wsn 0.60 wsp 1.20 ls 0.50}
    set apart [::netlist::dco [with coarse_1 $wide]]
    set same [::netlist::dco [with coarse_1 [dict get $set coarse]]]
    set single [dict merge [with coarse_1 $wide] {stages 1 junctions {{wn 0.40 wp 0.80 wen 0.15 wep 0.30 l 0.13}}}]
    set one [::netlist::dco $single]
    list [regexp {Xcoarse1 fine c_1 vdd vss dco_coarse_1} $apart] [regexp {Xcoarse2 c_1 c_2 vdd vss dco_coarse\n} $apart] \
        [string equal $same [::netlist::dco $set]] [regexp {\.subckt dco_coarse } $one] [regexp {\.subckt dco_coarse_1 } $one]
} -result {1 1 1 0 1}

test netlist-dco-enable-length "the mid bank's enable length reaches every unit's enable pair" -body {
    set text [::netlist::dco [with mid_enable {wen 0.15 wep 0.30 l 0.13 le 0.50}]]
    list [regexp -all {XMtne1\s+y\s+en\s+tn1\s+vss\s+sg13_lv_nmos w=[0-9.]+u l=0.5u} $text] \
        [regexp -all {XMtni1\s+tn1\s+a\s+vss\s+vss\s+sg13_lv_nmos w=[0-9.]+u l=0.13u} $text]
} -result {23 23}

test netlist-dco-5 "no driver buffer feeds the fine driver from mid" -body {
    regexp {Xdriver mid en fine} [::netlist::dco [with driver_buffer {}]]
} -result 1

test netlist-dco-6 "the driver buffer feeds the fine driver from mid_c" -body {
    regexp {Xdriver mid_c en fine} [::netlist::dco $set]
} -result 1

# ----------------------------------------------------------------------------
# Refusals
# ----------------------------------------------------------------------------

test netlist-refuse-1 "fifteen stages accepted, sixteen refused" -body {
    set junctions [lrepeat 15 [lindex [dict get $set junctions] end]]
    set accepted [catch {::netlist::check_set [dict merge $set [dict create stages 15 junctions $junctions]]}]
    set junctions [lrepeat 16 [lindex [dict get $set junctions] end]]
    list $accepted [refused {::netlist::check_set [dict merge $set [dict create stages 16 junctions $junctions]]} {*stages is '16'*}]
} -result {0 refused}

test netlist-refuse-2 "31 mid units accepted, 32 refused" -body {
    set unit [lindex [dict get $set mid_units] 0]
    set accepted [catch {::netlist::check_set [with mid_units [lrepeat 31 $unit]]}]
    list $accepted [refused {::netlist::check_set [with mid_units [lrepeat 32 $unit]]} {*mid_units is '32'*}]
} -result {0 refused}

test netlist-refuse-3 "31 fine loads accepted, 32 refused" -body {
    set accepted [catch {::netlist::check_set [with fine_loads 31]}]
    list $accepted [refused {::netlist::check_set [with fine_loads 32]} {*fine_loads is '32'*}]
} -result {0 refused}

test netlist-refuse-4 "a missing size is refused" -body {
    refused {::netlist::check_set [dict remove $set coarse]} {*missing 'coarse'*}
} -result refused

test netlist-refuse-5 "an unknown key is refused" -body {
    refused {::netlist::check_set [with spare 1]} {*no key 'spare'*}
} -result refused

test netlist-refuse-6 "a missing cell size is refused" -body {
    refused {::netlist::check_set [with coarse {wn 0.30 wp 0.60 l 0.13}]} {*coarse*missing size*}
} -result refused

test netlist-refuse-7 "a junction count other than K is refused" -body {
    refused {::netlist::check_set [with junctions [lrange [dict get $set junctions] 1 end]]} {*6 junctions*}
} -result refused

test netlist-refuse-8 "a kit other than ihp-sg13g2 is refused" -body {
    refused {::netlist::dco $set nokit} {*unknown kit 'nokit'*}
} -result refused

test netlist-refuse-9 "a mid unit without its PMOS width is refused" -body {
    refused {::netlist::check_set [with mid_units {{0.15 0.30} {0.20}}]} {*mid unit 1*}
} -result refused

# ----------------------------------------------------------------------------
# Loop trace
# ----------------------------------------------------------------------------

set ring {
    {mid fine 1 all}
    {fine c_1 1 all}
    {fine r_0 1 {exactly 0}}
    {c_1 r_1 1 {exactly 1}}
    {r_1 r_0 1 {above 0}}
    {r_0 mid 1 all}
}

test netlist-trace-1 "a ring of one stage traces 3 and 5 inversions" -body {
    ::netlist::trace $ring 1
} -result {3 5}

test netlist-trace-2 "an even inversion count is refused" -body {
    refused {::netlist::trace [lreplace $ring 0 0 {mid fine 0 all}] 1} {*over 2 inversions, an even count*}
} -result refused

test netlist-trace-3 "a tap that closes no loop is refused" -body {
    refused {::netlist::trace [lreplace $ring 3 3] 1} {*tap 1 closes 0 loops*}
} -result refused

test netlist-trace-4 "a tap that closes two loops is refused" -body {
    refused {::netlist::trace [concat $ring {{fine r_1 1 all}}] 1} {*closes 2 loops*}
} -result refused

test netlist-trace-5 "an unknown arc condition is refused" -body {
    refused {::netlist::trace [lreplace $ring 2 2 {fine r_0 1 {below 1}}] 1} {*unknown arc condition*}
} -result refused

cleanupTests
