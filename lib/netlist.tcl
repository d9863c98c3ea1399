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
        dco_junction_0       "Tap junction 0, next to the mid stage"
        dco_junction_0_split "Tap junction 0 with a narrower b side"
        dco_junction_odd     "Tap junction, odd side a folding"
        dco_mid_unit_long    "Mid unit with a long enable pair"
        dco_mid_main_long    "Long main inverter of the mid stage"
        dco_coarse_1         "Coarse stage 1, sized apart"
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
proc ::netlist::tristate {prefix in y on_p on_n wn wp l {le {}}} {
    if {$le eq ""} {
        set le $l
    }
    set fingers [::sizes::fingers $wn $wp]
    set lines {}
    for {set k 1} {$k <= $fingers} {incr k} {
        set pp ${prefix}p$k
        set nn ${prefix}n$k
        lappend lines [device ${prefix}pi$k p $pp $in vdd [expr {$wp / $fingers}] $l]
        lappend lines [device ${prefix}pe$k p $y $on_p $pp [expr {$wp / $fingers}] $le]
        lappend lines [device ${prefix}ne$k n $y $on_n $nn [expr {$wn / $fingers}] $le]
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
    return [concat [inverter e en enb $wen $wep $l] [tristate t a y enb en $wn $wp $l $le]]
}

proc ::netlist::devices_dco_junction {size} {
    dict with size {}
    return [concat [inverter e sel selb $wen $wep $l] \
        [tristate a a y selb sel $wn $wp $l] \
        [tristate b b y sel selb $wnb $wpb $l]]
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

# ============================================================================
# Ring DCO top cell
# ============================================================================

namespace eval ::netlist {
    variable set_keys {
        stages coarse junction_0 junctions mid_main mid_enable mid_units
        driver_buffer fine_driver fine_load fine_loads output_buffer hold ref_ns
    }

    # Keys that a set may leave out: coarse stage 1, which takes its input
    # from the fine node, is sized as the other stages unless it is given
    variable optional_keys {coarse_1}
    variable stages_max 15
    variable bank_max   31
}

# Pins of the top cell in the order of its pin table
proc ::netlist::dco_pins {stages mid_units fine_loads} {
    set pins [list en]
    for {set tap 0} {$tap <= $stages} {incr tap} {
        lappend pins tap_$tap
    }
    for {set unit 0} {$unit < $mid_units} {incr unit} {
        lappend pins mid_$unit
    }
    for {set load 0} {$load < $fine_loads} {incr load} {
        lappend pins fine_$load
    }
    return [concat $pins {clk vdd vss}]
}

proc ::netlist::count {name value limit} {
    if {![string is integer -strict $value] || $value < 1 || $value > $limit} {
        error "netlist: $name is '$value'; it must be a whole number from 1 to $limit"
    }
    return $value
}

# ----------------------------------------------------------------------------
# Size set check
# ----------------------------------------------------------------------------
# Returns the set with every count checked and every cell size in nm. A
# missing or unknown key, a count past its field and a size that the cell
# check refuses are errors.

proc ::netlist::check_set {set {kit ihp-sg13g2}} {
    variable set_keys
    variable optional_keys
    variable stages_max
    variable bank_max
    ::sizes::check_kit $kit
    if {[catch {dict size $set}]} {
        error "netlist: the size set is not a key and value list"
    }
    foreach key [dict keys $set] {
        if {$key ni $set_keys && $key ni $optional_keys} {
            error "netlist: the size set has no key '$key'"
        }
    }
    foreach key $set_keys {
        if {![dict exists $set $key]} {
            error "netlist: the size set is missing '$key'"
        }
    }
    set stages [count stages [dict get $set stages] $stages_max]
    set checked [dict create stages $stages]
    dict set checked fine_loads [count fine_loads [dict get $set fine_loads] $bank_max]
    dict set checked hold [count hold [dict get $set hold] 255]
    set ref_ns [dict get $set ref_ns]
    if {![string is double -strict $ref_ns] || $ref_ns <= 0} {
        error "netlist: ref_ns is '$ref_ns'; it must be a positive number of ns"
    }
    dict set checked ref_ns $ref_ns
    set units [dict get $set mid_units]
    count mid_units [llength $units] $bank_max

    if {![dict exists $set coarse_1]} {
        dict set set coarse_1 [dict get $set coarse]
    }
    foreach {key cell} {coarse dco_csinv coarse_1 dco_csinv junction_0 dco_junction mid_main dco_inv
                        fine_driver dco_nand2 fine_load dco_nand_load} {
        if {[catch {::sizes::check $cell [dict get $set $key] $kit} size]} {
            error "netlist: $key: $size"
        }
        dict set checked $key $size
    }

    set junctions [dict get $set junctions]
    if {[llength $junctions] != $stages} {
        error "netlist: [llength $junctions] junctions are listed past junction 0; $stages stages need $stages"
    }
    set sized {}
    set index 1
    foreach junction $junctions {
        if {[catch {::sizes::check dco_junction $junction $kit} size]} {
            error "netlist: junction $index: $size"
        }
        lappend sized $size
        incr index
    }
    dict set checked junctions $sized

    set enable [dict get $set mid_enable]
    set sized {}
    set index 0
    foreach unit $units {
        if {[llength $unit] != 2} {
            error "netlist: mid unit $index is '$unit', not an NMOS and a PMOS width"
        }
        lassign $unit wn wp
        if {[catch {::sizes::check dco_tinv [concat [list wn $wn wp $wp] $enable] $kit} size]} {
            error "netlist: mid unit $index: $size"
        }
        lappend sized $size
        incr index
    }
    dict set checked mid_units $sized

    foreach key {driver_buffer output_buffer} {
        set stages_of [dict get $set $key]
        if {$key eq "output_buffer" ? [llength $stages_of] != 2 : [llength $stages_of] ni {0 2}} {
            error "netlist: $key has [llength $stages_of] inverters; it takes [expr {$key eq "output_buffer" ? "two" : "none or two"}]"
        }
        set sized {}
        foreach inverter $stages_of {
            if {[catch {::sizes::check dco_inv $inverter $kit} size]} {
                error "netlist: $key: $size"
            }
            lappend sized $size
        }
        dict set checked $key $sized
    }
    return $checked
}

# ----------------------------------------------------------------------------
# Loop trace
# ----------------------------------------------------------------------------
# Every arc of the ring is {from to inverting tap_condition}, where the
# condition is all, exactly K (the tap equals K) or above K (the tap is
# higher than K).

proc ::netlist::arc_active {condition tap} {
    switch -- [lindex $condition 0] {
        all     { return 1 }
        exactly { return [expr {$tap == [lindex $condition 1]}] }
        above   { return [expr {$tap > [lindex $condition 1]}] }
    }
    error "netlist: unknown arc condition '$condition'"
}

# Inversion counts of every loop from start back to start at a tap
proc ::netlist::loops {arcs tap start} {
    set found {}
    set paths [list [list $start 0 [list $start]]]
    while {[llength $paths]} {
        set next {}
        foreach path $paths {
            lassign $path node inversions visited
            foreach arc $arcs {
                lassign $arc from to inverting condition
                if {$from ne $node || ![arc_active $condition $tap]} {
                    continue
                }
                set count [expr {$inversions + $inverting}]
                if {$to eq $start} {
                    lappend found $count
                } elseif {$to ni $visited} {
                    lappend next [list $to $count [concat $visited [list $to]]]
                }
            }
        }
        set paths $next
    }
    return $found
}

# Inversions of the loop at every tap; refuses a tap that closes no loop,
# more than one loop or an even count
proc ::netlist::trace {arcs stages {start fine}} {
    set counts {}
    for {set tap 0} {$tap <= $stages} {incr tap} {
        set found [loops $arcs $tap $start]
        if {[llength $found] != 1} {
            error "netlist: tap $tap closes [llength $found] loops through $start"
        }
        set count [lindex $found 0]
        if {$count % 2 == 0} {
            error "netlist: tap $tap closes the loop over $count inversions, an even count"
        }
        lappend counts $count
    }
    return $counts
}

# ----------------------------------------------------------------------------
# Top cell text
# ----------------------------------------------------------------------------

# Long pin lists on continuation lines of ten names
proc ::netlist::wrapped {head names} {
    set lines [list $head]
    for {set first 0} {$first < [llength $names]} {incr first 10} {
        lappend lines "+ [join [lrange $names $first [expr {$first + 9}]]]"
    }
    return [join $lines \n]
}

# Sizes in nm back to the um values that the cell writers take
proc ::netlist::in_um {size} {
    set sizes {}
    dict for {key value} $size {
        dict set sizes $key [expr {$key eq "count" ? $value : $value / 1000.0}]
    }
    return $sizes
}

# Subcircuit name of each distinct size of one kind, named by its first user
proc ::netlist::distinct {prefix sizes first} {
    set names {}
    set seen {}
    set index $first
    foreach size $sizes {
        if {![dict exists $seen $size]} {
            dict set seen $size ${prefix}_$index
        }
        lappend names [dict get $seen $size]
        incr index
    }
    return [list $names $seen]
}

# The ring as {models instances arcs}
proc ::netlist::dco_parts {checked} {
    dict with checked {}
    set models {}
    set instances {}
    set arcs {}

    # Fine driver, bank and output buffer
    lappend models [variant dco_nand2 dco_fine_driver [in_um $fine_driver]]
    set bank [subckt dco_fine_bank [dict merge [in_um $fine_load] [dict create count $fine_loads]]]
    lappend models [string map {dco_fine_bank_load dco_fine_load dco_fine_bank dco_fine_loads} $bank]
    foreach index {1 2} inverter $output_buffer {
        lappend models [variant dco_inv dco_output_buffer_$index [in_um $inverter]]
    }
    set drive [expr {[llength $driver_buffer] ? "mid_c" : "mid"}]
    lappend instances "Xdriver $drive en fine vdd vss dco_fine_driver"
    lappend arcs [list $drive fine 1 all]
    lappend instances [wrapped Xbank [concat [bank_ports $fine_loads] dco_fine_loads]]
    lappend instances "Xoutput1 fine clk_b vdd vss dco_output_buffer_1" \
        "Xoutput2 clk_b clk vdd vss dco_output_buffer_2"

    # Coarse chain
    set first dco_coarse
    if {$coarse_1 ne $coarse} {
        set first dco_coarse_1
        lappend models [variant dco_csinv dco_coarse_1 [in_um $coarse_1]]
    }
    if {$first eq "dco_coarse" || $stages > 1} {
        lappend models [variant dco_csinv dco_coarse [in_um $coarse]]
    }
    for {set stage 1} {$stage <= $stages} {incr stage} {
        set from [expr {$stage == 1 ? "fine" : "c_[expr {$stage - 1}]"}]
        lappend instances "Xcoarse$stage $from c_$stage vdd vss [expr {$stage == 1 ? $first : "dco_coarse"}]"
        lappend arcs [list $from c_$stage 1 all]
    }

    # Tap chain; junction K takes vss on b, so the idle chain holds still
    lassign [distinct dco_tap [concat [list $junction_0] $junctions] 0] names kinds
    dict for {size name} $kinds {
        lappend models [variant dco_junction $name [in_um $size]]
    }
    for {set junction 0} {$junction <= $stages} {incr junction} {
        set a [expr {$junction == 0 ? "fine" : "c_$junction"}]
        set b [expr {$junction == $stages ? "vss" : "r_[expr {$junction + 1}]"}]
        lappend instances "Xjunction$junction $a $b tap_$junction r_$junction vdd vss [lindex $names $junction]"
        lappend arcs [list $a r_$junction 1 [list exactly $junction]]
        if {$junction < $stages} {
            lappend arcs [list $b r_$junction 1 [list above $junction]]
        }
    }

    # Mid stage
    lappend models [variant dco_inv dco_mid_main [in_um $mid_main]]
    lassign [distinct dco_mid_unit $mid_units 0] names kinds
    dict for {size name} $kinds {
        lappend models [variant dco_tinv $name [in_um $size]]
    }
    lappend instances "Xmid r_0 mid vdd vss dco_mid_main"
    set unit 0
    foreach name $names {
        lappend instances "Xunit$unit r_0 mid_$unit mid vdd vss $name"
        incr unit
    }
    lappend arcs {r_0 mid 1 all}

    # Driver buffer
    if {[llength $driver_buffer]} {
        foreach index {1 2} inverter $driver_buffer from {mid mid_b} to {mid_b mid_c} {
            lappend models [variant dco_inv dco_driver_buffer_$index [in_um $inverter]]
            lappend instances "Xbuffer$index $from $to vdd vss dco_driver_buffer_$index"
            lappend arcs [list $from $to 1 all]
        }
    }
    return [list $models $instances $arcs]
}

# Text of the top cell and its own cells, with the loop trace in a comment
proc ::netlist::dco {set {kit ihp-sg13g2}} {
    set checked [check_set $set $kit]
    lassign [dco_parts $checked] models instances arcs
    set stages [dict get $checked stages]
    set counts [trace $arcs $stages]
    set pins [dco_pins $stages [llength [dict get $checked mid_units]] [dict get $checked fine_loads]]

    set parity {}
    for {set tap 0} {$tap <= $stages} {incr tap} {
        lappend parity "$tap:[lindex $counts $tap]"
    }
    set lines [list "* Loop inversions by tap: [join $parity { }]" ""]
    foreach model $models {
        lappend lines $model ""
    }
    lappend lines [wrapped ".subckt dco" $pins] {*}$instances ".ends dco"
    return [join $lines \n]
}

proc ::netlist::write_dco {set path {kit ihp-sg13g2}} {
    set rule [string repeat * 76]
    set text [join [list $rule "* dco.spice  Sized ring DCO, schematic of the top cell" \
        "* Written by bin/temring emit from the size set; do not edit." $rule "" \
        [dco $set $kit]] \n]
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts $channel $text
    close $channel
    return $path
}
