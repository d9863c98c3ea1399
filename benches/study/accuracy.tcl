#!/usr/bin/env tclsh
# ============================================================================
# accuracy.tcl  Step limit of the fine benches per corner, against 1 ps
# ============================================================================
# Run from the project root after make extracted, through make accuracy:
#   tclsh benches/study/accuracy.tcl run BENCH CORNER LIMIT_PS ?METHOD?
#   tclsh benches/study/accuracy.tcl table
# A run measures a short deck of the fine bench on the extracted block: the
# first and the last three fine steps at the lowest and the top mid code. The
# table takes per bench and corner the largest of 10, 5 and 2 ps whose every
# step lies within 0.1 ps of the 1 ps run, and writes benches/limits.tcl and
# build/accuracy/table.txt with the seconds of every simulation.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root lib bench.tcl]
source [file join $root lib fit.tcl]
source [file join $root lib spec.tcl]

namespace eval ::accuracy {
    variable folder  build/accuracy
    variable netlist build/extracted/dco.spice
    variable benches {fine fine_tap_1}
    variable corners {tt ss_hot ss_cold ff_cold}
    variable limits  {10 5 2}
    variable bound   0.1
}

# Codes of the short deck: fine 0, 1 and the last four at each mid code
proc ::accuracy::codes {bench shape} {
    dict with shape {}
    set coarse [expr {$bench eq "fine" ? $stages : $stages - 1}]
    set codes {}
    foreach mid [list 0 $mid_units] {
        foreach fine [list 0 1 [expr {$fine_loads - 3}] [expr {$fine_loads - 2}] \
                [expr {$fine_loads - 1}] $fine_loads] {
            lappend codes [list $coarse $mid $fine]
        }
    }
    return $codes
}

# The steps that the comparison takes: {name period_index} pairs of T(i) - T(i+1)
proc ::accuracy::compared {codes} {
    set pairs {}
    for {set index 0} {$index < [llength $codes] - 1} {incr index} {
        lassign [lindex $codes $index] - mid fine
        lassign [lindex $codes [expr {$index + 1}]] - next_mid next_fine
        if {$mid == $next_mid && $next_fine == $fine + 1} {
            lappend pairs [list "mid $mid fine $fine" $index]
        }
    }
    return $pairs
}

proc ::accuracy::run {bench corner limit_ps {method trap}} {
    variable folder
    variable netlist
    if {![file isfile $netlist]} {
        error "accuracy: no $netlist; run make extracted"
    }
    set loaded [::spec::load specs/dco.spec specs/corners.tcl]
    if {![dict exists $loaded corners $corner]} {
        error "accuracy: no corner $corner"
    }
    set spec [dict get $loaded corners $corner]
    set section mos_[dict get $spec process]
    set shape [::bench::shape [::sizes::first_set]]
    set codes [codes $bench $shape]
    set driver_ohm [::fit::driver_ohm [::fit::read build/fit/tt.tcl]]
    set name $bench.$corner.$limit_ps[expr {$method eq "trap" ? "" : ".$method"}]
    lassign [::bench::prepare_local $folder $name $bench $shape $codes [lrepeat [llength $codes] 1] {} \
        [list $section [dict get $spec vdd] [dict get $spec temp]] build/dco/dco_decoder.v $netlist \
        $driver_ohm [expr {$limit_ps * 1e-12}]] run - steps
    if {$method ne "trap"} {
        set deck [file join $run $name.sp]
        set text [::bench::read_text $deck]
        regsub {\n\.control\n} $text "\n.options method=$method\n.control\n" text
        ::bench::write_text $deck $text
    }
    set started [clock milliseconds]
    lassign [::bench::simulate $run $name $steps [list SPICE_USERINIT_DIR=$run]] steps periods
    set seconds [expr {([clock milliseconds] - $started) / 1000.0}]
    set lines [list "bench $bench" "corner $corner" "limit_ps $limit_ps" "method $method" "seconds $seconds"]
    foreach pair [compared $codes] {
        lassign $pair what index
        lappend lines [list step $what [format %.4f [expr {[lindex $periods $index] - [lindex $periods [expr {$index + 1}]]}]]]
    }
    ::bench::write_text [file join $folder $name.txt] [join $lines \n]\n
}

proc ::accuracy::read_result {path} {
    if {![file isfile $path]} {
        error "accuracy: no result $path"
    }
    set channel [open $path]
    set result {steps {}}
    foreach line [split [read $channel] \n] {
        if {$line eq ""} {
            continue
        }
        if {[llength $line] == 2 && [lindex $line 0] in {bench corner limit_ps method seconds}} {
            dict set result {*}$line
        } elseif {[llength $line] == 3 && [lindex $line 0] eq "step" && [string is double -strict [lindex $line 2]]} {
            dict lappend result steps [lindex $line 1] [lindex $line 2]
        } else {
            close $channel
            error "accuracy: $path: unparsed line '$line'"
        }
    }
    close $channel
    if {![dict exists $result seconds] || [dict size [dict get $result steps]] == 0} {
        error "accuracy: $path has no seconds or no steps"
    }
    return $result
}

# Largest deviation of a run's steps from the reference's, in ps
proc ::accuracy::deviation {reference result} {
    set worst 0.0
    dict for {what value} [dict get $reference steps] {
        if {![dict exists $result steps $what]} {
            error "accuracy: a run has no step '$what'"
        }
        set worst [expr {max($worst, abs([dict get $result steps $what] - $value))}]
    }
    return $worst
}

# The largest limit within the bound, or 1 ps where none is
proc ::accuracy::choose {deviations} {
    variable bound
    set chosen 1
    foreach {limit worst} $deviations {
        if {$worst <= $bound && $limit > $chosen} {
            set chosen $limit
        }
    }
    return $chosen
}

proc ::accuracy::table {} {
    variable folder
    variable benches
    variable corners
    variable limits
    set table [list "# ============================================================================" \
        "# limits.tcl  Step limit of the fine benches per corner" \
        "# ============================================================================" \
        "# Written by make accuracy (benches/study/accuracy.tcl) from short decks on" \
        "# the extracted block; do not edit. fine_mc takes the limit of fine at tt." ""]
    set rows {}
    foreach bench $benches {
        foreach corner $corners {
            set reference [read_result [file join $folder $bench.$corner.1.txt]]
            set deviations {}
            set row [list $bench $corner [format %.0f [dict get $reference seconds]]]
            foreach limit $limits {
                set result [read_result [file join $folder $bench.$corner.$limit.txt]]
                set worst [deviation $reference $result]
                lappend deviations $limit $worst
                lappend row [format %.3f $worst] [format %.0f [dict get $result seconds]]
            }
            set chosen [choose $deviations]
            lappend row $chosen
            lappend rows $row
            lappend table "limit $bench.$corner ${chosen}e-12"
        }
    }
    ::bench::write_text benches/limits.tcl [join $table \n]\n
    set lines [list "Bench, corner, seconds at 1 ps, then for 10, 5 and 2 ps the largest step deviation in ps and the seconds, and the chosen limit in ps"]
    foreach row $rows {
        lappend lines [join $row ", "]
    }
    ::bench::write_text [file join $folder table.txt] [join $lines \n]\n
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {
        switch -- [lindex $argv 0] {
            run {
                if {[llength $argv] ni {4 5}} {
                    error "usage: accuracy.tcl run BENCH CORNER LIMIT_PS ?METHOD?"
                }
                ::accuracy::run {*}[lrange $argv 1 end]
            }
            table {
                ::accuracy::table
            }
            default {
                error "usage: accuracy.tcl run BENCH CORNER LIMIT_PS | table"
            }
        }
    } message]} {
        puts stderr "accuracy: $message"
        exit 1
    }
}
