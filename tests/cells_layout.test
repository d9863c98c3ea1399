# ============================================================================
# cells_layout.test  Sizes, folding, placer checks and drawn areas
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root cells cells.tcl]
source [file join $root lib netlist.tcl]

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

set inverter {wn 0.30 wp 0.60 l 0.13}

# ----------------------------------------------------------------------------
# Refused sizes, in the generator and in the netlist writer
# ----------------------------------------------------------------------------

foreach {name sizes kit pattern} {
    under_minimum  {wn 0.145 wp 0.60 l 0.13}   ihp-sg13g2 {*under the kit minimum*}
    off_grid       {wn 0.302 wp 0.60 l 0.13}   ihp-sg13g2 {*off the 5 nm grid*}
    zero           {wn 0 wp 0.60 l 0.13}       ihp-sg13g2 {*must be positive*}
    negative       {wn -0.30 wp 0.60 l 0.13}   ihp-sg13g2 {*must be positive*}
    garbled        {wn 0.3x wp 0.60 l 0.13}    ihp-sg13g2 {*not a number*}
    missing        {wp 0.60 l 0.13}            ihp-sg13g2 {*missing size 'wn'*}
    unknown_key    {wn 0.30 wp 0.60 l 0.13 wx 1} ihp-sg13g2 {*no size 'wx'*}
    short_length   {wn 0.30 wp 0.60 l 0.125}   ihp-sg13g2 {*under the kit minimum*}
    kit            {wn 0.30 wp 0.60 l 0.13}    nokit      {*unknown kit 'nokit'*}
} {
    test sizes-generator-$name "generator refuses $name" -body {
        refused [list ::cells::shape dco_inv $sizes $kit] $pattern
    } -result refused
    test sizes-netlist-$name "netlist writer refuses $name" -body {
        refused [list ::netlist::subckt dco_inv $sizes $kit] $pattern
    } -result refused
}

test sizes-minimum-kept "a width at the kit minimum is drawn and written" -body {
    set shape [::cells::shape dco_inv {wn 0.15 wp 0.15 l 0.13}]
    set text [::netlist::subckt dco_inv {wn 0.15 wp 0.15 l 0.13}]
    list [expr {[dict get $shape width] > 0}] [regexp {w=0.15u} $text]
} -result {1 1}

test sizes-bank-count "a bank of no loads is refused" -body {
    refused {::cells::bank_shape {count 0 wn 0.3 wp 0.3 l 0.13}} {*whole number of 1 or more*}
} -result refused

test sizes-unknown-cell "an unknown cell is refused" -body {
    refused {::sizes::check dco_mystery {wn 0.3}} {*no cell named*}
} -result refused

# ----------------------------------------------------------------------------
# Finger folding
# ----------------------------------------------------------------------------

test fold-limit "one finger up to the row limit, more just past it" -body {
    list [::sizes::fingers 1000] [::sizes::fingers 1005] [::sizes::fingers 1010]
} -result {1 3 2}

test fold-order "the widest device sets the count in either order" -body {
    list [::sizes::fingers 1000 4000] [::sizes::fingers 4000 1000]
} -result {4 4}

test fold-minimum "fingers never fall under the kit minimum" -body {
    refused {::sizes::fingers 1005 150} {*fold into no finger count*}
} -result refused

test fold-netlist "a folded stack is written as parallel stacks" -body {
    set text [::netlist::subckt dco_junction {wn 2.0 wp 4.0 wen 0.15 wep 0.3 l 0.13}]
    list [regexp -all {sg13_lv_pmos w=1u} $text] [regexp -all {sg13_lv_nmos w=0.5u} $text]
} -result {16 16}

# ----------------------------------------------------------------------------
# Placer checks, each just inside and just past its limit
# ----------------------------------------------------------------------------

proc two_inverters {} {
    set gate [::cells::col {G a 300 130} {G a 300 130}]
    set columns [list [::cells::col {C vdd} {C vss}] $gate [::cells::col {C y} {C y}] \
        $gate [::cells::col {C vdd} {C vss}]]
    return [dict create cell probe columns $columns ports {a y vdd vss} \
        tracks {{a 2135 sG} {y 1100 fC}}]
}

test placer-track-missing "a net in two columns without a track is refused" -body {
    set plan [two_inverters]
    dict set plan tracks {}
    refused {::layout::geometry $plan} {*is on no track*}
} -result refused

foreach {name y expected} {inside 1725 kept past 1730 refused} {
    test placer-m2-$name "metal 2 tracks at 210 nm kept, at 205 nm refused" -body {
        set plan [two_inverters]
        dict set plan tracks [list {a 2135 sG} [list y $y fC]]
        # Tracks are 200 nm wide, so centres 410 nm apart leave 210 nm.
        set result [catch {::layout::geometry $plan} message]
        expr {$result ? ([string match {*metal 2 of*closer than*} $message] ? "refused" : $message) : "kept"}
    } -result $expected
}

foreach {name y expected} {inside 685 kept past 680 refused} {
    test placer-rail-$name "a stub 180 nm from the ground rail kept, 175 nm refused" -body {
        set plan [two_inverters]
        dict set plan tracks [list {a 2135 sG} [list y $y fC]]
        set result [catch {::layout::geometry $plan} message]
        expr {$result ? ([string match {*within 180 nm of vss*} $message] ? "refused" : $message) : "kept"}
    } -result $expected
}

test placer-split-stubs "stubs of two nets in one column closer than 180 nm are refused" -body {
    set columns [list [::cells::col {C vdd} {C vss}] \
        [::cells::col {G b 300 130} {G a 300 130}] [::cells::col {C y} {C y}]]
    set plan [dict create cell probe columns $columns ports {y vdd vss} \
        tracks {{a 2135 nG} {b 2135 pG}}]
    refused {::layout::geometry $plan} {*closer than 180 nm*}
} -result refused

proc split_gate_tracks {tracks} {
    set columns [list [::cells::col {C vdd} {C vss}] [::cells::col {G a 300 130} {G a 300 130}] \
        [::cells::col {C y} {C y}] [::cells::col {G b 300 130} {G a 300 130}] \
        [::cells::col {C vdd} {C vss}]]
    return [dict create cell probe columns $columns ports {a b y vdd vss} tracks $tracks]
}

foreach {name tracks expected} {
    joined   {{a 1920 {sG nG}} {y 1100 fC}}            kept
    parted   {{a 2135 sG} {a 1920 nG} {y 1100 fC}}     refused
} {
    test placer-net-$name "two tracks of one net that never meet are refused" -body {
        set result [catch {::layout::geometry [split_gate_tracks $tracks]} message]
        expr {$result ? ([string match {*net a in column*on no track*} $message] ? "refused" : $message) : "kept"}
    } -result $expected
}

# The b stub grows up and the a stub down, each into its larger free side,
# so only the via of b sets the gap between them.
proc split_stubs {y} {
    set columns [list [::cells::col {C vdd} {C vss}] \
        [::cells::col {G b 300 130} {G a 300 130}] [::cells::col {C y} {C y}]]
    set plan [dict create cell probe columns $columns ports {a b y vdd vss} \
        tracks [list [list b $y pG]]]
    set shape [::layout::geometry $plan]
    set x [lindex [dict get $shape xs] 1]
    set stubs {}
    foreach rect [dict get $shape rects] {
        lassign $rect layer x1 y1 x2 y2
        if {$layer eq "m1" && $x1 == $x - 80 && $x2 == $x + 80} {
            lappend stubs [list $y1 $y2]
        }
    }
    return [lsort -index 0 -integer $stubs]
}

test placer-m1-inside "stubs 180 nm apart in one column are kept" -body {
    split_stubs 2335
} -result {{1445 2010} {2190 2755}}

test placer-m1-past "stubs 175 nm apart in one column are refused" -body {
    refused {split_stubs 2330} {*a and b closer than 180 nm*}
} -result refused

test placer-strip-end "a strip that ends on a gate is refused" -body {
    set columns [list [::cells::col {C vdd} {C vss}] [::cells::col {G a 300 130} {G a 300 130}]]
    refused {::layout::geometry [dict create cell probe columns $columns ports {a}]} {*without a contact*}
} -result refused

# ----------------------------------------------------------------------------
# Drawn bounding box against the reported area
# ----------------------------------------------------------------------------
# The GDS files come from bin/temring cells; a missing one fails.

set boxes {}
set script [file join $root build test cells_layout bbox.py]
file mkdir [file dirname $script]
set channel [open $script w]
puts $channel {import pya
for path in files.split(","):
    layout = pya.Layout()
    layout.read(path)
    top = layout.top_cell()
    box = top.bbox()
    print(f"bbox {top.name} {box.left} {box.bottom} {box.right} {box.top} {layout.dbu}")}
close $channel
set gds_files [lmap cell [::sizes::cells] {file join $root build gds $cell.gds}]
set present [lmap path $gds_files {expr {[file exists $path] ? $path : [continue]}}]
if {[llength $present] && ![catch {exec klayout -b -r $script -rd files=[join $present ,]} output]} {
    foreach line [split $output \n] {
        if {[regexp {^bbox (\S+) (-?\d+) (-?\d+) (-?\d+) (-?\d+) (\S+)} $line -> name x1 y1 x2 y2 dbu]} {
            set nm [expr {round($dbu * 1000)}]
            dict set boxes $name [list [expr {$x1 * $nm}] [expr {$y1 * $nm}] [expr {$x2 * $nm}] [expr {$y2 * $nm}]]
        }
    }
}

foreach cell [::sizes::cells] {
    test area-$cell "drawn box of $cell equals the reported area" -body {
        if {![dict exists $boxes $cell]} {
            error "no drawn box for $cell; build/gds/$cell.gds missing or unread"
        }
        if {$cell eq "dco_fine_bank"} {
            set shape [::cells::bank_shape [::sizes::defaults $cell]]
            set reported [list 0 0 [dict get $shape width] [dict get $shape height]]
        } else {
            set reported [::layout::bbox [::cells::shape $cell [::sizes::defaults $cell]]]
        }
        expr {$reported eq [dict get $boxes $cell] ? "equal" : "reported $reported, drawn [dict get $boxes $cell]"}
    } -result equal
}

test area-bank-pitch "the bank is count times the load width" -body {
    set bank [::cells::bank_shape [::sizes::defaults dco_fine_bank]]
    set load [::cells::shape dco_nand_load [::sizes::defaults dco_nand_load]]
    expr {[dict get $bank width] == 31 * [dict get $load width]}
} -result 1

test bank-own-load "a bank sized apart from dco_nand_load draws and writes its own load" -body {
    set sizes {count 2 wn 0.50 wp 0.50 l 0.13}
    set bank [::cells::bank_shape $sizes]
    set load [::cells::shape dco_nand_load {wn 0.50 wp 0.50 l 0.13}]
    set text [::netlist::subckt dco_fine_bank $sizes]
    list [expr {[dict get $bank width] == 2 * [dict get $load width]}] \
        [regexp -all {w=0.5u} $text] [regexp -all {dco_fine_bank_load\n} $text]
} -result {1 4 3}

# ----------------------------------------------------------------------------
# Long gates and sides sized apart
# ----------------------------------------------------------------------------

# Diffusion heights of one strip under the x span of column INDEX
proc heights_under {shape index layer length} {
    set x [lindex [dict get $shape xs] $index]
    set heights {}
    foreach rect [dict get $shape rects] {
        lassign $rect name x1 y1 x2 y2
        if {$name eq $layer && $x2 > $x - $length / 2 && $x1 < $x + $length / 2} {
            lappend heights [expr {$y2 - $y1}]
        }
    }
    return [lsort -unique $heights]
}

test long-gate-pitch "a narrow long gate sits 70 nm of poly clearance further from a contact" -body {
    set contact [::layout::column {C y} {C y}]
    set narrow [::layout::column {G en 150 1000} {G en 150 1000}]
    set wide [::layout::column {G en 300 1000} {G en 300 1000}]
    list [::layout::pitch $contact $narrow] [::layout::pitch $narrow $contact] [::layout::pitch $contact $wide]
} -result {720 720 690}

test long-gate-width "a 1 um enable gate keeps its 0.15 um diffusion along its whole length" -body {
    set shape [::cells::shape dco_mid_unit_long [::sizes::defaults dco_mid_unit_long]]
    set plan [::cells::plan dco_mid_unit_long [::sizes::defaults dco_mid_unit_long]]
    set found {}
    set index 0
    foreach column [dict get $plan columns] {
        if {[::layout::kind $column n] eq "G" && [lindex [dict get $column n] 3] == 1000} {
            lappend found [heights_under $shape $index ndiff 1000] [heights_under $shape $index pdiff 1000]
        }
        incr index
    }
    set found
} -result {150 300}

test long-gate-netlist "le sets the enable pair only, and defaults to l" -body {
    set long [::netlist::subckt dco_tinv {wn 0.15 wp 0.30 wen 0.15 wep 0.30 l 0.13 le 1.00}]
    set plain [::netlist::subckt dco_tinv {wn 0.15 wp 0.30 wen 0.15 wep 0.30 l 0.13}]
    list [regexp -all {l=1u} $long] [regexp -all {l=0.13u} $long] [regexp -all {l=1u} $plain]
} -result {2 4 0}

test junction-apart "junction sides sized apart fold into their own finger counts in either order" -body {
    set results {}
    foreach sizes {
        {wn 2.00 wp 4.00 wnb 0.40 wpb 0.80 wen 0.15 wep 0.30 l 0.13}
        {wn 0.40 wp 0.80 wnb 2.00 wpb 4.00 wen 0.15 wep 0.30 l 0.13}
        {wn 1.20 wp 2.40 wnb 0.60 wpb 1.20 wen 0.15 wep 0.30 l 0.13}
    } {
        set text [::netlist::subckt dco_junction $sizes]
        set plan [::cells::plan dco_junction $sizes]
        set gates 0
        foreach column [dict get $plan columns] {
            if {[::layout::kind $column n] eq "G" && [::layout::net $column n] eq "b"} {
                incr gates
            }
        }
        lappend results [regexp -all {XMbni} $text] $gates
    }
    set results
} -result {1 1 4 4 2 2}

# ----------------------------------------------------------------------------
# The Magic procedure refuses as the placer does
# ----------------------------------------------------------------------------

foreach {name sizes kit pattern} {
    under_minimum {wn 0.10 wp 0.60 l 0.13} ihp-sg13g2 {*under the kit minimum*}
    kit           {wn 0.30 wp 0.60 l 0.13} nokit      {*unknown kit 'nokit'*}
} {
    test magic-refuses-$name "Magic's cell procedure refuses $name" -body {
        set rc [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
        set folder [file join $root build test cells_layout magic_$name]
        file delete -force $folder
        file mkdir $folder
        set code [catch {exec env CELL=dco_inv SIZES=$sizes KIT=$kit GDS_FOLDER=$folder \
            magic -dnull -noconsole -rcfile $rc [file join $root cells draw.tcl] 2>@1} output]
        list $code [string match $pattern $output] [llength [glob -nocomplain -directory $folder *.gds]]
    } -result {1 1 0}
}

cleanupTests
