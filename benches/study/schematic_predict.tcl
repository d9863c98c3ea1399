# ============================================================================
# schematic_predict.tcl  Prediction of a size set on schematic nets
# ============================================================================
# Run from the project root after make predict:
#   tclsh benches/study/schematic_predict.tcl SET_FILE OUT CORNER ...
# Every net of the set carries no in-cell or routed capacitance and the
# fine loads no output coupling, as in a schematic run. The file takes the
# form of build/dco/predict.tcl, for benches/study/cover_compare.tcl.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root lib fit.tcl]

if {[llength $argv] < 3} {
    puts stderr "usage: schematic_predict.tcl SET_FILE OUT CORNER ..."
    exit 2
}
set corners [lassign $argv set_file out]

if {[catch {
    set channel [open $set_file]
    set text [read $channel]
    close $channel
    set set {}
    foreach line [split $text \n] {
        if {[lindex $line 0] eq "set"} {
            set set [lindex $line 1]
        }
    }
    if {$set eq ""} {
        error "$set_file holds no set line"
    }
    set checked [::netlist::check_set $set]
    set nets [dict create miller_ff 0.0]
    foreach net {fine r_0 mid mid_b mid_c} {
        dict set nets $net [dict create in_cell_ff 0.0 wiring_ff 0.0]
    }
    for {set k 1} {$k <= [dict get $checked stages]} {incr k} {
        dict set nets c_$k [dict create in_cell_ff 0.0 wiring_ff 0.0]
        dict set nets r_$k [dict create in_cell_ff 0.0 wiring_ff 0.0]
    }

    set lines {}
    foreach name $corners {
        set fit [::fit::read build/fit/$name.tcl]
        set result [::model::predict $fit [dict get $fit edge] $set $nets]
        lappend lines [::model::corner_line $name $result] [::model::table_line $name $result] \
            [::model::coverage_line $name $result]
    }
    ::model::write_file $out "Predicted periods of a size set on schematic nets" \
        "benches/study/schematic_predict.tcl from $set_file" $lines
} message]} {
    puts stderr "schematic_predict: $message"
    exit 1
}
puts "schematic_predict: $out"
