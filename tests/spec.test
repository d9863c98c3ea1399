# ============================================================================
# spec.test  Specification, corner and limits readers
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib spec.tcl]

set spec_path    [file join $root specs dco.spec]
set corners_path [file join $root specs corners.tcl]
set limits_path  [file join $root signoff dco.limits.toml]
set kit          ihp-sg13g2

set folder [file join $root build test spec]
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

proc read_text {path} {
    set channel [open $path]
    set text [read $channel]
    close $channel
    return $text
}

set spec_text    [read_text $spec_path]
set corners_text [read_text $corners_path]

# The real specification with one key set, dropped or added
proc spec_with {key value} {
    regsub -line "^$key\\s.*\$" $::spec_text "$key $value" text
    return $text
}

proc spec_without {key} {
    regsub -line "^$key\\s.*\$" $::spec_text "" text
    return $text
}

# A corner file of the locked tt corner and the given lines
proc corners_with {args} {
    return [join [linsert $args 0 "corner tt process tt vdd 1.20 temp 27 locked yes"] \n]\n
}

# ----------------------------------------------------------------------------
# Real specification and corners
# ----------------------------------------------------------------------------

test spec-real-1 {dco.spec holds every key with its value} -body {
    ::spec::read_spec $spec_path
} -result {kit ihp-sg13g2 devices {sg13_lv_nmos sg13_lv_pmos} vdd_nominal_v 1.20 vdd_min_v 1.08 vdd_max_v 1.32 f_lowest_max_mhz 400 f_highest_min_mhz 800 fine_step_min_ps 0.5 fine_step_max_ps 3.0 fine_monotonic_min_ps 0 fine_monotonic_samples 40 cover_ratio_min 1.2 supply_current_max_ma 1.5 supply_current_freq_min_mhz 800 supply_current_freq_max_mhz 820 area_max_um2 12000 predicted_error_max_pct 20}

test spec-real-2 {corners.tcl holds 13 corners in file order} -body {
    set corners [::spec::read_corners $corners_path $kit]
    set rows {}
    dict for {name corner} $corners {
        dict with corner {
            lappend rows [format {%-12s %s %4s %3s %s %s} $name $process $vdd $temp $locked $section]
        }
    }
    join $rows \n
} -result [join {
    {tt           tt 1.20  27 1 mos_tt}
    {ss_hot       ss 1.08 125 1 mos_ss}
    {ss_cold      ss 1.08 -40 1 mos_ss}
    {ff_cold      ff 1.32 -40 1 mos_ff}
    {tt_low_cold  tt 1.08 -40 0 mos_tt}
    {tt_low_hot   tt 1.08 125 0 mos_tt}
    {tt_high_cold tt 1.32 -40 0 mos_tt}
    {tt_high_hot  tt 1.32 125 0 mos_tt}
    {ss_high_cold ss 1.32 -40 0 mos_ss}
    {ss_high_hot  ss 1.32 125 0 mos_ss}
    {ff_low_cold  ff 1.08 -40 0 mos_ff}
    {ff_low_hot   ff 1.08 125 0 mos_ff}
    {ff_high_hot  ff 1.32 125 0 mos_ff}
} \n]

test spec-real-3 {every crossing of process, supply and temperature is a corner once} -body {
    set found {}
    dict for {name corner} [::spec::read_corners $corners_path $kit] {
        dict with corner {
            if {$vdd != 1.20} {
                lappend found [list $process $vdd $temp]
            }
        }
    }
    set expected {}
    foreach process {tt ss ff} {
        foreach vdd {1.08 1.32} {
            foreach temp {-40 125} {
                lappend expected [list $process $vdd $temp]
            }
        }
    }
    expr {[lsort $found] eq [lsort $expected] ? "all 12" : [lsort $found]}
} -result {all 12}

test spec-real-4 {every corner names the kit's cornerMOSlv.lib} -body {
    set library [file join $::env(PDK_ROOT) ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib]
    set wrong {}
    dict for {name corner} [::spec::read_corners $corners_path $kit] {
        if {[dict get $corner library] ne $library} {
            lappend wrong $name
        }
    }
    set wrong
} -result {}

test spec-real-5 {load returns the specification and its 13 corners} -body {
    set loaded [::spec::load $spec_path $corners_path]
    list [lsort [dict keys $loaded]] [dict get $loaded spec kit] \
        [dict size [dict get $loaded corners]]
} -result {{corners spec} ihp-sg13g2 13}

# ----------------------------------------------------------------------------
# Refused specifications
# ----------------------------------------------------------------------------

foreach key [dict keys [::spec::read_spec $spec_path]] {
    test spec-missing-$key "a specification without $key is refused" -body {
        set path [write_case missing_$key.spec [spec_without $key]]
        refused {::spec::read_spec $path} "spec: $path: missing key '$key'"
    } -result refused
}

foreach key $::spec::number_keys {
    test spec-garbled-$key "a garbled $key is refused" -body {
        set path [write_case garbled_$key.spec [spec_with $key 1.2x]]
        refused {::spec::read_spec $path} "spec: $path line *: $key is '1.2x', not a number"
    } -result refused
}

# Each line is added after the last line of the real file
set added_line [llength [split $spec_text \n]]

foreach {name text pattern} {
    unknown_key    "area_max_mm2 1"              {unknown key 'area_max_mm2'}
    duplicate_key  "area_max_um2 11000"          {key 'area_max_um2' is given twice}
    lone_word      "area_max_um2"                {'area_max_um2' is not one key and one value}
    three_words    "area_max_um2 12000 um2"      {* is not one key and one value}
    open_brace     "devices \{sg13_lv_nmos"      {* is not one key and one value}
} {
    test spec-refused-$name "a specification with $name is refused" -body {
        set path [write_case $name.spec $spec_text$text\n]
        refused {::spec::read_spec $path} "spec: $path line $added_line: $pattern"
    } -result refused
}

foreach {name value} {fraction 40.5 zero 0 negative -1} {
    test spec-samples-$name "fine_monotonic_samples of $value is refused" -body {
        set path [write_case samples_$name.spec [spec_with fine_monotonic_samples $value]]
        refused {::spec::read_spec $path} "spec: $path line *: fine_monotonic_samples is '$value', not a whole number*"
    } -result refused
}

test spec-refused-missing_file {a missing specification file is refused} -body {
    set path [file join $folder absent.spec]
    refused {::spec::read_spec $path} "spec: $path: no such file"
} -result refused

# ----------------------------------------------------------------------------
# Refused corner files
# ----------------------------------------------------------------------------

foreach {name line pattern} {
    duplicate      {corner tt process ss vdd 1.08 temp 125 locked no}         {line 2: corner tt is given twice}
    process        {corner sf_hot process sf vdd 1.08 temp 125 locked no}     {line 2: corner sf_hot has unknown process 'sf'*}
    missing_key    {corner ss_hot process ss vdd 1.08 locked no}              {line 2: corner ss_hot is missing key 'temp'}
    unknown_key    {corner ss_hot process ss vdd 1.08 temp 125 locked no voltage 1} {line 2: corner ss_hot has an unknown key 'voltage'}
    vdd_garbled    {corner ss_hot process ss vdd 1.08V temp 125 locked no}    {line 2: corner ss_hot vdd is '1.08V', not a number}
    temp_garbled   {corner ss_hot process ss vdd 1.08 temp hot locked no}     {line 2: corner ss_hot temp is 'hot', not a number}
    locked_garbled {corner ss_hot process ss vdd 1.08 temp 125 locked maybe}  {line 2: corner ss_hot locked is 'maybe', not yes or no}
    odd_words      {corner ss_hot process ss vdd 1.08 temp 125 locked}        {line 2: corner ss_hot has a key without a value}
    key_twice      {corner ss_hot process ss vdd 1.08 temp 125 locked no temp -40} {line 2: corner ss_hot gives a key twice}
    name           {corner {ss hot} process ss vdd 1.08 temp 125 locked no}   {line 2: corner name 'ss hot' is not a single word}
    open_brace     "corner ss_hot process \{ss vdd 1.08 temp 125 locked no"  {line 2: the command is not complete}
    exec           {exec touch made_by_corner_file}                           {line 2: invalid command name "exec"}
    set            {set vdd 1.20}                                             {line 2: invalid command name "set"}
    namespaced     {::tcl::string::length abc}                                {line 2: invalid command name "::tcl::string::length"}
    substitution   {corner ss_hot process ss vdd [expr 1.08] temp 125 locked no} {line 2: invalid command name "expr"}
} {
    test spec-corners-$name "a corner file with $name is refused" -body {
        set path [write_case corners_$name.tcl [corners_with $line]]
        refused {::spec::read_corners $path $kit} "spec: $path $pattern"
    } -result refused
}

test spec-corners-no_write {a refused exec in a corner file writes nothing} -body {
    file exists [file join $root made_by_corner_file]
} -result 0

test spec-corners-empty {a corner file without corners is refused} -body {
    set path [write_case corners_empty.tcl "# no corners\n"]
    refused {::spec::read_corners $path $kit} "spec: $path: no corners"
} -result refused

test spec-corners-missing_file {a missing corner file is refused} -body {
    set path [file join $folder absent.tcl]
    refused {::spec::read_corners $path $kit} "spec: $path: no such file"
} -result refused

test spec-corners-nokit {a kit without a model library is refused} -body {
    refused {::spec::read_corners $corners_path nokit} "spec: $corners_path: kit 'nokit' has no model library *"
} -result refused

test spec-corners-no_pdk_root {corners are refused when PDK_ROOT is not set} -setup {
    set saved $::env(PDK_ROOT)
    unset ::env(PDK_ROOT)
} -body {
    refused {::spec::read_corners $corners_path $kit} "spec: $corners_path: PDK_ROOT is not set*"
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result refused

# ----------------------------------------------------------------------------
# Model sections
# ----------------------------------------------------------------------------
# A kit of the test's own under its own PDK_ROOT, whose library defines
# mos_tt in upper case and mos_ss in lower case. mos_ff is only named in a
# comment, in a call of the section and as the start of mos_ff_mismatch.

set fake_root [file join $folder pdk]
file mkdir [file join $fake_root ihp-sg13g2 libs.tech ngspice models]
write_case [file join pdk ihp-sg13g2 libs.tech ngspice models cornerMOSlv.lib] [join {
    "* model library of spec.test"
    ".LIB mos_tt"
    ".ENDL mos_tt"
    ".lib mos_ss"
    ".endl mos_ss"
    "* .LIB mos_ff"
    ".lib cornerMOSlv.lib mos_ff"
    ".LIB mos_ff_mismatch"
    ".ENDL mos_ff_mismatch"
} \n]\n

test spec-sections-1 {.LIB section lines are found in either case} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake_root
} -body {
    set path [write_case corners_sections.tcl [corners_with \
        {corner ss_hot process ss vdd 1.08 temp 125 locked no}]]
    set result {}
    dict for {name corner} [::spec::read_corners $path $kit] {
        lappend result $name [dict get $corner section]
    }
    set result
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result {tt mos_tt ss_hot mos_ss}

test spec-sections-2 {a section the library does not define is refused} -setup {
    set saved $::env(PDK_ROOT)
    set ::env(PDK_ROOT) $fake_root
} -body {
    set path [write_case corners_no_ff.tcl [corners_with \
        {corner ff_cold process ff vdd 1.32 temp -40 locked no}]]
    refused {::spec::read_corners $path $kit} "spec: $path: corner ff_cold needs section mos_ff, which * does not define"
} -cleanup {
    set ::env(PDK_ROOT) $saved
} -result refused

# ----------------------------------------------------------------------------
# Supply range and nominal supply
# ----------------------------------------------------------------------------

foreach {name vdd} {below 1.075 above 1.325} {
    test spec-supply-$name "a corner at $vdd V is refused" -body {
        set path [write_case corners_$name.tcl [corners_with \
            "corner edge process ss vdd $vdd temp 125 locked no"]]
        refused {::spec::load $spec_path $path} "spec: $path: corner edge vdd $vdd V is outside the supply range 1.08 to 1.32 V*"
    } -result refused
}

test spec-supply-ends {corners at 1.08 V and 1.32 V are kept} -body {
    set path [write_case corners_ends.tcl [corners_with \
        {corner low process ss vdd 1.08 temp 125 locked no} \
        {corner high process ff vdd 1.32 temp -40 locked no}]]
    set result {}
    dict for {name corner} [dict get [::spec::load $spec_path $path] corners] {
        lappend result $name [dict get $corner vdd]
    }
    set result
} -result {tt 1.20 low 1.08 high 1.32}

foreach {name key value} {
    range_min vdd_min_v 1.085
    range_max vdd_max_v 1.315
} {
    test spec-supply-$name "$key of $value refuses the real corners" -body {
        set path [write_case supply_$name.spec [spec_with $key $value]]
        refused {::spec::load $path $corners_path} "spec: $corners_path: corner * is outside the supply range*"
    } -result refused
}

test spec-supply-nominal {a nominal supply other than the tt vdd is refused} -body {
    set path [write_case nominal.spec [spec_with vdd_nominal_v 1.25]]
    refused {::spec::load $path $corners_path} "spec: $path: vdd_nominal_v is 1.25 V, but corner tt of $corners_path is at 1.20 V"
} -result refused

test spec-supply-tt_unlocked {a corner file whose tt is not locked is refused} -body {
    set path [write_case corners_unlocked.tcl \
        "corner tt process tt vdd 1.20 temp 27 locked no\n"]
    refused {::spec::load $spec_path $path} "spec: $path: no locked corner tt*"
} -result refused

test spec-supply-no_tt {a corner file without tt is refused} -body {
    set path [write_case corners_no_tt.tcl \
        "corner typical process tt vdd 1.20 temp 27 locked yes\n"]
    refused {::spec::load $spec_path $path} "spec: $path: no locked corner tt*"
} -result refused

test spec-load-nokit {a specification of kit nokit is refused on load} -body {
    set path [write_case nokit.spec [spec_with kit nokit]]
    refused {::spec::load $path $corners_path} "spec: $corners_path: kit 'nokit' has no model library *"
} -result refused

# ----------------------------------------------------------------------------
# Limits file reader
# ----------------------------------------------------------------------------

test spec-limits-1 {every value form of the subset is read} -body {
    set path [write_case forms.toml [join {
        "# forms"
        ""
        "kind = \"analog\""
        "flag=false"
        "\[\[corner\]\]"
        "name = \"a # b\"   # comment"
        "temp = -40"
        "\[\[spec\]\]"
        "max     = 1.5e3"
        "corners = \[\"tt\", \"ss_hot\",\]"
        "empty   = \[ \]"
        "stretch = true"
        "\[\[spec\]\]"
        "name = \"second\""
    } \n]]
    ::spec::read_limits $path
} -result {top {kind analog flag false} corner {{name {a # b} temp -40}} spec {{max 1.5e3 corners {tt ss_hot} empty {} stretch true} {name second}}}

test spec-limits-2 {the real limits file has its corners and rows} -body {
    set limits [::spec::read_limits $limits_path]
    set names {}
    foreach row [dict get $limits spec] {
        lappend names [dict get $row name]
    }
    list [dict get $limits top] [llength [dict get $limits corner]] $names
} -result {{kind analog kit ihp-sg13g2} 4 {f_lowest f_highest fine_step fine_monotonic fine_monotonic_mc fine_covers_mid mid_covers_tap supply_current supply_current_freq area predicted_offset predicted_step fine_gain_nonlinearity period_jitter frequency_pushing}}

foreach {name line} {
    unit_in_value     {max = 1.5 mA}
    single_quotes     {about = 'tt'}
    escape            {about = "t\"t"}
    plain_table       {[corner]}
    unknown_table     {[[row]]}
    lone_key          {max}
    open_array        {corners = ["tt"}
    array_of_numbers  {corners = [1, 2]}
    array_no_comma    {corners = ["tt" "ss"]}
    bare_word         {kind = analog}
    dotted_key        {range.max = 1}
} {
    test spec-limits-$name "a limits line '$line' is refused with its line number" -body {
        set path [write_case limits_$name.toml "# case\n\[\[spec\]\]\nname = \"row\"\n$line\n"]
        refused {::spec::read_limits $path} "spec: $path line 4: *"
    } -result refused
}

test spec-limits-duplicate {a key given twice in one table is refused} -body {
    set path [write_case limits_duplicate.toml "\[\[spec\]\]\nmax = 1\nmax = 2\n"]
    refused {::spec::read_limits $path} "spec: $path line 3: key 'max' is given twice*"
} -result refused

test spec-limits-missing_file {a missing limits file is refused} -body {
    set path [file join $folder absent.toml]
    refused {::spec::read_limits $path} "spec: $path: no such file"
} -result refused

# ----------------------------------------------------------------------------
# Specification against the locked limits
# ----------------------------------------------------------------------------

# Key of dco.spec, then the rows and fields of the limits file it must equal
set rows {
    f_lowest_max_mhz             {f_lowest max}
    f_highest_min_mhz            {f_highest min}
    fine_step_min_ps             {fine_step min}
    fine_step_max_ps             {fine_step max}
    fine_monotonic_min_ps        {fine_monotonic min fine_monotonic_mc min}
    fine_monotonic_samples       {fine_monotonic_mc samples}
    cover_ratio_min              {fine_covers_mid min mid_covers_tap min}
    supply_current_max_ma        {supply_current max}
    supply_current_freq_min_mhz  {supply_current_freq min}
    supply_current_freq_max_mhz  {supply_current_freq max}
    area_max_um2                 {area max}
    predicted_error_max_pct      {predicted_offset max predicted_step max}
}

# Every difference of a specification from the limits, or nothing
proc differences {spec limits} {
    set found {}
    set by_name {}
    foreach row [dict get $limits spec] {
        dict set by_name [dict get $row name] $row
    }
    foreach {key pairs} $::rows {
        foreach {row field} $pairs {
            if {![dict exists $by_name $row $field]} {
                lappend found "$row has no $field"
            } elseif {[dict get $by_name $row $field] != [dict get $spec $key]} {
                lappend found "$key [dict get $spec $key] against $row $field [dict get $by_name $row $field]"
            }
        }
    }

    if {[dict get $spec kit] ne [dict get $limits top kit]} {
        lappend found "kit [dict get $spec kit] against [dict get $limits top kit]"
    }
    set supplies {}
    foreach corner [dict get $limits corner] {
        lappend supplies [dict get $corner vdd]
        if {[dict get $corner name] eq "tt" && [dict get $corner vdd] != [dict get $spec vdd_nominal_v]} {
            lappend found "vdd_nominal_v against corner tt vdd [dict get $corner vdd]"
        }
    }
    if {[tcl::mathfunc::min {*}$supplies] != [dict get $spec vdd_min_v]} {
        lappend found "vdd_min_v against the least corner vdd"
    }
    if {[tcl::mathfunc::max {*}$supplies] != [dict get $spec vdd_max_v]} {
        lappend found "vdd_max_v against the greatest corner vdd"
    }
    return $found
}

proc corner_rows {corners} {
    set result {}
    foreach corner $corners {
        dict with corner {
            lappend result [list $name $process [expr {double($vdd)}] [expr {double($temp)}]]
        }
    }
    return $result
}

test spec-locked-1 {dco.spec equals the rows of the limits file} -body {
    differences [::spec::read_spec $spec_path] [::spec::read_limits $limits_path]
} -result {}

test spec-locked-2 {the comparison reports a changed limit and a missing row} -body {
    set spec [::spec::read_spec $spec_path]
    dict set spec area_max_um2 13000
    set limits [::spec::read_limits $limits_path]
    dict set limits spec [lrange [dict get $limits spec] 1 end]
    differences $spec $limits
} -result {{f_lowest has no max} {area_max_um2 13000 against area max 12000}}

test spec-locked-3 {the comparison reports supplies off the limits corners} -body {
    set spec [::spec::read_spec $spec_path]
    dict set spec vdd_nominal_v 1.25
    dict set spec vdd_min_v 1.10
    dict set spec vdd_max_v 1.30
    differences $spec [::spec::read_limits $limits_path]
} -result {{vdd_nominal_v against corner tt vdd 1.20} {vdd_min_v against the least corner vdd} {vdd_max_v against the greatest corner vdd}}

test spec-locked-4 {the locked corners equal the corner tables of the limits file} -body {
    set locked {}
    dict for {name corner} [::spec::read_corners $corners_path $kit] {
        if {[dict get $corner locked]} {
            lappend locked [dict merge [dict create name $name] $corner]
        }
    }
    set ours [corner_rows $locked]
    set theirs [corner_rows [dict get [::spec::read_limits $limits_path] corner]]
    expr {$ours eq $theirs ? "equal" : "ours $ours, limits $theirs"}
} -result equal

test spec-locked-5 {every corner of the limits file is a locked corner of the set} -body {
    set corners [::spec::read_corners $corners_path $kit]
    set missing {}
    foreach corner [dict get [::spec::read_limits $limits_path] corner] {
        set name [dict get $corner name]
        if {![dict exists $corners $name] || ![dict get $corners $name locked]
            || [corner_rows [list $corner]] ne [corner_rows [list [dict merge [dict get $corners $name] [list name $name]]]]} {
            lappend missing $name
        }
    }
    set missing
} -result {}

cleanupTests
