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

# ============================================================================
# Top cell wiring, fitted to the extraction of the block
# ============================================================================

namespace eval ::wires {
    variable classes {control spine input output core ring}
    variable metals  {m2 m3 m4}
    variable loop    {fine r_0 mid mid_b mid_c}
    variable cells_folder {build wiring}

    # Fewest nets with wire on a layer that give that layer a coefficient
    variable layer_nets 3

    # Smallest determinant of the normal matrix, scaled to a unit diagonal,
    # that takes a fit per layer. It is 1 for unrelated layers and 0 where
    # every net has the same mix of layers, which leaves the split between
    # them to the noise of the extraction.
    variable posed 0.01
}

# ----------------------------------------------------------------------------
# Drawn lengths
# ----------------------------------------------------------------------------

# Lines of a file of records, comments and blank lines left out
proc ::wires::content {path what} {
    if {![file isfile $path]} {
        error "wires: no $what $path"
    }
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line ne "" && [string index $line 0] ne "#"} {
            lappend lines $line
        }
    }
    return $lines
}

proc ::wires::length {path value line} {
    if {![regexp {^[0-9]*\.?[0-9]+$} $value]} {
        error "wires: length '$value' in line '$line' of $path is not a number"
    }
    return $value
}

# Block size, nets with their class and lengths, and the pins of the placed
# cells, from the wires.tcl that bin/temring layout writes
proc ::wires::drawn {path} {
    variable classes
    variable metals
    set block {}
    set nets {}
    set pins {}
    set seen {}
    foreach line [content $path "wire lengths file"] {
        if {[catch {llength $line} count]} {
            error "wires: unparsed line '$line' in $path"
        }
        switch -- [lindex $line 0] {
            block {
                if {$count != 5 || [lindex $line 1] ne "width_um" || [lindex $line 3] ne "height_um"
                        || [dict size $block]} {
                    error "wires: unparsed line '$line' in $path"
                }
                dict set block width_um [length $path [lindex $line 2] $line]
                dict set block height_um [length $path [lindex $line 4] $line]
            }
            net {
                set drawn [lrange $line 4 end]
                if {$count != 4 + 2 * [llength $metals] || [lindex $line 2] ne "class"
                        || [dict keys $drawn] ne $metals} {
                    error "wires: unparsed line '$line' in $path"
                }
                lassign $line - net - class
                if {$class ni $classes} {
                    error "wires: unknown class '$class' in line '$line' of $path"
                }
                if {[dict exists $nets $net]} {
                    error "wires: net $net is given twice in $path"
                }
                set lengths {}
                foreach metal $metals {
                    dict set lengths $metal [length $path [dict get $drawn $metal] $line]
                }
                dict set nets $net [dict create class $class lengths $lengths]
            }
            pin {
                if {$count != 5} {
                    error "wires: unparsed line '$line' in $path"
                }
                lassign $line - net instance cell port
                if {[dict exists $seen "$instance $port"]} {
                    error "wires: port $port of $instance is given twice in $path"
                }
                dict set seen "$instance $port" 1
                lappend pins [dict create net $net instance $instance cell $cell port $port]
            }
            default {
                error "wires: unparsed line '$line' in $path"
            }
        }
    }
    if {[dict size $nets] == 0} {
        error "wires: $path holds no nets"
    }
    if {[llength $pins] == 0} {
        error "wires: $path holds no pins"
    }
    return [dict create block $block nets $nets pins $pins]
}

# Layout cells named by the pins, in order of first use
proc ::wires::pin_cells {pins} {
    set cells {}
    foreach pin $pins {
        set cell [dict get $pin cell]
        if {$cell ni $cells} {
            lappend cells $cell
        }
    }
    return $cells
}

# ----------------------------------------------------------------------------
# Netlists with capacitors
# ----------------------------------------------------------------------------

# Capacitors and node names of an ext2spice netlist. Device and subcircuit
# lines only give node names, and any other line fails.
proc ::wires::netlist {path} {
    if {![file isfile $path]} {
        error "wires: no netlist $path"
    }

    # Continuation lines
    set lines {}
    foreach line [split [slurp $path] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+" && [llength $lines]} {
            lset lines end "[lindex $lines end] [string range $line 1 end]"
        } else {
            lappend lines $line
        }
    }

    set capacitors {}
    set nodes {}
    foreach line $lines {
        set words [regexp -all -inline {\S+} $line]
        set first [string tolower [lindex $words 0]]
        if {$first eq ".subckt"} {
            foreach node [lrange $words 2 end] {
                dict set nodes $node 1
            }
            continue
        }
        if {$first in {.ends .end}} {
            continue
        }
        switch -- [string index $first 0] {
            c {
                if {![regexp {^[Cc]\S*\s+(\S+)\s+(\S+)\s+(\S+)(?:\s+\$.*)?$} $line -> one other value]} {
                    error "wires: unparsed capacitor '$line' in $path"
                }
                if {[catch {femtofarads $value} farads]} {
                    error "$farads in line '$line' of $path"
                }
                lappend capacitors [list $one $other $farads]
                dict set nodes $one 1
                dict set nodes $other 1
            }
            x - m {
                # Nodes run up to the model, the last word ahead of the
                # first parameter
                set end [lsearch -glob $words *=*]
                set end [expr {$end < 0 ? [llength $words] - 2 : $end - 2}]
                foreach node [lrange $words 1 $end] {
                    dict set nodes $node 1
                }
            }
            default {
                error "wires: unparsed line '$line' in $path"
            }
        }
    }
    return [dict create capacitors $capacitors nodes $nodes]
}

# Sum of every capacitor on each node in fF. A capacitor between two nodes
# counts for both, and one from a node to itself counts once.
proc ::wires::node_totals {capacitors} {
    set totals {}
    foreach capacitor $capacitors {
        lassign $capacitor one other farads
        foreach node [lsort -unique [list $one $other]] {
            if {[dict exists $totals $node]} {
                dict set totals $node [expr {[dict get $totals $node] + $farads}]
            } else {
                dict set totals $node $farads
            }
        }
    }
    return $totals
}

# Sum of the capacitors that touch any of NODES, each counted once
proc ::wires::touching {capacitors nodes} {
    set sum 0.0
    foreach capacitor $capacitors {
        lassign $capacitor one other farads
        if {$one in $nodes || $other in $nodes} {
            set sum [expr {$sum + $farads}]
        }
    }
    return $sum
}

# ----------------------------------------------------------------------------
# In-cell capacitance
# ----------------------------------------------------------------------------

proc ::wires::cell_script {gds cells folder} {
    set rule "# [string repeat = 76]"
    set lines [list $rule "# cells.tcl  Placed cells extracted one at a time" \
        "# Written by ::wires::extract_cells; do not edit." $rule "" \
        "drc off" "crashbackups stop" "" "if {\[catch {" \
        "    gds read [list $gds]" \
        "    foreach cell [list $cells] {" \
        "        if {\[cellname list exists \$cell\] eq 0} {" \
        "            error \"no cell \$cell in [list $gds]\"" \
        "        }" \
        "    }" "" \
        "    # Magic writes the .ext files and netlists to the working folder" \
        "    cd [list $folder]" \
        "    foreach cell [list $cells] {" \
        "        load \$cell -silent" \
        "        select top cell" \
        "        extract do local" \
        "        extract all" \
        "        ext2spice lvs" \
        "        ext2spice hierarchy off" \
        "        ext2spice subcircuit top on" \
        "        ext2spice cthresh 0" \
        "        ext2spice -o \$cell.spice" \
        "    }" \
        "} message\]} {" \
        "    puts \"wiring: \$message\"" \
        "    quit -noprompt" \
        "}" "puts \"wiring: finished\"" "quit -noprompt"]
    return [join $lines \n]
}

# Extracts every cell alone from GDS into FOLDER, with the settings of
# signoff extract, and gives each cell's netlist
proc ::wires::extract_cells {gds cells folder} {
    set magic [auto_execok magic]
    if {$magic eq ""} {
        error "wires: magic is not on PATH"
    }
    set rc [magic_rc]
    if {![file isfile $gds]} {
        error "wires: no layout $gds"
    }
    if {[llength $cells] == 0} {
        error "wires: no cells to extract"
    }
    file mkdir $folder
    foreach path [glob -nocomplain -directory $folder *.ext *.spice cells.tcl magic.log] {
        file delete -force $path
    }
    set script [file join $folder cells.tcl]
    set channel [open $script w]
    puts $channel [cell_script $gds $cells $folder]
    close $channel

    set log [file join $folder magic.log]
    set status [catch {exec {*}$magic -dnull -noconsole -rcfile $rc $script << "" >& $log} message]
    set text [expr {[file isfile $log] ? [slurp $log] : ""}]
    set reason [expr {$status ? $message : "no end of script"}]
    set finished 0
    foreach line [split $text \n] {
        if {$line eq "wiring: finished"} {
            set finished 1
        } elseif {[string match "wiring: *" $line]} {
            set reason [string range $line [string length "wiring: "] end]
        }
    }
    if {$status || !$finished} {
        error "wires: magic failed on the cells of $gds ($reason); see $log"
    }

    set netlists {}
    foreach cell $cells {
        set path [file join $folder $cell.spice]
        if {![file isfile $path]} {
            error "wires: Magic wrote no netlist of $cell; see $log"
        }
        dict set netlists $cell $path
    }
    return $netlists
}

# In-cell capacitance of every net in fF, summed over its pins, from the
# netlist of each cell
proc ::wires::in_cell {pins netlists} {
    set parsed {}
    dict for {cell path} $netlists {
        set netlist [netlist $path]
        dict set parsed $cell [dict create nodes [dict get $netlist nodes] \
            totals [node_totals [dict get $netlist capacitors]]]
    }
    set nets {}
    foreach pin $pins {
        dict with pin {
            if {![dict exists $parsed $cell]} {
                error "wires: no netlist of cell $cell"
            }
            if {![dict exists $parsed $cell nodes $port]} {
                error "wires: cell $cell has no port $port (pin of $instance on $net)"
            }
            set own [expr {[dict exists $parsed $cell totals $port]
                ? [dict get $parsed $cell totals $port] : 0.0}]
            if {[dict exists $nets $net]} {
                set own [expr {[dict get $nets $net] + $own}]
            }
            dict set nets $net $own
        }
    }
    return $nets
}

# ----------------------------------------------------------------------------
# Fit per class
# ----------------------------------------------------------------------------

# Solution of the square system MATRIX x = VECTOR by elimination with
# partial pivoting
proc ::wires::solve {matrix vector} {
    set size [llength $vector]
    for {set row 0} {$row < $size} {incr row} {
        lset matrix $row [concat [lindex $matrix $row] [lindex $vector $row]]
    }
    for {set column 0} {$column < $size} {incr column} {
        set pivot $column
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            if {abs([lindex $matrix $row $column]) > abs([lindex $matrix $pivot $column])} {
                set pivot $row
            }
        }
        if {[lindex $matrix $pivot $column] == 0} {
            error "wires: singular system"
        }
        set swap [lindex $matrix $pivot]
        lset matrix $pivot [lindex $matrix $column]
        lset matrix $column $swap
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $matrix $row $column] / [lindex $matrix $column $column]}]
            for {set index $column} {$index <= $size} {incr index} {
                lset matrix $row $index [expr {[lindex $matrix $row $index]
                    - $factor * [lindex $matrix $column $index]}]
            }
        }
    }
    set solution [lrepeat $size 0.0]
    for {set row [expr {$size - 1}]} {$row >= 0} {incr row -1} {
        set sum [lindex $matrix $row $size]
        for {set index [expr {$row + 1}]} {$index < $size} {incr index} {
            set sum [expr {$sum - [lindex $matrix $row $index] * [lindex $solution $index]}]
        }
        lset solution $row [expr {$sum / [lindex $matrix $row $row]}]
    }
    return $solution
}

# Determinant of the normal matrix scaled to a unit diagonal
proc ::wires::posedness {gram} {
    set size [llength $gram]
    set scaled {}
    for {set row 0} {$row < $size} {incr row} {
        set line {}
        for {set column 0} {$column < $size} {incr column} {
            lappend line [expr {[lindex $gram $row $column]
                / sqrt([lindex $gram $row $row] * [lindex $gram $column $column])}]
        }
        lappend scaled $line
    }
    set determinant 1.0
    for {set column 0} {$column < $size} {incr column} {
        set pivot [lindex $scaled $column $column]
        if {$pivot <= 0} {
            return 0.0
        }
        set determinant [expr {$determinant * $pivot}]
        for {set row [expr {$column + 1}]} {$row < $size} {incr row} {
            set factor [expr {[lindex $scaled $row $column] / $pivot}]
            for {set index $column} {$index < $size} {incr index} {
                lset scaled $row $index [expr {[lindex $scaled $row $index]
                    - $factor * [lindex $scaled $column $index]}]
            }
        }
    }
    return $determinant
}

proc ::wires::coefficient {class metal value} {
    if {![string is double -strict $value] || [catch {expr {abs($value) <= 1e300}} finite] || !$finite} {
        error "wires: fitted $metal coefficient of class $class is not finite"
    }
    if {$value < 0} {
        error [format "wires: fitted %s coefficient of class %s is negative (%.4g fF/um)" \
            $metal $class $value]
    }
    return $value
}

# Least-squares fit of the wiring of one class against its drawn lengths.
# RECORDS holds dicts with lengths and wiring_ff.
proc ::wires::fit_class {class records} {
    variable metals
    variable layer_nets
    variable posed

    # Layers in use
    set total 0.0
    set used {}
    foreach metal $metals {
        set count 0
        foreach record $records {
            set value [dict get $record lengths $metal]
            set total [expr {$total + $value}]
            if {$value > 0} {
                incr count
            }
        }
        if {$count} {
            dict set used $metal $count
        }
    }
    if {$total <= 0} {
        error "wires: class $class has no drawn length"
    }

    # One coefficient over all layers
    set length_sum 0.0
    set product_sum 0.0
    foreach record $records {
        set length [tcl::mathop::+ {*}[dict values [dict get $record lengths]]]
        set length_sum [expr {$length_sum + $length * $length}]
        set product_sum [expr {$product_sum + $length * [dict get $record wiring_ff]}]
    }
    set lumped [coefficient $class all [expr {$product_sum / $length_sum}]]
    set result [dict create fit lumped nets [llength $records] pin 0.0]
    foreach metal $metals {
        dict set result $metal $lumped
    }
    set simple [pin_form $class $records $result]

    # One coefficient per layer where every layer in use has enough nets
    set fitted [dict keys $used]
    if {[llength $fitted] < 2 || [llength $records] <= [llength $fitted]} {
        return $simple
    }
    foreach metal $fitted {
        if {[dict get $used $metal] < $layer_nets} {
            return $simple
        }
    }
    set gram {}
    set moments {}
    foreach row $fitted {
        set line {}
        set moment 0.0
        foreach column $fitted {
            set sum 0.0
            foreach record $records {
                set sum [expr {$sum + [dict get $record lengths $row] * [dict get $record lengths $column]}]
            }
            lappend line $sum
        }
        foreach record $records {
            set moment [expr {$moment + [dict get $record lengths $row] * [dict get $record wiring_ff]}]
        }
        lappend gram $line
        lappend moments $moment
    }
    if {[posedness $gram] < $posed} {
        return $simple
    }

    # A negative layer coefficient trades one layer against another within
    # the noise of a few nets, so the class falls back to the simpler form
    set solution [solve $gram $moments]
    foreach value $solution {
        if {![string is double -strict $value] || $value < 0} {
            return $simple
        }
    }
    dict set result fit layers
    foreach metal $fitted value $solution {
        dict set result $metal [coefficient $class $metal $value]
    }

    # Of the per-layer and the per-pin form, the one that fits better
    if {[dict get $simple fit] eq "pins" && [residual $simple $records] < [residual $result $records]} {
        return $simple
    }
    return $result
}

# Sum of squared misses of a class's coefficients over its records
proc ::wires::residual {coefficients records} {
    set sum 0.0
    foreach record $records {
        set pins [expr {[dict exists $record pins] ? [dict get $record pins] : 0}]
        set model [expr {[dict get $coefficients pin] * $pins}]
        foreach metal {m2 m3 m4} {
            set model [expr {$model + [dict get $coefficients $metal] * [dict get $record lengths $metal]}]
        }
        set sum [expr {$sum + ($model - [dict get $record wiring_ff]) ** 2}]
    }
    return $sum
}

# One capacitance per pin and one per um over all layers, for a class of at
# least three nets. The pin term holds the via stack and landing of each
# pin, which dominate the short nets of the core row. RESULT, the single
# coefficient, is kept where the pair is ill posed or goes negative.
proc ::wires::pin_form {class records result} {
    variable layer_nets
    variable posed
    if {[llength $records] < $layer_nets} {
        return $result
    }
    set gram {{0.0 0.0} {0.0 0.0}}
    set moments {0.0 0.0}
    foreach record $records {
        if {![dict exists $record pins]} {
            return $result
        }
        set row [list [dict get $record pins] [tcl::mathop::+ {*}[dict values [dict get $record lengths]]]]
        foreach one {0 1} {
            foreach other {0 1} {
                lset gram $one $other [expr {[lindex $gram $one $other] + [lindex $row $one] * [lindex $row $other]}]
            }
            lset moments $one [expr {[lindex $moments $one] + [lindex $row $one] * [dict get $record wiring_ff]}]
        }
    }
    if {[lindex $gram 0 0] <= 0 || [lindex $gram 1 1] <= 0 || [posedness $gram] < $posed} {
        return $result
    }
    lassign [solve $gram $moments] pin length
    if {$pin < 0 || $length < 0} {
        return $result
    }
    dict set result fit pins
    dict set result pin [coefficient $class pin $pin]
    foreach metal {m2 m3 m4} {
        dict set result $metal [coefficient $class $metal $length]
    }
    return $result
}

# Coefficients of every class in RECORDS (dicts of class, lengths, pins and
# wiring_ff), keyed by class
proc ::wires::fit {records} {
    variable classes
    set groups {}
    foreach record $records {
        if {[dict get $record class] ni $classes} {
            error "wires: unknown class '[dict get $record class]' in the records to fit"
        }
        dict lappend groups [dict get $record class] $record
    }
    set coefficients {}
    foreach class $classes {
        if {[dict exists $groups $class]} {
            dict set coefficients $class [fit_class $class [dict get $groups $class]]
        }
    }
    return $coefficients
}

# Wiring capacitance in fF of a net of CLASS with LENGTHS (m2, m3, m4 in um)
# and PINS pins
proc ::wires::model_wiring {coefficients class lengths {pins 0}} {
    variable metals
    if {![dict exists $coefficients $class]} {
        error "wires: no fitted coefficients for class $class"
    }
    set pin [expr {[dict exists $coefficients $class pin] ? [dict get $coefficients $class pin] : 0.0}]
    if {$pin > 0 && $pins < 1} {
        error "wires: a net of class $class needs its pin count"
    }
    set sum [expr {$pin * $pins}]
    foreach metal $metals {
        if {![dict exists $lengths $metal]} {
            error "wires: no $metal length for a net of class $class"
        }
        set sum [expr {$sum + [dict get $coefficients $class $metal] * [dict get $lengths $metal]}]
    }
    return $sum
}

# Modelled wiring in fF of every net of a wire lengths file
proc ::wires::model_nets {coefficients lengths_path} {
    set drawn [drawn $lengths_path]
    set counts [pin_counts [dict get $drawn pins]]
    set modelled {}
    dict for {net item} [dict get $drawn nets] {
        set pins [expr {[dict exists $counts $net] ? [dict get $counts $net] : 0}]
        dict set modelled $net [model_wiring $coefficients [dict get $item class] [dict get $item lengths] $pins]
    }
    return $modelled
}

# Pins of every net, supplies left out
proc ::wires::pin_counts {pins} {
    set counts {}
    foreach pin $pins {
        dict incr counts [dict get $pin net]
    }
    return $counts
}

# Error of a modelled value against the extracted one, in percent
proc ::wires::error_percent {model extracted} {
    if {$extracted == 0} {
        error "wires: no extracted value to compare with"
    }
    return [expr {100.0 * ($model - $extracted) / abs($extracted)}]
}

proc ::wires::within {model extracted percent} {
    return [expr {abs([error_percent $model $extracted]) <= $percent}]
}

# ----------------------------------------------------------------------------
# Whole run
# ----------------------------------------------------------------------------

proc ::wires::stamp {path} {
    return [clock format [file mtime $path] -format "%Y-%m-%d %H:%M:%S UTC" -gmt 1]
}

# The wiring of every net of the top cell from the drawn lengths, the layout
# and the extraction of the block
proc ::wires::wiring {lengths_path gds spice {folder {}}} {
    variable cells_folder
    if {$folder eq ""} {
        set folder [file join {*}$cells_folder]
    }
    set drawn [drawn $lengths_path]
    foreach path [list $gds $spice] {
        if {![file isfile $path]} {
            error "wires: no file $path"
        }
    }

    # The lengths are written with the layout script, ahead of the GDS, and
    # the extraction comes last. Any other order pairs lengths with a layout
    # they were not drawn from, so it is refused.
    if {[file mtime $lengths_path] > [file mtime $gds]} {
        error "wires: $lengths_path is newer than $gds; make layout first"
    }
    if {[file mtime $gds] > [file mtime $spice]} {
        error "wires: $gds is newer than $spice; make extracted first"
    }

    set pins [dict get $drawn pins]
    set netlists [extract_cells $gds [pin_cells $pins] $folder]
    set own [in_cell $pins $netlists]
    set block [netlist $spice]
    set capacitors [dict get $block capacitors]
    set totals [node_totals $capacitors]

    set counts [pin_counts $pins]
    set records {}
    dict for {net item} [dict get $drawn nets] {
        if {![dict exists $totals $net]} {
            error "wires: net $net is not in the extraction $spice"
        }
        set in_cell [expr {[dict exists $own $net] ? [dict get $own $net] : 0.0}]
        set block_ff [dict get $totals $net]
        lappend records [dict create net $net class [dict get $item class] \
            lengths [dict get $item lengths] pins [expr {[dict exists $counts $net] ? [dict get $counts $net] : 0}] \
            block_ff $block_ff in_cell_ff $in_cell \
            wiring_ff [expr {$block_ff - $in_cell}]]
    }

    set coefficients [fit $records]
    set modelled {}
    foreach record $records {
        dict set record model_ff [model_wiring $coefficients [dict get $record class] [dict get $record lengths] \
            [dict get $record pins]]
        lappend modelled $record
    }
    return [dict create coefficients $coefficients records $modelled capacitors $capacitors \
        block [dict get $drawn block] layout [stamp $gds] lengths_path $lengths_path gds $gds spice $spice]
}

# Block capacitance of NETS together, every capacitor once
proc ::wires::block_sum {result nets} {
    foreach net $nets {
        set found 0
        foreach record [dict get $result records] {
            if {[dict get $record net] eq $net} {
                set found 1
            }
        }
        if {!$found} {
            error "wires: no net $net in the wiring result"
        }
    }
    return [touching [dict get $result capacitors] $nets]
}

# ----------------------------------------------------------------------------
# Wiring file
# ----------------------------------------------------------------------------

proc ::wires::write_wiring {path result} {
    variable metals
    set rule "# [string repeat = 76]"
    set text [list $rule "# [file tail $path]  Wiring capacitance of the top cell per um" \
        "# Written by bin/temring wiring from the extracted block; do not edit." $rule "" \
        "# Layout [dict get $result gds] of [dict get $result layout]" ""]
    dict for {class item} [dict get $result coefficients] {
        set line [format "class %-7s fit %-6s nets %3d pin_ff %.5f" $class [dict get $item fit] [dict get $item nets] \
            [dict get $item pin]]
        foreach metal $metals {
            append line [format " %s_ff_per_um %.5f" $metal [dict get $item $metal]]
        }
        lappend text $line
    }
    lappend text ""
    foreach record [dict get $result records] {
        dict with record {
            set line [format "net %-8s class %-7s pins %3d" $net $class $pins]
            foreach metal $metals {
                append line [format " %s %7.3f" $metal [dict get $lengths $metal]]
            }
            append line [format " in_cell_ff %8.3f wiring_ff %8.3f model_ff %8.3f" \
                $in_cell_ff $wiring_ff $model_ff]
        }
        lappend text $line
    }

    # Renamed onto the result so that a failed write leaves none
    set partial $path.partial
    file mkdir [file dirname $path]
    set channel [open $partial w]
    if {[catch {puts $channel [join $text \n]; close $channel} message]} {
        catch {close $channel}
        file delete -force $partial
        error "wires: cannot write $path ($message)"
    }
    file rename -force $partial $path
    return $path
}

# Coefficients and nets of a wiring file, for the delay model
proc ::wires::read_wiring {path} {
    variable classes
    variable metals
    set coefficients {}
    set nets {}
    foreach line [content $path "wiring file"] {
        if {[catch {llength $line} count] || $count % 2 != 0} {
            error "wires: unparsed line '$line' in $path"
        }
        set kind [lindex $line 0]
        set name [lindex $line 1]
        set values [lrange $line 2 end]
        switch -- $kind {
            class {
                set keys [list fit nets pin_ff {*}[lmap metal $metals {string cat $metal _ff_per_um}]]
                if {[dict keys $values] ne $keys || $name ni $classes
                        || [dict get $values fit] ni {lumped layers pins}
                        || ![string is double -strict [dict get $values pin_ff]]} {
                    error "wires: unparsed line '$line' in $path"
                }
                set item [dict create fit [dict get $values fit] nets [dict get $values nets] \
                    pin [coefficient $name pin [dict get $values pin_ff]]]
                foreach metal $metals {
                    set value [dict get $values ${metal}_ff_per_um]
                    if {![string is double -strict $value]} {
                        error "wires: unparsed line '$line' in $path"
                    }
                    dict set item $metal [coefficient $name $metal $value]
                }
                dict set coefficients $name $item
            }
            net {
                set keys [list class pins {*}$metals in_cell_ff wiring_ff model_ff]
                if {[dict keys $values] ne $keys} {
                    error "wires: unparsed line '$line' in $path"
                }
                foreach key [lrange $keys 1 end] {
                    if {![string is double -strict [dict get $values $key]]} {
                        error "wires: unparsed line '$line' in $path"
                    }
                }
                dict set nets $name $values
            }
            default {
                error "wires: unparsed line '$line' in $path"
            }
        }
    }
    if {[dict size $coefficients] == 0} {
        error "wires: $path holds no class coefficients"
    }
    return [dict create coefficients $coefficients nets $nets]
}
