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

# ----------------------------------------------------------------------------
# Stepped against held from time zero
# ----------------------------------------------------------------------------
# The stepped ring moves from the first code to the second through the
# sequencer, and a second ring is held at the second code from time zero.
# The tested code is repeated so that the held ring has time to settle.

proc held_error {corner name first second} {
    set codes [list $first $second $second $second $second]
    lassign [::bench::run_local $::folder $name fine $::shape $codes [lrepeat 5 1] $second \
        [dict get $::corners $corner] $::decoder $::netlist $::driver_ohm] steps periods log
    set stepped [lindex $periods 1]
    set held [dict get $log held_period]
    puts "bench_sim: $name stepped [format %.4f $stepped] ps, held [format %.4f $held] ps"
    return [expr {abs($stepped - $held)}]
}

foreach corner {tt ff_cold} {
    test bench-held-$corner-fine "one fine step at $corner agrees with a held ring within 0.05 ps" -body {
        expr {[held_error $corner held_fine_$corner [list $stages 0 0] [list $stages 0 1]] <= 0.05}
    } -result 1

    test bench-held-$corner-mid "a mid and fine change at $corner agrees with a held ring within 0.05 ps" -body {
        expr {[held_error $corner held_mid_$corner [list $stages 5 3] [list $stages 12 9]] <= 0.05}
    } -result 1
}

# ----------------------------------------------------------------------------
# Step limit
# ----------------------------------------------------------------------------
# One fine step at the fine bench limit against a 1 ps limit.

proc fine_step {bench name} {
    set codes [list [list $::stages $::top_mid 0] [list $::stages $::top_mid 1]]
    lassign [::bench::run_local $::folder $name $bench $::shape $codes {1 1} {} \
        [dict get $::corners tt] $::decoder $::netlist $::driver_ohm] steps periods
    return [expr {[lindex $periods 0] - [lindex $periods 1]}]
}

test bench-limit-1 "a fine step at the fine bench limit agrees with a 1 ps limit within 0.05 ps" -body {
    set coarse [fine_step fine limit_bench]
    set fine [fine_step fine_fine limit_1ps]
    puts "bench_sim: first fine step at the top mid code, tt: [format %.4f $coarse] ps at the bench limit, [format %.4f $fine] ps at 1 ps"
    expr {abs($coarse - $fine) <= 0.05}
} -result 1

cleanupTests
