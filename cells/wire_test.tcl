# ============================================================================
# wire_test.tcl  Wiring capacitance structure, drawn and extracted
# ============================================================================
# Run as magic -dnull -noconsole -rcfile RC cells/wire_test.tcl with
# WIRE_FOLDER set to the run folder.

namespace eval ::wire_test {
    variable cell wire_test

    # Minimum width and spacing of each layer in um, from the DRC section of
    # the ihp-sg13g2 Magic technology (rules M1.a, M1.b, M2.a, M2.b, M3.a, M3.b)
    variable rules {
        metal1 {type m1 width_um 0.16 space_um 0.18}
        metal2 {type m2 width_um 0.20 space_um 0.21}
        metal3 {type m3 width_um 0.20 space_um 0.21}
    }

    variable settings   {isolated neighbours}
    variable lengths_um {5 10 20 40}

    # Rows are placed 20 um apart, well beyond the 8 um side halo of the
    # extraction style, so that no wire couples to the next row.
    variable pitch_um 20
}

# ----------------------------------------------------------------------------
# Rules and plan
# ----------------------------------------------------------------------------

# WIRE_RULES can replace a width or spacing, so that the tests can draw a
# structure just under the minimum and see the DRC gate refuse it.
proc ::wire_test::apply_overrides {text} {
    variable rules
    if {[catch {dict size $text}]} {
        error "WIRE_RULES is not a key and value list"
    }
    dict for {layer values} $text {
        if {![dict exists $rules $layer]} {
            error "WIRE_RULES names no layer of the structure: '$layer'"
        }
        if {[catch {dict size $values}]} {
            error "WIRE_RULES for $layer is not a key and value list"
        }
        dict for {key value} $values {
            if {$key ni {width_um space_um}} {
                error "WIRE_RULES for $layer has no key '$key'"
            }
            if {![string is double -strict $value] || $value <= 0} {
                error "WIRE_RULES $layer $key is '$value', not a positive number"
            }
            dict set rules $layer $key $value
        }
    }
}

# One entry per wire: net layer setting width space length
proc ::wire_test::plan {} {
    variable rules
    variable settings
    variable lengths_um
    set wires {}
    dict for {layer values} $rules {
        foreach setting $settings {
            foreach length $lengths_um {
                set space [expr {$setting eq "isolated" ? "" : [dict get $values space_um]}]
                lappend wires [list ${layer}_${setting}_$length $layer $setting \
                    [dict get $values width_um] $space $length]
            }
        }
    }
    return $wires
}

# ----------------------------------------------------------------------------
# Drawing
# ----------------------------------------------------------------------------

proc ::wire_test::strip {type x1 y1 x2 y2 net} {
    box values [format %.3f $x1] [format %.3f $y1] [format %.3f $x2] [format %.3f $y2]
    paint $type
    set x [format %.3f [expr {($x1 + $x2) / 2.0}]]
    set y [format %.3f [expr {($y1 + $y2) / 2.0}]]
    box values $x $y $x $y
    label $net c $type
}

# Each wire takes its own row along x. A neighbour carries a net of its own,
# which the Tcl side treats as ground.
proc ::wire_test::draw {wires} {
    variable cell
    variable rules
    variable pitch_um
    load $cell -silent

    set row 0
    foreach wire $wires {
        lassign $wire net layer setting width space length
        set type [dict get $rules $layer type]
        set low [expr {$row * $pitch_um}]
        set high [expr {$low + $width}]
        strip $type 0 $low $length $high $net
        if {$setting eq "neighbours"} {
            strip $type 0 [expr {$low - $space - $width}] $length [expr {$low - $space}] ${net}_below
            strip $type 0 [expr {$high + $space}] $length [expr {$high + $space + $width}] ${net}_above
        }
        incr row
    }
    return $row
}

# ----------------------------------------------------------------------------
# DRC gate and extraction
# ----------------------------------------------------------------------------

proc ::wire_test::check_drc {rows} {
    variable lengths_um
    variable pitch_um
    set right [expr {[tcl::mathfunc::max {*}$lengths_um] + 5}]
    set top [expr {$rows * $pitch_um + 5}]
    drc style drc(full)
    box values -5 -5 $right $top
    drc check
    drc catchup
    set errors [drc listall why]
    if {[llength $errors]} {
        set reasons {}
        foreach {why boxes} $errors {
            lappend reasons "$why at [llength $boxes] places"
        }
        error "DRC errors in the structure: [join $reasons {; }]"
    }
}

proc ::wire_test::extract_cell {} {
    variable cell
    extract style ngspice()
    extract all
    ext2spice format ngspice
    ext2spice hierarchy off
    ext2spice cthresh 0
    ext2spice
    if {![file isfile $cell.spice]} {
        error "ext2spice wrote no $cell.spice"
    }
}

proc ::wire_test::write_list {wires} {
    set channel [open wires.list w]
    foreach wire $wires {
        puts $channel [list {*}$wire]
    }
    close $channel
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[catch {
    if {![info exists env(WIRE_FOLDER)] || $env(WIRE_FOLDER) eq ""} {
        error "WIRE_FOLDER is not set"
    }
    file mkdir $env(WIRE_FOLDER)
    cd $env(WIRE_FOLDER)
    if {[info exists env(WIRE_RULES)]} {
        ::wire_test::apply_overrides $env(WIRE_RULES)
    }

    set wires [::wire_test::plan]
    set rows [::wire_test::draw $wires]
    ::wire_test::check_drc $rows
    save $::wire_test::cell
    ::wire_test::extract_cell

    # The wire list is written last, so that a run that stopped early
    # leaves none behind.
    ::wire_test::write_list $wires
    puts "extracted $rows wires in [pwd]"
} message]} {
    puts stderr "wire_test: $message"
    exit 1
}
quit -noprompt
