# ============================================================================
# wires.test  Extracted wiring capacitance of the Magic test structure
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

source [file join [file dirname [file normalize [info script]]] .. lib wires.tcl]

namespace eval ::wires_test {
    variable root   [file dirname [file dirname [file normalize [info script]]]]
    variable folder [file join build test wires]
    variable result [file join build test wires wires.tcl]
    variable records {}
}

cd $::wires_test::root
file mkdir $::wires_test::folder

proc ::wires_test::write_file {path text} {
    file mkdir [file dirname $path]
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
}

proc ::wires_test::find {layer setting length} {
    variable records
    foreach record $records {
        if {[dict get $record layer] eq $layer && [dict get $record setting] eq $setting
                && [dict get $record length_um] == $length} {
            return $record
        }
    }
    error "no $layer $setting wire of $length um in the result"
}

proc ::wires_test::compare {extracted hand} {
    set ratio [expr {$extracted / $hand}]
    if {abs($ratio - 1.0) <= 0.15} {
        return "within 15 percent"
    }
    return [format "extracted %.4f fF, hand %.4f fF" $extracted $hand]
}

# A result file with one metal1 wire and the given replacement for its tail
proc ::wires_test::one_wire {name tail} {
    variable folder
    set path [file join $folder $name.tcl]
    write_file $path "# $name\nwire metal1 isolated width_um 0.16 space_um {} $tail\n"
    return $path
}

# ----------------------------------------------------------------------------
# Extraction of the structure
# ----------------------------------------------------------------------------

test wires-measure-1 {measure writes one line per wire under a banner} -body {
    ::wires::measure $::wires_test::result [file join $::wires_test::folder run]
    set ::wires_test::records [::wires::read $::wires_test::result]
    set channel [open $::wires_test::result]
    set banner [lindex [split [read $channel] \n] 1]
    close $channel
    list [string match "# wires.tcl  *::wires::measure" $banner] [llength $::wires_test::records]
} -result {1 24}

test wires-measure-2 {every wire is drawn at the minimum width and spacing of its layer} -body {
    set seen {}
    foreach record $::wires_test::records {
        dict with record {
            dict set seen "$layer $setting" [list $width_um $space_um]
        }
    }
    set seen
} -result {{metal1 isolated} {0.16 {}} {metal1 neighbours} {0.16 0.18}\
           {metal2 isolated} {0.20 {}} {metal2 neighbours} {0.20 0.21}\
           {metal3 isolated} {0.20 {}} {metal3 neighbours} {0.20 0.21}}

test wires-length-1 {capacitance grows with length on every layer and setting} -body {
    set trends {}
    foreach layer {metal1 metal2 metal3} {
        foreach setting {isolated neighbours} {
            set last 0
            set trend rising
            foreach length {5 10 20 40} {
                set cap [dict get [::wires_test::find $layer $setting $length] cap_ff]
                if {$cap <= $last} {
                    set trend "not rising at $length um"
                }
                set last $cap
            }
            lappend trends "$layer $setting $trend"
        }
    }
    set trends
} -result {{metal1 isolated rising} {metal1 neighbours rising}\
           {metal2 isolated rising} {metal2 neighbours rising}\
           {metal3 isolated rising} {metal3 neighbours rising}}

test wires-neighbours-1 {a grounded neighbour pair raises the capacitance of every wire} -body {
    set raised {}
    foreach layer {metal1 metal2 metal3} {
        foreach length {5 10 20 40} {
            set alone [dict get [::wires_test::find $layer isolated $length] cap_ff]
            set flanked [dict get [::wires_test::find $layer neighbours $length] cap_ff]
            if {$flanked <= $alone} {
                lappend raised "$layer $length um not raised"
            }
        }
    }
    set raised
} -result {}

# ----------------------------------------------------------------------------
# Hand calculation
# ----------------------------------------------------------------------------
# Area and perimeter capacitance from the ihp-sg13g2 Magic technology,
# extract section, style ngspice, parasitic capacitance values (nominal):
#   metal1  defaultareacap 35.015 aF/um2  defaultperimeter 39.585 aF/um
#   metal3  defaultareacap 11.994 aF/um2  defaultperimeter 31.352 aF/um
# An isolated wire of width W and length L over substrate then has
# C = W L Carea + 2 (W + L) Cperimeter.

test wires-hand-1 {isolated 10 um metal1 wire against area and perimeter capacitance} -body {
    set width 0.16
    set length 10.0
    set area_af [expr {$width * $length * 35.015}]
    set fringe_af [expr {2 * ($width + $length) * 39.585}]
    set hand_ff [expr {($area_af + $fringe_af) / 1000.0}]
    ::wires_test::compare [dict get [::wires_test::find metal1 isolated 10] cap_ff] $hand_ff
} -result {within 15 percent}

test wires-hand-2 {isolated 10 um metal3 wire against area and perimeter capacitance} -body {
    set width 0.20
    set length 10.0
    set area_af [expr {$width * $length * 11.994}]
    set fringe_af [expr {2 * ($width + $length) * 31.352}]
    set hand_ff [expr {($area_af + $fringe_af) / 1000.0}]
    ::wires_test::compare [dict get [::wires_test::find metal3 isolated 10] cap_ff] $hand_ff
} -result {within 15 percent}

# ----------------------------------------------------------------------------
# DRC gate of the structure
# ----------------------------------------------------------------------------
# Each case draws one layer 5 nm under its minimum, which must fail and must
# remove the result of an earlier run.

set index 0
foreach {layer key value rule} {
    metal1 width_um 0.155 M1.a
    metal1 space_um 0.175 M1.b
    metal2 width_um 0.195 M2.a
    metal2 space_um 0.205 M2.b
    metal3 width_um 0.195 M3.a
    metal3 space_um 0.205 M3.b
} {
    incr index
    test wires-drc-$index "$layer $key of $value um fails DRC rule $rule" -body {
        set path [file join $::wires_test::folder drc_$index.tcl]
        ::wires_test::write_file $path "# earlier result\n"
        set status [catch {
            ::wires::measure $path [file join $::wires_test::folder drc_$index] \
                [list $layer [list $key $value]]
        } message]
        list $status [string match "wires: *($rule)*" $message] [file exists $path]
    } -result {1 1 0}
}

test wires-rules-1 {a replacement rule for a layer not in the structure fails} -body {
    ::wires::measure [file join $::wires_test::folder rules.tcl] \
        [file join $::wires_test::folder rules] {metal9 {width_um 0.2}}
} -returnCodes error -match glob -result {wires: magic failed*names no layer*}

# ----------------------------------------------------------------------------
# Tools and time-out
# ----------------------------------------------------------------------------

test wires-tool-1 {measure fails when magic is not on PATH} -setup {
    set saved_path $::env(PATH)
    set ::env(PATH) [file normalize $::wires_test::folder]
    unset -nocomplain ::auto_execs(magic)
} -body {
    ::wires::measure [file join $::wires_test::folder tool.tcl] [file join $::wires_test::folder tool]
} -cleanup {
    set ::env(PATH) $saved_path
    unset -nocomplain ::auto_execs(magic)
} -returnCodes error -result {wires: magic is not on PATH}

test wires-tool-2 {measure fails when PDK_ROOT holds no ihp-sg13g2} -setup {
    set saved_root $::env(PDK_ROOT)
    set ::env(PDK_ROOT) [file join $::wires_test::folder nokit]
} -body {
    ::wires::measure [file join $::wires_test::folder kit.tcl] [file join $::wires_test::folder kit]
} -cleanup {
    set ::env(PDK_ROOT) $saved_root
} -returnCodes error -match glob -result {wires: no Magic rc file of ihp-sg13g2 under PDK_ROOT*}

# ----------------------------------------------------------------------------
# Extracted netlist
# ----------------------------------------------------------------------------

test wires-parse-1 {capacitances sum every line of a net, with SPICE scales} -body {
    set totals [::wires::capacitances [join {
        "* NGSPICE file created from wire_test.ext - technology: ihp-sg13g2"
        ""
        "C0 alpha beta 250a"
        "C1 alpha sub 0.5f $ **FLOATING"
        "C2 beta sub 1.2p"
    } \n]]
    lmap net {alpha beta sub} {format %.3f [dict get $totals $net]}
} -result {0.750 1200.250 1200.500}

test wires-parse-2 {a netlist line that is not a capacitor fails} -body {
    ::wires::capacitances "C0 alpha sub 0.5f\nR0 alpha beta 12.5\n"
} -returnCodes error -result {wires: unparsed line 'R0 alpha beta 12.5' in netlist}

test wires-parse-3 {a garbled capacitance value fails} -body {
    ::wires::capacitances "C0 alpha sub 0.8x5f\n"
} -returnCodes error -match glob -result {wires: capacitance '0.8x5f' is not a number*}

test wires-collect-1 {a wire missing from the extraction fails} -body {
    set run [file join $::wires_test::folder collect_missing]
    ::wires_test::write_file [file join $run wires.list] \
        "metal1_isolated_5 metal1 isolated 0.16 {} 5\nmetal1_isolated_10 metal1 isolated 0.16 {} 10\n"
    ::wires_test::write_file [file join $run wire_test.spice] "C0 metal1_isolated_5 sub 0.43653f\n"
    ::wires::collect $run
} -returnCodes error -match glob -result {wires: wire metal1_isolated_10 is not in the extraction*}

test wires-collect-2 {a run folder without a netlist fails} -body {
    set run [file join $::wires_test::folder collect_netlist]
    ::wires_test::write_file [file join $run wires.list] "metal1_isolated_5 metal1 isolated 0.16 {} 5\n"
    file delete -force [file join $run wire_test.spice]
    ::wires::collect $run
} -returnCodes error -match glob -result {wires: Magic wrote no netlist*}

test wires-collect-3 {a run folder without a wire list fails} -body {
    set run [file join $::wires_test::folder collect_list]
    file delete -force [file join $run wires.list]
    ::wires_test::write_file [file join $run wire_test.spice] "C0 metal1_isolated_5 sub 0.43653f\n"
    ::wires::collect $run
} -returnCodes error -match glob -result {wires: Magic wrote no wire list*}

test wires-collect-4 {an unparsed line in the extracted netlist fails} -body {
    set run [file join $::wires_test::folder collect_garbled]
    ::wires_test::write_file [file join $run wires.list] "metal1_isolated_5 metal1 isolated 0.16 {} 5\n"
    ::wires_test::write_file [file join $run wire_test.spice] "C0 metal1_isolated_5 sub\n"
    ::wires::collect $run
} -returnCodes error -match glob -result {wires: unparsed line 'C0 metal1_isolated_5 sub'*}

# ----------------------------------------------------------------------------
# Result file
# ----------------------------------------------------------------------------

test wires-read-1 {a missing result file fails} -body {
    set path [file join $::wires_test::folder absent.tcl]
    file delete -force $path
    ::wires::read $path
} -returnCodes error -match glob -result {wires: no result file*}

test wires-read-2 {a garbled number fails} -body {
    ::wires::read [::wires_test::one_wire garbled {length_um 10 cap_ff 0.8x6}]
} -returnCodes error -match glob -result {wires: cap_ff '0.8x6' * is not a positive number}

test wires-read-3 {an unknown key fails} -body {
    ::wires::read [::wires_test::one_wire unknown {length_um 10 cap_ff 0.86 corner tt}]
} -returnCodes error -match glob -result {wires: unknown key 'corner'*}

test wires-read-4 {a missing key fails} -body {
    ::wires::read [::wires_test::one_wire short {length_um 10}]
} -returnCodes error -match glob -result {wires: missing key 'cap_ff'*}

test wires-read-5 {a capacitance of zero fails} -body {
    ::wires::read [::wires_test::one_wire zero {length_um 10 cap_ff 0}]
} -returnCodes error -match glob -result {wires: cap_ff '0' * is not a positive number}

test wires-read-6 {a result file without wires fails} -body {
    set path [file join $::wires_test::folder empty.tcl]
    ::wires_test::write_file $path "# empty.tcl\n"
    ::wires::read $path
} -returnCodes error -match glob -result {wires: * holds no wires}

test wires-read-7 {a written result reads back} -body {
    set path [file join $::wires_test::folder round.tcl]
    ::wires::write $path [list \
        {layer metal2 setting neighbours width_um 0.20 space_um 0.21 length_um 5 cap_ff 2.32574} \
        {layer metal1 setting isolated width_um 0.16 space_um {} length_um 40 cap_ff 3.40356}]
    ::wires::read $path
} -result {{layer metal2 setting neighbours width_um 0.20 space_um 0.21 length_um 5 cap_ff 2.3257}\
           {layer metal1 setting isolated width_um 0.16 space_um {} length_um 40 cap_ff 3.4036}}

cleanupTests
