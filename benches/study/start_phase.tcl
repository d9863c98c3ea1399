#!/usr/bin/env tclsh
# ============================================================================
# start_phase.tcl  Fine step against a shift of the deck's start
# ============================================================================
# Run from the project root after make extracted:
#   tclsh benches/study/start_phase.tcl ?CORES?
# Each run is the deck of the own test bench-sim-limit-tt (the first fine
# step at the top mid code, tap 0, tt, extracted block) with the first ref
# edge moved later by a shift, at each step limit, to see whether the step
# at a coarse limit depends on where the ring's edges fall against the
# simulator's timepoints.

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
cd $root
source [file join $root lib bench.tcl]
source [file join $root lib fit.tcl]

set cores [expr {[llength $argv] ? [lindex $argv 0] : 4}]
if {![string is integer -strict $cores] || $cores < 1} {
    puts stderr "start_phase: CORES must be a positive count"
    exit 2
}

set folder  build/study/start_phase
set netlist build/extracted/dco.spice
set shifts  {0 2.5 5 7.5 500}
set limits  {10 5 1}

foreach path [list $netlist build/dco/dco_decoder.v build/fit/tt.tcl] {
    if {![file isfile $path]} {
        puts stderr "start_phase: no $path; run make extracted fits emit"
        exit 1
    }
}

file delete -force $folder
set shape [::bench::shape [::sizes::first_set]]
set stages [dict get $shape stages]
set top_mid [dict get $shape mid_units]
set codes [list [list $stages $top_mid 0] [list $stages $top_mid 1]]
set driver_ohm [::fit::driver_ohm [::fit::read build/fit/tt.tcl]]

# Decks
set items {}
set runs {}
foreach limit $limits {
    foreach shift $shifts {
        set name [format "limit_%s_shift_%s" $limit [string map {. p} $shift]]
        lappend items [list $folder $name fine $shape $codes {1 1} {} {mos_tt 1.2 27} \
            build/dco/dco_decoder.v $netlist $driver_ohm [expr {$limit * 1e-12}]]
        lappend runs [list $limit $shift]
    }
}
set prepared [::bench::prepare_many $items]

foreach item $prepared run $runs {
    lassign $item path name
    lassign $run limit shift
    set deck [file join $path $name.sp]
    set text [::bench::read_text $deck]
    set delay [format %.4g [expr {0.1e-9 + $shift * 1e-12}]]
    if {![regsub -line {^(Vref ref 0 pulse\(0 \{vdd\}) 0\.1n } $text "\\1 $delay " text]} {
        error "start_phase: $name has no start pulse at 0.1 ns"
    }
    ::bench::write_text $deck $text
}

# Runs, a few at a time
set results {}
for {set first 0} {$first < [llength $prepared]} {incr first $cores} {
    lappend results {*}[::bench::run_many [lrange $prepared $first [expr {$first + $cores - 1}]]]
}

# Table
set steps {}
foreach result $results run $runs {
    lassign [lindex $result 1] slow fast
    dict set steps {*}$run [expr {$slow - $fast}]
}
puts [format "%-10s %s" "shift ps" [join [lmap limit $limits {format %10s "$limit ps"}] " "]]
foreach shift $shifts {
    puts [format "%-10s %s" $shift [join [lmap limit $limits {format %10.4f [dict get $steps $limit $shift]}] " "]]
}
foreach limit $limits {
    set values [dict values [dict get $steps $limit]]
    set worst 0.0
    foreach shift $shifts {
        set worst [expr {max($worst, abs([dict get $steps $limit $shift] - [dict get $steps 1 $shift]))}]
    }
    puts [format "%s ps: steps from %.4f to %.4f ps, at most %.4f ps from the 1 ps run of the same shift" \
        $limit [tcl::mathfunc::min {*}$values] [tcl::mathfunc::max {*}$values] $worst]
}
