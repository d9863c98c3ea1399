# ============================================================================
# netlist.tcl  SPICE schematics of the unit cells from their sizes
# ============================================================================
# Written apart from the layout: only the size check and the finger count
# are shared with it.

source [file join [file dirname [file normalize [info script]]] sizes.tcl]

namespace eval ::netlist {
    variable ports {
        dco_inv        {a y vdd vss}
        dco_nand2      {a b y vdd vss}
        dco_csinv      {a y vdd vss}
        dco_tinv       {a en y vdd vss}
        dco_junction   {a b sel y vdd vss}
        dco_nand_load  {a b y vdd vss}
    }
    variable titles {
        dco_inv        "Inverter unit cell"
        dco_nand2      "NAND2 unit cell, the enable gate"
        dco_csinv      "Current-starved inverter of the coarse chain"
        dco_tinv       "Tri-state inverter with enable inverter, the mid unit"
        dco_junction   "Inverting 2:1 tap junction"
        dco_nand_load  "NAND2 load of the fine bank"
        dco_fine_bank  "Row of NAND loads on the fine trunk"
        dco_junction_0 "Tap junction 0, next to the mid stage"
    }
}

proc ::netlist::bank_ports {count} {
    set names [list fine]
    for {set index 0} {$index < $count} {incr index} {
        lappend names fine_$index
    }
    return [concat $names {vdd vss}]
}

# Port list of a cell at its default sizes, variants and the bank included
proc ::netlist::ports {cell} {
    variable ports
    set base [::sizes::base $cell]
    if {$base eq "dco_fine_bank"} {
        return [bank_ports [dict get [::sizes::defaults $cell] count]]
    }
    return [dict get $ports $base]
}

proc ::netlist::um {nm} {
    return [format %gu [expr {$nm / 1000.0}]]
}

# One kit device: kind n or p, terminals d g s, width and length in nm
proc ::netlist::device {name kind d g s width length} {
    if {$kind eq "n"} {
        return [format "XM%-5s %-6s %-6s %-6s %-4s sg13_lv_nmos w=%s l=%s" $name $d $g $s vss [um $width] [um $length]]
    }
    return [format "XM%-5s %-6s %-6s %-6s %-4s sg13_lv_pmos w=%s l=%s" $name $d $g $s vdd [um $width] [um $length]]
}

# ----------------------------------------------------------------------------
# Devices of each cell
# ----------------------------------------------------------------------------

proc ::netlist::inverter {prefix in out wn wp l} {
    set fingers [::sizes::fingers $wn $wp]
    set lines {}
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend lines [device ${prefix}p$k p $out $in vdd [expr {$wp / $fingers}] $l]
        lappend lines [device ${prefix}n$k n $out $in vss [expr {$wn / $fingers}] $l]
    }
    return $lines
}

# Tri-state inverter: the input device at the rail, the enable next to y
proc ::netlist::tristate {prefix in y on_p on_n wn wp l} {
    set fingers [::sizes::fingers $wn $wp]
    set lines {}
    for {set k 1} {$k <= $fingers} {incr k} {
        set pp ${prefix}p$k
        set nn ${prefix}n$k
        lappend lines [device ${prefix}pi$k p $pp $in vdd [expr {$wp / $fingers}] $l]
        lappend lines [device ${prefix}pe$k p $y $on_p $pp [expr {$wp / $fingers}] $l]
        lappend lines [device ${prefix}ne$k n $y $on_n $nn [expr {$wn / $fingers}] $l]
        lappend lines [device ${prefix}ni$k n $nn $in vss [expr {$wn / $fingers}] $l]
    }
    return $lines
}

proc ::netlist::devices_dco_inv {size} {
    dict with size {}
    return [inverter "" a y $wn $wp $l]
}

proc ::netlist::devices_nand2 {size} {
    dict with size {}
    set fingers [::sizes::fingers $wn $wp]
    set lines {}
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend lines [device pa$k p y a vdd [expr {$wp / $fingers}] $l]
        lappend lines [device pb$k p y b vdd [expr {$wp / $fingers}] $l]
        lappend lines [device na$k n y a s$k [expr {$wn / $fingers}] $l]
        lappend lines [device nb$k n s$k b vss [expr {$wn / $fingers}] $l]
    }
    return $lines
}

proc ::netlist::devices_dco_nand2 {size} {
    return [devices_nand2 $size]
}

proc ::netlist::devices_dco_nand_load {size} {
    return [devices_nand2 $size]
}

# Starving devices at the rails, gates tied to the opposite rail
proc ::netlist::devices_dco_csinv {size} {
    dict with size {}
    set fingers [::sizes::fingers $wn $wp $wsn $wsp]
    set lines {}
    for {set k 1} {$k <= $fingers} {incr k} {
        lappend lines [device ps$k p sp$k vss vdd [expr {$wsp / $fingers}] $ls]
        lappend lines [device pa$k p y a sp$k [expr {$wp / $fingers}] $l]
        lappend lines [device na$k n y a sn$k [expr {$wn / $fingers}] $l]
        lappend lines [device ns$k n sn$k vdd vss [expr {$wsn / $fingers}] $ls]
    }
    return $lines
}

proc ::netlist::devices_dco_tinv {size} {
    dict with size {}
    return [concat [inverter e en enb $wen $wep $l] [tristate t a y enb en $wn $wp $l]]
}

proc ::netlist::devices_dco_junction {size} {
    dict with size {}
    return [concat [inverter e sel selb $wen $wep $l] \
        [tristate a a y selb sel $wn $wp $l] \
        [tristate b b y sel selb $wn $wp $l]]
}

# ----------------------------------------------------------------------------
# Subcircuit text
# ----------------------------------------------------------------------------

proc ::netlist::subckt {cell sizes {kit ihp-sg13g2}} {
    variable ports
    set size [::sizes::check $cell $sizes $kit]
    set base [::sizes::base $cell]
    set lines {}
    if {$base eq "dco_fine_bank"} {
        # The bank carries its own load, sized with the bank
        lappend lines ".subckt dco_fine_bank_load [dict get $ports dco_nand_load]"
        lappend lines {*}[devices_nand2 [dict remove $size count]]
        lappend lines ".ends dco_fine_bank_load" ""
        set count [dict get $size count]
        lappend lines ".subckt $cell [join [bank_ports $count]]"
        for {set index 0} {$index < $count} {incr index} {
            lappend lines "Xload$index fine fine_$index y_$index vdd vss dco_fine_bank_load"
        }
    } else {
        lappend lines ".subckt $cell [dict get $ports $base]"
        lappend lines {*}[devices_$base $size]
    }
    lappend lines ".ends $cell"
    return [join $lines \n]
}

# A cell under a subcircuit name of its own
proc ::netlist::variant {cell name sizes} {
    set lines [split [subckt $cell $sizes] \n]
    set first ".subckt $name[string range [lindex $lines 0] [string length ".subckt $cell"] end]"
    return [join [concat [list $first] [lrange $lines 1 end-1] [list ".ends $name"]] \n]
}

proc ::netlist::banner {cell} {
    variable titles
    set rule [string repeat * 76]
    return [join [list $rule "* $cell.spice  [dict get $titles $cell]" \
        "* Written by bin/temring cells from the cell sizes; do not edit." $rule] \n]
}

proc ::netlist::write {cell sizes folder {kit ihp-sg13g2}} {
    set text "[banner $cell]\n\n[subckt $cell $sizes $kit]\n"
    file mkdir $folder
    set path [file join $folder $cell.spice]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}
