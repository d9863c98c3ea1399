# ============================================================================
# wires.tcl  Wiring capacitance from the Magic test structure
# ============================================================================

namespace eval ::wires {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable layers    {metal1 metal2 metal3}
    variable settings  {isolated neighbours}
    variable keys      {width_um space_um length_um cap_ff}
    variable folder    {build char run wire}

    # Value of each SPICE scale suffix in fF
    variable suffixes {a 1e-3 f 1.0 p 1e3 n 1e6 u 1e9 m 1e12}
}

# ----------------------------------------------------------------------------
# Magic run
# ----------------------------------------------------------------------------

proc ::wires::magic_rc {} {
    if {![info exists ::env(PDK_ROOT)] || $::env(PDK_ROOT) eq ""} {
        error "wires: PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech magic ihp-sg13g2.magicrc]
    if {![file isfile $path]} {
        error "wires: no Magic rc file of ihp-sg13g2 under PDK_ROOT ($path)"
    }
    return $path
}

proc ::wires::drain {channel} {
    variable output
    variable done
    append output($channel) [::read $channel]
    if {[eof $channel]} {
        set done($channel) eof
    }
}

# Starts Magic on the structure in FOLDER and waits for it
proc ::wires::run {folder rules} {
    variable root
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "wires: magic is not on PATH"
    }
    set rc [magic_rc]
    set script [file join $root cells wire_test.tcl]
    set log [file join $folder magic.log]
    set status [catch {
        exec env WIRE_FOLDER=[file normalize $folder] WIRE_RULES=$rules \
            {*}$magic -dnull -noconsole -rcfile $rc $script << "" >& $log
    } message]
    if {$status} {
        set reason $message
        set text [expr {[file isfile $log] ? [slurp $log] : ""}]
        foreach line [split $text \n] {
            if {[string match "wire_test: *" $line]} {
                set reason [string range $line [string length "wire_test: "] end]
            }
        }
        error "wires: magic failed on the wire structure ($reason); see $log"
    }
    return $log
}

# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

# A SPICE value such as 0.86039f or 250a, in fF
proc ::wires::femtofarads {value} {
    variable suffixes
    if {![regexp {^([0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?)([a-z]?)$} $value -> number suffix]} {
        error "wires: capacitance '$value' is not a number"
    }
    if {$suffix eq ""} {
        return [expr {$number * 1e15}]
    }
    if {![dict exists $suffixes $suffix]} {
        error "wires: capacitance '$value' has an unknown scale"
    }
    return [expr {$number * [dict get $suffixes $suffix]}]
}

# A positive number, or an error naming the key
proc ::wires::positive {path key value} {
    if {![regexp {^[0-9]*\.?[0-9]+(?:[eE][-+]?[0-9]+)?$} $value] || $value <= 0} {
        error "wires: $key '$value' in $path is not a positive number"
    }
    return $value
}

# Total capacitance of every net to all others and to substrate, in fF,
# from the text of the ext2spice netlist
proc ::wires::capacitances {text {source netlist}} {
    set totals {}
    foreach line [split $text \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*" || [string tolower $line] eq ".end"} {
            continue
        }
        if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\$.*)?$} $line -> first second value]} {
            error "wires: unparsed line '$line' in $source"
        }
        if {[catch {femtofarads $value} value]} {
            error "$value in line '$line' of $source"
        }
        foreach net [list $first $second] {
            dict set totals $net [expr {[dict exists $totals $net] ? [dict get $totals $net] + $value : $value}]
        }
    }
    return $totals
}

proc ::wires::slurp {path} {
    set channel [open $path]
    set text [::read $channel]
    close $channel
    return $text
}

# The wires of a run folder with their capacitance
proc ::wires::collect {folder} {
    variable layers
    variable settings
    set list_path [file join $folder wires.list]
    set netlist [file join $folder wire_test.spice]
    if {![file isfile $list_path]} {
        error "wires: Magic wrote no wire list $list_path"
    }
    if {![file isfile $netlist]} {
        error "wires: Magic wrote no netlist $netlist"
    }
    set totals [capacitances [slurp $netlist] $netlist]

    set records {}
    foreach line [split [slurp $list_path] \n] {
        if {[string trim $line] eq ""} {
            continue
        }
        if {[catch {llength $line} count] || $count != 6} {
            error "wires: unparsed line '$line' in $list_path"
        }
        lassign $line net layer setting width space length
        if {$layer ni $layers || $setting ni $settings} {
            error "wires: unknown wire '$line' in $list_path"
        }
        foreach {key value} [list width_um $width length_um $length] {
            positive $list_path $key $value
        }
        if {$setting ne "isolated"} {
            positive $list_path space_um $space
        }
        if {![dict exists $totals $net]} {
            error "wires: wire $net is not in the extraction $netlist"
        }
        set cap [dict get $totals $net]
        if {$cap <= 0} {
            error "wires: wire $net has no capacitance in $netlist"
        }
        lappend records [dict create layer $layer setting $setting width_um $width \
            space_um $space length_um $length cap_ff $cap]
    }
    if {[llength $records] == 0} {
        error "wires: the wire list $list_path is empty"
    }
    return $records
}

# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------

proc ::wires::line {record} {
    dict with record {
        return [format "wire %-6s %-10s width_um %-5s space_um %-5s length_um %-3s cap_ff %.4f" \
            $layer $setting $width_um [list $space_um] $length_um $cap_ff]
    }
}

# Written beside the result and renamed onto it, so that a failed write
# leaves no result
proc ::wires::write {path records} {
    set rule "# [string repeat = 76]"
    set partial $path.partial
    file mkdir [file dirname $path]
    set text [list $rule \
        "# [file tail $path]  Wire capacitance extracted by Magic, from ::wires::measure" \
        $rule ""]
    foreach record $records {
        lappend text [line $record]
    }
    set channel [open $partial w]
    if {[catch {puts $channel [join $text \n]; close $channel} message]} {
        catch {close $channel}
        file delete -force $partial
        error "wires: cannot write $path ($message)"
    }
    file rename -force $partial $path
    return $path
}

proc ::wires::measure {result {run_folder {}} {rules {}}} {
    variable root
    variable folder
    if {$run_folder eq ""} {
        set run_folder [file join $root {*}$folder]
    }
    file delete -force $result $result.partial
    file mkdir $run_folder
    foreach name {wire_test.mag wire_test.ext wire_test.spice wires.list magic.log} {
        file delete -force [file join $run_folder $name]
    }
    run $run_folder $rules
    return [write $result [collect $run_folder]]
}

proc ::wires::read {path} {
    variable layers
    variable settings
    variable keys
    if {![file isfile $path]} {
        error "wires: no result file $path"
    }
    set records {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }
        if {[catch {llength $line} count] || [lindex $line 0] ne "wire" || $count % 2 != 1} {
            error "wires: unparsed line '$line' in $path"
        }
        lassign [lrange $line 1 2] layer setting
        if {$layer ni $layers} {
            error "wires: unknown layer '$layer' in $path"
        }
        if {$setting ni $settings} {
            error "wires: unknown setting '$setting' in $path"
        }
        set values [lrange $line 3 end]
        foreach key [dict keys $values] {
            if {$key ni $keys} {
                error "wires: unknown key '$key' in $path"
            }
        }
        if {[dict size $values] != [llength $values] / 2} {
            error "wires: repeated key in line '$line' of $path"
        }
        foreach key $keys {
            if {![dict exists $values $key]} {
                error "wires: missing key '$key' in line '$line' of $path"
            }
        }

        set space [dict get $values space_um]
        if {$setting eq "isolated" && $space ne ""} {
            error "wires: isolated wire with space_um '$space' in $path"
        }
        if {$setting ne "isolated"} {
            positive $path space_um $space
        }
        lappend records [dict create layer $layer setting $setting \
            width_um [positive $path width_um [dict get $values width_um]] space_um $space \
            length_um [positive $path length_um [dict get $values length_um]] \
            cap_ff [positive $path cap_ff [dict get $values cap_ff]]]
    }
    if {[llength $records] == 0} {
        error "wires: $path holds no wires"
    }
    return $records
}
