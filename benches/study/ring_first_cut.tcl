#!/usr/bin/env tclsh
# ============================================================================
# ring_first_cut.tcl  Schematic of the first-cut ring DCO at tt
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
if {![info exists ::env(PDK_ROOT)]} {
    puts stderr "ring_first_cut: PDK_ROOT is not set"
    exit 1
}
source [file join $root lib netlist.tcl]

# ----------------------------------------------------------------------------
# Ring dimensions and sizes
# ----------------------------------------------------------------------------

set taps      16
set mid_units [::sizes::ring mid_units]
set fine_bank [::sizes::defaults dco_fine_bank]
set fine_load [dict get $fine_bank count]
set trunk_cap 8f

set junction_wide {wn 2.00 wp 4.00 wen 0.15 wep 0.30 l 0.13}
set mid_main      [::sizes::ring mid_main]
set mid_enable    {wen 0.15 wep 0.30 l 0.13}

# ----------------------------------------------------------------------------
# Text helpers
# ----------------------------------------------------------------------------

# Long pin lists go on continuation lines of ten names
proc wrapped {head names} {
    set lines {}
    for {set first 0} {$first < [llength $names]} {incr first 10} {
        lappend lines "+ [join [lrange $names $first [expr {$first + 9}]]]"
    }
    return [join [concat [list $head] $lines] \n]
}


# ----------------------------------------------------------------------------
# Cell models
# ----------------------------------------------------------------------------

set models {}
foreach cell {dco_inv dco_nand2 dco_csinv dco_junction dco_nand_load dco_fine_bank} {
    lappend models [::netlist::subckt $cell [::sizes::defaults $cell]]
}
lappend models [::netlist::variant dco_junction dco_junction_wide $junction_wide]
lappend models [::netlist::variant dco_inv dco_inv_mid $mid_main]

set mid_widths [::sizes::mid_widths]
set mid_cells  {}
foreach wn $mid_widths {
    set wp [format %.3f [expr {2.0 * $wn}]]
    set name dco_tinv_[::sizes::nm dco_tinv wn $wn]
    if {$name ni $mid_cells} {
        lappend mid_cells $name
        lappend models [::netlist::variant dco_tinv $name [concat [list wn $wn wp $wp] $mid_enable]]
    }
}

# ----------------------------------------------------------------------------
# Ring instances
# ----------------------------------------------------------------------------

# Every loop arc is kept as {from to inverting condition} for the parity
# trace of the netlist writer.

set instances {}
set arcs {}

lappend instances "Xdriver mid en fine vdd vss dco_nand2"
lappend arcs {mid fine 1 all}

set bank_pins [list fine]
for {set load 0} {$load < $fine_load} {incr load} {
    lappend bank_pins fine_$load
}
lappend bank_pins vdd vss dco_fine_bank
lappend instances [wrapped Xbank $bank_pins]
# The trunk wire is a lumped capacitor here, until extraction gives the
# real wire of the bank.
lappend instances "Ctrunk fine vss $trunk_cap"

for {set stage 1} {$stage < $taps} {incr stage} {
    set from [expr {$stage == 1 ? "fine" : "c_[expr {$stage - 1}]"}]
    lappend instances "Xcoarse$stage $from c_$stage vdd vss dco_csinv"
    lappend arcs [list $from c_$stage 1 all]
}

# Junction 15 has its b input at vss, so the idle tap chain above the
# selected tap holds still instead of copying the coarse chain.
for {set junction 0} {$junction < $taps} {incr junction} {
    set a [expr {$junction == 0 ? "fine" : "c_$junction"}]
    set b [expr {$junction == $taps - 1 ? "vss" : "r_[expr {$junction + 1}]"}]
    set cell [expr {$junction == 0 ? "dco_junction_wide" : "dco_junction"}]
    lappend instances "Xjunction$junction $a $b tap_$junction r_$junction vdd vss $cell"
    lappend arcs [list $a r_$junction 1 [list exactly $junction]]
    lappend arcs [list $b r_$junction 1 [list above $junction]]
}

lappend instances "Xmid r_0 mid vdd vss dco_inv_mid"
for {set unit 0} {$unit < $mid_units} {incr unit} {
    set name dco_tinv_[::sizes::nm dco_tinv wn [lindex $mid_widths $unit]]
    lappend instances "Xunit$unit r_0 mid_$unit mid vdd vss $name"
}
lappend arcs {r_0 mid 1 all}

lappend instances "Xbuffer1 fine clkb vdd vss dco_inv"
lappend instances "Xbuffer2 clkb clk vdd vss dco_inv"

# ----------------------------------------------------------------------------
# Loop parity
# ----------------------------------------------------------------------------

set counts [::netlist::trace $arcs [expr {$taps - 1}]]
set parity {}
for {set tap 0} {$tap < $taps} {incr tap} {
    lappend parity "$tap:[lindex $counts $tap]"
}

# ----------------------------------------------------------------------------
# Netlist
# ----------------------------------------------------------------------------

set pins [list en]
for {set tap 0} {$tap < $taps} {incr tap} {
    lappend pins tap_$tap
}
for {set unit 0} {$unit < $mid_units} {incr unit} {
    lappend pins mid_$unit
}
for {set load 0} {$load < $fine_load} {incr load} {
    lappend pins fine_$load
}
lappend pins clk vdd vss

set rule [string repeat * 76]
set text [list $rule "* ring_first_cut.spice  First-cut ring DCO at tt" \
    "* Written by benches/study/ring_first_cut.tcl; do not edit." $rule ""]
lappend text "* Mid unit NMOS widths (um): [join $mid_widths { }]"
lappend text "* Loop inversions by tap: [join $parity { }]" ""
foreach model $models {
    lappend text $model ""
}
lappend text [wrapped ".subckt dco" $pins]
lappend text {*}$instances
lappend text ".ends dco"

set folder [file join $root build study]
file mkdir $folder
set path [file join $folder ring_first_cut.spice]
set channel [open $path w]
puts $channel [join $text \n]
close $channel

puts "ring_first_cut: wrote $path"
puts "ring_first_cut: loop inversions by tap $parity"
