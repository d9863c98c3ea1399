#!/usr/bin/env tclsh
# ============================================================================
# cover_compare.tcl  Predicted against simulated coverage, step by step
# ============================================================================

set root [file dirname [file dirname [file dirname [file normalize [info script]]]]]
source [file join $root lib bench.tcl]
source [file join $root lib model.tcl]

namespace eval ::cover {
    # Rows of the comparison, as the prediction file keys them
    variable keys {
        mid_steps_tap0 fine_ranges_tap0 fine_over_mid_tap0
        mid_steps_tap1 fine_ranges_tap1 fine_over_mid_tap1
        tap_steps      mid_ranges       mid_over_tap
    }

    # Agreement of a ratio from the periods with the figure of the log
    variable ratio_tolerance 1e-4
}

# ----------------------------------------------------------------------------
# Inputs
# ----------------------------------------------------------------------------

proc ::cover::read_file {path what} {
    if {![file isfile $path]} {
        error "cover_compare: no $what $path"
    }
    return [::bench::read_text $path]
}

proc ::cover::read_description {path} {
    set text [read_file $path "step description"]
    if {[catch {dict size $text}] || ![dict exists $text bench] || ![dict exists $text shape]
            || ![dict exists $text steps]} {
        error "cover_compare: $path is not a bench step description"
    }
    if {[dict get $text bench] ne "cover"} {
        error "cover_compare: $path describes the [dict get $text bench] bench, not cover"
    }
    foreach key {stages mid_units fine_loads} {
        if {![dict exists $text shape $key] || ![string is integer -strict [dict get $text shape $key]]} {
            error "cover_compare: the shape in $path has no count $key"
        }
    }
    return $text
}

# Period of every code of a cover log, and the ratios that signoff figures
# from it
proc ::cover::simulated_periods {description text} {
    if {[::bench::failed_log $text]} {
        error "cover_compare: the log holds an error or no simulated time, so the run failed or has not ended"
    }
    set steps [dict get $description steps]
    set periods [::bench::periods_of [::bench::read_log $text [llength $steps]] $steps]
    set measured {}
    foreach step $steps period $periods {
        dict set measured [dict get $step code] $period
    }
    set ratios {fine_over_mid {} mid_over_tap {}}
    foreach line [::bench::figures $description $text] {
        lassign $line name - value
        if {$name in {fine_over_mid mid_over_tap}} {
            dict lappend ratios $name [::bench::number $value $name]
        }
    }
    return [list $measured $ratios]
}

# ----------------------------------------------------------------------------
# Simulated rows
# ----------------------------------------------------------------------------
# Keyed as the prediction: mid steps and fine ranges at mid 0 to M - 1 of
# taps 0 and 1, tap steps and mid ranges at coarse 0 to K - 1. The ratios
# are the log's figures, checked against the periods.

proc ::cover::check_ratio {ratio range step what} {
    variable ratio_tolerance
    set own [expr {$range / $step}]
    if {abs($own - $ratio) > $ratio_tolerance * abs($own)} {
        error [format "cover_compare: the %s figure %.6g differs from %.6g of the periods" $what $ratio $own]
    }
}

proc ::cover::simulated {shape measured ratios} {
    set stages [dict get $shape stages]
    set top_mid [dict get $shape mid_units]
    set top_fine [dict get $shape fine_loads]
    set rows {}

    # Mid steps and fine ranges at taps 0 and 1
    foreach tap {0 1} {
        set coarse [expr {$stages - $tap}]
        set first [expr {$tap * $top_mid}]
        set figures [lrange [dict get $ratios fine_over_mid] $first [expr {$first + $top_mid - 1}]]
        if {[llength $figures] != $top_mid} {
            error "cover_compare: the log gives [llength $figures] fine over mid figures at tap $tap, not $top_mid"
        }
        set steps {}
        set ranges {}
        for {set mid 0} {$mid < $top_mid} {incr mid} {
            set low [::bench::cover_period $measured [list $coarse $mid 0]]
            set step [expr {$low - [::bench::cover_period $measured [list $coarse [expr {$mid + 1}] 0]]}]
            set range [expr {$low - [::bench::cover_period $measured [list $coarse $mid $top_fine]]}]
            check_ratio [lindex $figures $mid] $range $step "fine over mid at tap $tap mid $mid"
            lappend steps $step
            lappend ranges $range
        }
        dict set rows mid_steps_tap$tap $steps
        dict set rows fine_ranges_tap$tap $ranges
        dict set rows fine_over_mid_tap$tap $figures
    }

    # Tap steps and mid ranges at mid and fine zero
    set figures [dict get $ratios mid_over_tap]
    if {[llength $figures] != $stages} {
        error "cover_compare: the log gives [llength $figures] mid over tap figures, not $stages"
    }
    set steps {}
    set ranges {}
    for {set coarse 0} {$coarse < $stages} {incr coarse} {
        set low [::bench::cover_period $measured [list $coarse 0 0]]
        set step [expr {$low - [::bench::cover_period $measured [list [expr {$coarse + 1}] 0 0]]}]
        set range [expr {$low - [::bench::cover_period $measured [list $coarse $top_mid 0]]}]
        check_ratio [lindex $figures $coarse] $range $step "mid over tap at coarse $coarse"
        lappend steps $step
        lappend ranges $range
    }
    dict set rows tap_steps $steps
    dict set rows mid_ranges $ranges
    dict set rows mid_over_tap $figures
    return $rows
}

# ----------------------------------------------------------------------------
# Comparison
# ----------------------------------------------------------------------------

# Signed error of a prediction in percent of the simulated value
proc ::cover::error_pct {predicted simulated what} {
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "cover_compare: the $what holds '$value', not a number"
        }
    }
    if {$simulated <= 0} {
        error "cover_compare: a simulated $what of $simulated is not positive"
    }
    return [expr {($predicted - $simulated) / double($simulated) * 100.0}]
}

# Errors of every row, keyed as the rows
proc ::cover::compare {predicted simulated} {
    variable keys
    set errors {}
    foreach key $keys {
        foreach {rows side} [list $predicted predicted $simulated simulated] {
            if {![dict exists $rows $key]} {
                error "cover_compare: the $side rows have no $key"
            }
        }
        set ours [dict get $predicted $key]
        set theirs [dict get $simulated $key]
        if {[llength $ours] != [llength $theirs]} {
            error "cover_compare: $key has [llength $ours] predicted values against [llength $theirs] simulated"
        }
        dict set errors $key [lmap value $ours reference $theirs {error_pct $value $reference $key}]
    }
    return $errors
}

# Index of the largest error by magnitude, the first of equals
proc ::cover::worst {errors} {
    if {![llength $errors]} {
        error "cover_compare: no errors to take the worst of"
    }
    set found 0
    set index 0
    foreach value $errors {
        if {abs($value) > abs([lindex $errors $found])} {
            set found $index
        }
        incr index
    }
    return $found
}

# Index of the least value, the first of equals
proc ::cover::least {values} {
    if {![llength $values]} {
        error "cover_compare: no values to take the least of"
    }
    set found 0
    set index 0
    foreach value $values {
        if {$value < [lindex $values $found]} {
            set found $index
        }
        incr index
    }
    return $found
}

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

proc ::cover::cells {predicted simulated errors key index} {
    set digits [expr {[string match *_over_* $key] ? 4 : 3}]
    return [format "%10.${digits}f %10.${digits}f %+7.1f" [lindex [dict get $predicted $key] $index] \
        [lindex [dict get $simulated $key] $index] [lindex [dict get $errors $key] $index]]
}

proc ::cover::place {key index stages} {
    if {[string match *tap? $key]} {
        return "tap [string index $key end] mid $index"
    }
    return "coarse $index tap [expr {$stages - $index}]"
}

proc ::cover::report {corner shape predicted simulated} {
    set stages [dict get $shape stages]
    set errors [compare $predicted $simulated]
    set head [format "%10s %10s %7s" predicted simulated err%]
    set lines [list "Cover comparison at $corner (ps, error in percent of simulated)" ""]

    # Mid steps, fine ranges and fine over mid
    foreach tap {0 1} {
        lappend lines "Tap $tap (coarse [expr {$stages - $tap}]), fine zero: T(m) - T(m + 1), fine range at m, ratio" \
            [format "%4s  %-29s  %-29s  %-29s" mid "mid step" "fine range" "fine over mid"] \
            [format "%4s  %s  %s  %s" "" $head $head $head]
        set count [llength [dict get $predicted mid_steps_tap$tap]]
        for {set mid 0} {$mid < $count} {incr mid} {
            lappend lines [format "%4d  %s  %s  %s" $mid \
                [cells $predicted $simulated $errors mid_steps_tap$tap $mid] \
                [cells $predicted $simulated $errors fine_ranges_tap$tap $mid] \
                [cells $predicted $simulated $errors fine_over_mid_tap$tap $mid]]
        }
        lappend lines ""
    }

    # Tap steps, mid ranges and mid over tap
    lappend lines "Mid and fine zero: T(c) - T(c + 1), mid range at c, ratio" \
        [format "%6s %3s  %-29s  %-29s  %-29s" coarse tap "tap step" "mid range" "mid over tap"] \
        [format "%6s %3s  %s  %s  %s" "" "" $head $head $head]
    for {set coarse 0} {$coarse < [llength [dict get $predicted tap_steps]]} {incr coarse} {
        lappend lines [format "%6d %3d  %s  %s  %s" $coarse [expr {$stages - $coarse}] \
            [cells $predicted $simulated $errors tap_steps $coarse] \
            [cells $predicted $simulated $errors mid_ranges $coarse] \
            [cells $predicted $simulated $errors mid_over_tap $coarse]]
    }
    lappend lines ""

    # Worst error of each kind
    variable keys
    lappend lines "Worst error of each kind" [format "%-20s %-20s %s" kind at $head]
    foreach key $keys {
        set index [worst [dict get $errors $key]]
        lappend lines [format "%-20s %-20s %s" $key [place $key $index $stages] \
            [cells $predicted $simulated $errors $key $index]]
    }
    lappend lines ""

    # Least ratios, as the coverage rows take them
    lappend lines "Least ratio of each row" \
        [format "%-14s %-20s %10s   %-20s %10s" row "predicted at" predicted "simulated at" simulated]
    foreach row {fine_over_mid mid_over_tap} parts {{fine_over_mid_tap0 fine_over_mid_tap1} {mid_over_tap}} {
        set found {}
        foreach rows [list $predicted $simulated] {
            set values {}
            set places {}
            foreach key $parts {
                set index 0
                foreach value [dict get $rows $key] {
                    lappend values $value
                    lappend places [place $key $index $stages]
                    incr index
                }
            }
            set index [least $values]
            lappend found [lindex $places $index] [lindex $values $index]
        }
        lassign $found predicted_at predicted_value simulated_at simulated_value
        lappend lines [format "%-14s %-20s %10.4f   %-20s %10.4f" $row $predicted_at $predicted_value \
            $simulated_at $simulated_value]
    }
    return [join $lines \n]
}

proc ::cover::main {words} {
    if {[llength $words] != 4} {
        error "usage: cover_compare.tcl PREDICTION CORNER STEPS LOG"
    }
    lassign $words prediction corner steps_path log_path
    if {![file isfile $prediction]} {
        error "cover_compare: no prediction file $prediction"
    }
    set predicted [::model::read_coverage $prediction $corner]
    set description [read_description $steps_path]
    set text [read_file $log_path "cover log"]
    lassign [simulated_periods $description $text] measured ratios
    set shape [dict get $description shape]
    return [report $corner $shape $predicted [simulated $shape $measured $ratios]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {::cover::main $argv} message]} {
        puts stderr $message
        exit [expr {[string match usage:* $message] ? 2 : 1}]
    }
    puts $message
}
