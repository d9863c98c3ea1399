# ============================================================================
# spec.tcl  Readers of the specification, corners and limits
# ============================================================================

namespace eval ::spec {
    # Keys of dco.spec, every one required
    variable text_keys   {kit devices}
    variable number_keys {
        vdd_nominal_v vdd_min_v vdd_max_v
        f_lowest_max_mhz f_highest_min_mhz
        fine_step_min_ps fine_step_max_ps
        fine_monotonic_min_ps fine_monotonic_samples
        cover_ratio_min
        supply_current_max_ma supply_current_freq_min_mhz supply_current_freq_max_mhz
        area_max_um2
        predicted_error_max_pct
    }
    variable whole_keys  {fine_monotonic_samples}

    # Keys of one corner, every one required
    variable corner_keys {process vdd temp locked}
    variable processes   {tt ss ff}

    # Corners collected while a corner file runs
    variable collected {}
}

proc ::spec::slurp {path} {
    if {![file isfile $path]} {
        error "spec: $path: no such file"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

# Numbered lines of a file, blank lines and comment lines left out
proc ::spec::content {path} {
    set lines {}
    set number 0
    foreach line [split [slurp $path] \n] {
        incr number
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $number $line
        }
    }
    return $lines
}

# ----------------------------------------------------------------------------
# Specification
# ----------------------------------------------------------------------------

proc ::spec::read_spec {path} {
    variable text_keys
    variable number_keys
    variable whole_keys
    set found {}
    foreach {number line} [content $path] {
        if {![string is list $line] || [llength $line] != 2} {
            error "spec: $path line $number: '$line' is not one key and one value"
        }
        lassign $line key value
        if {$key ni $text_keys && $key ni $number_keys} {
            error "spec: $path line $number: unknown key '$key'"
        }
        if {[dict exists $found $key]} {
            error "spec: $path line $number: key '$key' is given twice"
        }
        if {$key in $number_keys && ![string is double -strict $value]} {
            error "spec: $path line $number: $key is '$value', not a number"
        }
        if {$key in $whole_keys && (![string is integer -strict $value] || $value < 1)} {
            error "spec: $path line $number: $key is '$value', not a whole number of 1 or more"
        }
        dict set found $key $value
    }

    set spec {}
    foreach key [concat $text_keys $number_keys] {
        if {![dict exists $found $key]} {
            error "spec: $path: missing key '$key'"
        }
        dict set spec $key [dict get $found $key]
    }
    return $spec
}

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Called as the command corner from inside the corner file
proc ::spec::corner {name args} {
    variable corner_keys
    variable processes
    variable collected
    if {![regexp {^\w+$} $name]} {
        error "corner name '$name' is not a single word"
    }
    if {[dict exists $collected $name]} {
        error "corner $name is given twice"
    }
    if {[llength $args] % 2 != 0} {
        error "corner $name has a key without a value"
    }
    if {[dict size $args] * 2 != [llength $args]} {
        error "corner $name gives a key twice"
    }
    foreach key [dict keys $args] {
        if {$key ni $corner_keys} {
            error "corner $name has an unknown key '$key'"
        }
    }
    foreach key $corner_keys {
        if {![dict exists $args $key]} {
            error "corner $name is missing key '$key'"
        }
    }
    set process [dict get $args process]
    set vdd     [dict get $args vdd]
    set temp    [dict get $args temp]
    set locked  [dict get $args locked]
    if {$process ni $processes} {
        error "corner $name has unknown process '$process'; known are [join $processes {, }]"
    }
    foreach key {vdd temp} {
        if {![string is double -strict [set $key]]} {
            error "corner $name $key is '[set $key]', not a number"
        }
    }
    if {$locked ni {yes no}} {
        error "corner $name locked is '$locked', not yes or no"
    }
    dict set collected $name [dict create process $process vdd $vdd temp $temp \
        locked [expr {$locked eq "yes"}]]
    return
}

# Section names defined by .LIB lines of a model library
proc ::spec::sections {path} {
    set found {}
    foreach line [split [slurp $path] \n] {
        if {[regexp -nocase {^\s*\.lib\s+(\S+)\s*$} $line -> section]} {
            lappend found [string tolower $section]
        }
    }
    return $found
}

proc ::spec::read_corners {path kit} {
    variable collected
    set text [slurp $path]
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "spec: $path: PDK_ROOT is not set, so kit '$kit' has no model library"
    }
    set library [file join $::env(PDK_ROOT) $kit libs.tech ngspice models cornerMOSlv.lib]
    if {![file isfile $library]} {
        error "spec: $path: kit '$kit' has no model library $library"
    }
    set sections [sections $library]

    # The file runs in a safe interpreter that has no command but corner.
    # Global commands are hidden and the namespaces deleted, because their
    # commands (::tcl::string::map and the like) stay callable otherwise.
    set interpreter [interp create -safe]
    set spaces [$interpreter eval {namespace children ::}]
    foreach command [$interpreter eval {info commands}] {
        $interpreter hide $command
    }
    interp invokehidden $interpreter namespace delete {*}$spaces
    $interpreter alias corner ::spec::corner

    # One complete command at a time, so a refusal names its line
    set collected {}
    set command ""
    set number 0
    set status 0
    foreach line [split $text \n] {
        incr number
        if {$command eq ""} {
            set start $number
        }
        append command $line \n
        if {![info complete $command]} {
            continue
        }
        set status [catch {$interpreter eval $command} message]
        if {$status} {
            break
        }
        set command ""
    }
    interp delete $interpreter
    set corners $collected
    set collected {}
    if {$status} {
        error "spec: $path line $start: $message"
    }
    if {$command ne ""} {
        error "spec: $path line $start: the command is not complete"
    }
    if {[dict size $corners] == 0} {
        error "spec: $path: no corners"
    }

    # Model section of each process
    dict for {name corner} $corners {
        set section mos_[dict get $corner process]
        if {$section ni $sections} {
            error "spec: $path: corner $name needs section $section, which $library does not define"
        }
        dict set corners $name section $section
        dict set corners $name library $library
    }
    return $corners
}

# ----------------------------------------------------------------------------
# Specification with its corners
# ----------------------------------------------------------------------------

proc ::spec::load {spec_path corners_path} {
    set spec [read_spec $spec_path]
    set corners [read_corners $corners_path [dict get $spec kit]]

    set low [dict get $spec vdd_min_v]
    set high [dict get $spec vdd_max_v]
    dict for {name corner} $corners {
        set vdd [dict get $corner vdd]
        if {$vdd < $low || $vdd > $high} {
            error "spec: $corners_path: corner $name vdd $vdd V is outside the supply range $low to $high V of $spec_path"
        }
    }

    set nominal [dict get $spec vdd_nominal_v]
    if {![dict exists $corners tt] || ![dict get $corners tt locked]} {
        error "spec: $corners_path: no locked corner tt to hold the nominal supply of $spec_path"
    }
    if {[dict get $corners tt vdd] != $nominal} {
        error "spec: $spec_path: vdd_nominal_v is $nominal V, but corner tt of $corners_path is at [dict get $corners tt vdd] V"
    }
    return [dict create spec $spec corners $corners]
}

# ----------------------------------------------------------------------------
# Limits file
# ----------------------------------------------------------------------------
# A subset of TOML: comments, key = value with a basic string, a number, a
# boolean or a one-line array of basic strings, and the array tables
# [[corner]] and [[spec]]. Escapes and every other form are refused.

proc ::spec::toml_value {text} {
    if {[regexp {^"([^"\\]*)"\s*(?:#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^(true|false)\s*(?:#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^([+-]?[0-9]+(?:\.[0-9]+)?(?:[eE][+-]?[0-9]+)?)\s*(?:#.*)?$} $text -> value]} {
        return $value
    }
    if {[regexp {^\[(.*)\]\s*(?:#.*)?$} $text -> rest]} {
        set items {}
        set rest [string trim $rest]
        while {$rest ne ""} {
            if {![regexp {^"([^"\\]*)"\s*(?:,\s*(.*)|$)} $rest -> item rest]} {
                error "array '$text' is not a list of basic strings"
            }
            lappend items $item
        }
        return $items
    }
    error "value '$text' is not a string, number, boolean or array of strings"
}

proc ::spec::read_limits {path} {
    set result [dict create top {} corner {} spec {}]
    set table top
    set current {}
    foreach {number line} [content $path] {

        # Array table
        if {[regexp {^\[\[\s*(\w+)\s*\]\]\s*(?:#.*)?$} $line -> name]} {
            if {$name ni {corner spec}} {
                error "spec: $path line $number: unknown table \[\[$name\]\]"
            }
            if {$table eq "top"} {
                dict set result top $current
            } else {
                dict lappend result $table $current
            }
            set table $name
            set current {}
            continue
        }

        # Key and value
        if {![regexp {^([A-Za-z0-9_-]+)\s*=\s*(.*)$} $line -> key text]} {
            error "spec: $path line $number: cannot parse '$line'"
        }
        if {[catch {toml_value $text} value]} {
            error "spec: $path line $number: $key: $value"
        }
        if {[dict exists $current $key]} {
            error "spec: $path line $number: key '$key' is given twice in one table"
        }
        dict set current $key $value
    }
    if {$table eq "top"} {
        dict set result top $current
    } else {
        dict lappend result $table $current
    }
    return $result
}
