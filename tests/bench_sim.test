# ============================================================================
# bench_sim.test  Stepped bench periods against held rings
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib bench.tcl]
source [file join $root lib fit.tcl]

set folder [file join $root build test bench_sim]
file delete -force $folder
file mkdir $folder

set set        [::sizes::first_set]
set shape      [::bench::shape $set]
set netlist    build/dco/dco.spice
set decoder    build/dco/dco_decoder.v
set driver_ohm [::fit::driver_ohm [::fit::read build/fit/tt.tcl]]
set corners    {tt {mos_tt 1.2 27} ff_cold {mos_ff 1.32 -40}}
set stages     [dict get $shape stages]
set top_mid    [dict get $shape mid_units]
set top_fine   [dict get $shape fine_loads]

# Held rings moved by 0.08 ps from period to period at 5 ps and by 0.013 ps
# at 2 ps on this netlist at tt, but by 0.021 ps at the top mid code and by
# 0.03 ps at ff_cold, so those run at 1 ps
set held_spread 0.02
set held_bound  0.05

# ----------------------------------------------------------------------------
# Runs side by side
# ----------------------------------------------------------------------------
# The stepped ring moves from the first code to the second through the
# sequencer, and a second ring is held at the second code from time zero.
# In the start case the stepped ring keeps one code from time zero, so it is
# itself a ring held at that code: its first window after start-up meets its
# own later periods, which the deck measures as the held ring's, and a second
# ring would only repeat its waveform.

set cases {}
foreach {corner limit} {tt 2e-12 ff_cold 1e-12} {
    lappend cases held-$corner-fine held_fine_$corner $corner $limit [list $stages 0 0] [list $stages 0 1] 1
    lappend cases held-$corner-mid held_mid_$corner $corner $limit [list $stages 5 3] [list $stages 12 9] 1
}
lappend cases held-tt-start held_start_tt tt 1e-12 [list $stages $top_mid 0] [list $stages $top_mid 0] 0

# The held ring's periods 2 to 6 end at its seventh rise, so the stepped
# ring holds the second code for two periods more than its window needs,
# which keeps the run going past that rise.
set items {}
foreach {test name corner limit first second index} $cases {
    set held [expr {$first eq $second ? {} : $second}]
    lappend items [list $folder $name held_fine $shape \
        [list $first $second $second] {1 1 2} $held [dict get $corners $corner] \
        $decoder $netlist $driver_ohm $limit]
}

# One fine step at the tt limit of the fine bench and at 1 ps, on the
# extracted block that the limit was chosen for
foreach {name limit} [list limit_bench [::bench::limit fine tt] limit_1ps 1e-12] {
    lappend items [list $folder $name fine $shape \
        [list [list $stages $top_mid 0] [list $stages $top_mid 1]] {1 1} {} [dict get $corners tt] \
        $decoder build/extracted/dco.spice $driver_ohm $limit]
}
# The fault fine_short_monotonic joins the control pins of loads 16 and 17
# in the layout, and signoff cannot extract a block with two ports shorted,
# so the short is placed on the clean extracted block at the pins instead.
# Only fine code 17 sets the control pins of loads 16 and 17 to opposite
# levels, so the steps into and out of it are the ones that the short can
# make negative.
# They run at the top mid code, whose periods are the shortest.
set short_codes {}
foreach fine {16 17 18} {
    lappend short_codes [list $stages $top_mid $fine]
}
lappend items [list $folder fine_short fine $shape $short_codes \
    [lrepeat [llength $short_codes] 1] {} {mos_ss 1.08 -40} $decoder build/extracted/dco.spice \
    $driver_ohm [::bench::limit fine ss_cold]]
set prepared [::bench::prepare_many $items]

# Periods 2 to 6 of the start case's own ring, in the form of the held ring's
set start [lsearch -exact -index 1 $prepared held_start_tt]
set deck [file join [lindex $prepared $start 0] held_start_tt.sp]
set own {}
for {set rise 2} {$rise < 7} {incr rise} {
    lappend own "meas tran held_window_$rise trig v(xdco.fine) val=\$&half rise=$rise targ v(xdco.fine) val=\$&half rise=[expr {$rise + 1}]" \
        "let held_period_$rise = held_window_$rise * 1e12" "print held_period_$rise"
}
set text [::bench::read_text $deck]
set at [string first "\nrusage\n" $text]
if {[string first "xheld" $text] >= 0 || $at < 0} {
    error "bench_sim: the held_start_tt deck has a second ring or no rusage line"
}
::bench::write_text $deck "[string range $text 0 $at][join $own \n][string range $text $at end]"

set deck [file join [lindex $prepared end 0] fine_short.sp]
set text [::bench::read_text $deck]
if {![regsub {\n\.control\n} $text "\nRshort fine_16 fine_17 1\n.control\n" text]} {
    error "bench_sim: the fine_short deck has no control section"
}
::bench::write_text $deck $text

set results [::bench::run_many $prepared]

# ----------------------------------------------------------------------------
# Stepped against held from time zero
# ----------------------------------------------------------------------------

proc held_result {position name index} {
    lassign [lindex $::results $position] steps periods log
    set held [dict get $log held_periods]
    if {[llength $held] != 5} {
        error "$name printed [llength $held] held periods, not five"
    }
    set spread [expr {[tcl::mathfunc::max {*}$held] - [tcl::mathfunc::min {*}$held]}]
    set mean [expr {[tcl::mathop::+ {*}$held] / double([llength $held])}]
    set stepped [lindex $periods $index]
    puts "bench_sim: $name stepped [format %.4f $stepped] ps, held [format %.4f $mean] ps, held spread [format %.4f $spread] ps"
    return [list $stepped $mean $spread]
}

set position 0
foreach {test name corner limit first second index} $cases {
    lassign [held_result $position $name $index] stepped mean spread

    test bench-$test-still "the held ring of $name moves by at most $held_spread ps from period to period" -body {
        expr {$spread <= $held_spread}
    } -result 1

    test bench-$test "the stepped ring agrees with a held ring within $held_bound ps" -body {
        expr {abs($stepped - $mean) <= $held_bound}
    } -result 1
    incr position
}

# ----------------------------------------------------------------------------
# Step limit
# ----------------------------------------------------------------------------

test bench-sim-limit-tt "a fine step at the fine bench's tt limit agrees with a 1 ps limit within 0.05 ps" -body {
    set steps {}
    foreach result [lrange $results end-2 end-1] {
        set periods [lindex $result 1]
        lappend steps [expr {[lindex $periods 0] - [lindex $periods 1]}]
    }
    lassign $steps coarse fine
    puts "bench_sim: first fine step at the top mid code, tt: [format %.4f $coarse] ps at the bench limit, [format %.4f $fine] ps at 1 ps"
    expr {abs($coarse - $fine) <= 0.05}
} -result 1

# ----------------------------------------------------------------------------
# Fault fine_short_monotonic
# ----------------------------------------------------------------------------

test bench-sim-fine-short "two shorted fine control pins give a negative fine step at ss_cold" -body {
    set periods [lindex $results end 1]
    set steps {}
    foreach group [::bench::fine_steps [lindex $results end 0] $periods] {
        lappend steps {*}$group
    }
    set least [tcl::mathfunc::min {*}$steps]
    puts "bench_sim: fine steps around loads 16 and 17 shorted, ss_cold: [lmap step $steps {format %.3f $step}] ps"
    expr {$least < 0}
} -result 1

cleanupTests
