# ============================================================================
# cover_compare.test  Predicted against simulated cover steps
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
set script [file join $root benches study cover_compare.tcl]
source $script

set folder [file join $root build test cover_compare]
file delete -force $folder
file mkdir $folder

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

proc write_case {name text} {
    set path [file join $::folder $name]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    return $path
}

# ----------------------------------------------------------------------------
# Small ring and its files
# ----------------------------------------------------------------------------
# One coarse stage, two mid units and three fine loads: coarse 1 is tap 0
# and coarse 0 tap 1. Every mid step is 100 ps then 50 ps, every fine range
# 30 ps, and the tap step 400 ps against a mid range of 150 ps.

set shape {stages 1 mid_units 2 fine_loads 3 hold 2 ref_ns 5.0}
set periods {
    {0 0 0} 1000 {0 1 0} 900 {0 2 0} 850 {0 0 3} 970 {0 1 3} 870 {0 2 3} 820
    {1 0 0}  600 {1 1 0} 500 {1 2 0} 450 {1 0 3} 570 {1 1 3} 470 {1 2 3} 420
}
set codes [::bench::codes cover $shape]
set steps [::bench::steps $shape $codes [lrepeat [llength $codes] 1]]
set description [write_case cover.steps [list bench cover shape $shape steps $steps held {}]\n]

set coverage {
    mid_steps_tap0 {100 50} fine_ranges_tap0 {30 30} fine_over_mid_tap0 {0.3 0.6}
    mid_steps_tap1 {100 50} fine_ranges_tap1 {30 30} fine_over_mid_tap1 {0.3 0.6}
    tap_steps {400} mid_ranges {150} mid_over_tap {0.375}
}

proc prediction {name coverage} {
    set figures {}
    foreach key $::model::figures {
        lappend figures $key 1.0
    }
    return [write_case $name "corner tt $figures\n[list coverage tt [dict create {*}$coverage]]\n"]
}

# Log as the deck prints it: every pin crosses 100 ps before the window and
# every code follows the window before by 1 ps. An edit replaces the text
# of one printed value, or drops its line with "-".
proc cover_log {name {edits {}}} {
    set lines {}
    set index 0
    foreach step $::steps {
        set values [list period_$index [dict get $::periods [dict get $step code]] settle_$index 10.0]
        if {$index > 0} {
            lappend values gap_$index 1.0
            set pins [dict get $step changed]
            if {[dict get $step stop]} {
                lappend pins en
            }
            lappend lines "pins $index [join $pins]"
            for {set pin 0} {$pin < [llength $pins]} {incr pin} {
                lappend values margin_${index}_$pin 100.0
            }
        }
        foreach {key value} $values {
            if {[dict exists $edits $key]} {
                set value [dict get $edits $key]
            }
            if {$value ne "-"} {
                lappend lines "$key = $value"
            }
        }
        incr index
    }
    lappend lines "simulated_ns = 100.0"
    return [write_case $name [join $lines \n]\n]
}

proc compared {prediction {log ""}} {
    if {$log eq ""} {
        set log [cover_log cover.log]
    }
    return [::cover::main [list $prediction tt $::description $log]]
}

proc row {text key} {
    return [regexp -inline -line "^$key .*$" $text]
}

# ----------------------------------------------------------------------------
# Errors and worst cases
# ----------------------------------------------------------------------------

test cover-error-1 {an error is signed, in percent of the simulated value} -body {
    list [::cover::error_pct 0.9 1.0 step] [::cover::error_pct 1.1 1.0 step]
} -result {-9.999999999999998 10.000000000000009}

test cover-error-2 {a simulated value just above zero is taken} -body {
    format %.1f [::cover::error_pct 0.002 0.001 step]
} -result 100.0

foreach value {0.0 -0.001} {
    test cover-error-bound-$value "a simulated value of $value is refused" -body {
        refused {::cover::error_pct 1.0 $value step} "cover_compare: a simulated step of * is not positive"
    } -result refused
}

test cover-worst-1 {the worst error is picked by magnitude in either order} -body {
    list [::cover::worst {-5.0 3.0}] [::cover::worst {3.0 -5.0}] [::cover::worst {4.0 -4.0}]
} -result {0 1 0}

test cover-least-1 {the least ratio is picked in either order} -body {
    list [::cover::least {0.5 0.3}] [::cover::least {0.3 0.5}]
} -result {1 0}

test cover-ratio-1 {a figure within the tolerance of the periods is taken} -body {
    ::cover::check_ratio 0.30002 30.0 100.0 ratio
} -result {}

test cover-ratio-2 {a figure just past the tolerance is refused} -body {
    refused {::cover::check_ratio 0.30004 30.0 100.0 ratio} "cover_compare: the ratio figure * differs *"
} -result refused

# ----------------------------------------------------------------------------
# Whole comparison
# ----------------------------------------------------------------------------

test cover-main-1 {an exact prediction has no error in any row} -body {
    set text [compared [prediction exact.tcl $coverage]]
    list [regexp {[+-][1-9][0-9]*\.[0-9]|[+-]0\.[1-9]} $text] [llength [regexp -all -inline {\+0\.0} $text]]
} -result {0 24}

test cover-main-2 {a fine range 10 percent high at tap 1 mid 1 is the worst of its kind} -body {
    dict set coverage fine_ranges_tap1 {30 33}
    row [compared [prediction high.tcl $coverage]] fine_ranges_tap1
} -result {{fine_ranges_tap1     tap 1 mid 1              33.000     30.000   +10.0}}

test cover-main-3 {a prediction one mid step short is refused} -body {
    dict set coverage mid_steps_tap0 {100}
    refused {compared [prediction short.tcl $coverage]} "cover_compare: mid_steps_tap0 has 1 predicted values against 2 simulated"
} -result refused

test cover-main-4 {a corner that the prediction lacks is refused} -body {
    refused {::cover::main [list [prediction exact.tcl $coverage] ss_cold $description [cover_log cover.log]]} \
        "model: * holds no prediction for corner 'ss_cold'"
} -result refused

test cover-main-5 {a garbled period is refused} -body {
    refused {compared [prediction exact.tcl $coverage] [cover_log garbled.log {period_4 4.5e2x}]} \
        "bench: period_4 is '4.5e2x', not a number"
} -result refused

test cover-main-6 {a log without the period of a code is refused} -body {
    refused {compared [prediction exact.tcl $coverage] [cover_log short.log {period_11 -}]} \
        "bench: no period for code 11 of 12"
} -result refused

test cover-main-7 {a log that has not ended is refused} -body {
    set log [cover_log running.log]
    write_case running.log [string map {"simulated_ns = 100.0\n" ""} [::bench::read_text $log]]
    refused {compared [prediction exact.tcl $coverage] $log} "cover_compare: the log holds * has not ended"
} -result refused

test cover-main-8 {a missing log fails the command with a message on stderr} -body {
    set status [catch {exec [info nameofexecutable] $script [prediction exact.tcl $coverage] tt $description \
        [file join $folder none.log]} message]
    list $status [string match "*cover_compare: no cover log *none.log*" $message]
} -result {1 1}

cleanupTests
