# ============================================================================
# decoder.test  Verilog decoder under Icarus and Verilator
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

set root [file dirname [file dirname [file normalize [info script]]]]
cd $root
source [file join $root lib verilog.tcl]

set folder [file join $root build test decoder]
file delete -force $folder
file mkdir $folder

# Stages, mid units, fine loads and hold of each size set
set cases {
    first_cut {7  23 31 2}
    widest    {15 31 31 255}
    narrowest {1  1  1  4}
    hold_one  {4  8  16 1}
}

proc refused {script pattern} {
    if {![catch {uplevel 1 $script} message]} {
        return "accepted"
    }
    if {![string match $pattern $message]} {
        return "refused with '$message'"
    }
    return refused
}

proc write_text {path text} {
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

proc tool {name} {
    set program [auto_execok $name]
    if {$program eq ""} {
        error "$name is not on PATH; the decoder tests need it"
    }
    return $program
}

# ----------------------------------------------------------------------------
# Expected outputs
# ----------------------------------------------------------------------------

# Vector literal with every bit at or above low and below high set
proc literal {width low high} {
    set bits ""
    for {set bit [expr {$width - 1}]} {$bit >= 0} {incr bit -1} {
        append bits [expr {$bit >= $low && $bit < $high}]
    }
    return "$width'b$bits"
}

proc tap_bits {stages coarse} {
    set index [expr {$stages - min($coarse, $stages)}]
    return [literal [expr {$stages + 1}] $index [expr {$index + 1}]]
}

proc mid_bits {units mid} {
    return [literal $units 0 [expr {min($mid, $units)}]]
}

proc fine_bits {loads fine} {
    return [literal $loads [expr {min($fine, $loads)}] $loads]
}

# ----------------------------------------------------------------------------
# Testbench text
# ----------------------------------------------------------------------------

proc bench_text {sizes body} {
    lassign $sizes stages mid_units fine_loads
    set map [list \
        @TAP@   "\[$stages:0\]" \
        @MID@   "\[[expr {$mid_units - 1}]:0\]" \
        @FINE@  "\[[expr {$fine_loads - 1}]:0\]" \
        @BODY@  [join $body "\n"]]
    return [string map $map {`timescale 1ps/1ps

module decoder_bench;

    reg        ref    = 1'b0;
    reg        run    = 1'b1;
    reg  [3:0] coarse = 4'd0;
    reg  [4:0] mid    = 5'd0;
    reg  [4:0] fine   = 5'd0;
    wire       en;
    wire @TAP@ tap;
    wire @MID@ mid_on;
    wire @FINE@ fine_on;

    integer      errors = 0;
    reg [8*48:1] step   = "power-up";

    dco_decoder decoder (
        .ref     (ref),
        .run     (run),
        .coarse  (coarse),
        .mid     (mid),
        .fine    (fine),
        .en      (en),
        .tap     (tap),
        .mid_on  (mid_on),
        .fine_on (fine_on)
    );

    task clock;
        begin
            #5 ref = 1'b1;
            #5 ref = 1'b0;
        end
    endtask

    // Checks
    task expect_en;
        input want;
        begin
            if (en !== want) begin
                $display("FAIL %0s: en is %b, expected %b", step, en, want);
                errors = errors + 1;
            end
        end
    endtask

    task expect_tap;
        input @TAP@ want;
        begin
            if (tap !== want) begin
                $display("FAIL %0s: tap is %b, expected %b", step, tap, want);
                errors = errors + 1;
            end
        end
    endtask

    task expect_mid;
        input @MID@ want;
        begin
            if (mid_on !== want) begin
                $display("FAIL %0s: mid_on is %b, expected %b", step, mid_on, want);
                errors = errors + 1;
            end
        end
    endtask

    task expect_fine;
        input @FINE@ want;
        begin
            if (fine_on !== want) begin
                $display("FAIL %0s: fine_on is %b, expected %b", step, fine_on, want);
                errors = errors + 1;
            end
        end
    endtask

    // Stimulus
    initial begin
@BODY@
        if (errors == 0) begin
            $display("PASS");
        end else begin
            $display("FAIL %0d checks failed", errors);
        end
        $finish;
    end

endmodule
}]
}

# Every value of every field, each one checked on its own
proc field_body {sizes} {
    lassign $sizes stages mid_units fine_loads
    set body {}
    for {set value 0} {$value < 16} {incr value} {
        lappend body "        step = \"coarse $value\"; coarse = 4'd$value; clock;" \
            "        expect_tap([tap_bits $stages $value]);"
    }
    for {set value 0} {$value < 32} {incr value} {
        lappend body "        step = \"mid $value\"; mid = 5'd$value; #1;" \
            "        expect_mid([mid_bits $mid_units $value]);"
    }
    for {set value 0} {$value < 32} {incr value} {
        lappend body "        step = \"fine $value\"; fine = 5'd$value; #1;" \
            "        expect_fine([fine_bits $fine_loads $value]);"
    }
    return $body
}

# ----------------------------------------------------------------------------
# Stop and restart sequence
# ----------------------------------------------------------------------------

namespace eval ::sequence {
    variable sizes
    variable body
    variable state
}

proc ::sequence::start {sizes_given} {
    variable sizes $sizes_given
    variable body {}
    variable state {run 1 coarse 0 mid 0 fine 0 en 0 tap 0}

    # Continuous assignments settle only after time zero.
    emit "#1;"
    check "power-up, before the first edge"
}

proc ::sequence::emit {line} {
    variable body
    lappend body "        $line"
}

proc ::sequence::check {label} {
    variable sizes
    variable state
    lassign $sizes stages mid_units fine_loads
    dict with state {}
    emit "step = \"$label\";"
    emit "expect_en(1'b$en); expect_tap([tap_bits $stages $tap]);"
    emit "expect_mid([mid_bits $mid_units $mid]); expect_fine([fine_bits $fine_loads $fine]);"
}

# New inputs between edges: mid_on and fine_on follow at once, while en and
# tap keep what the last edge left
proc ::sequence::inputs {label args} {
    variable state
    set widths {run 1 coarse 4 mid 5 fine 5}
    set assignments {}
    foreach {name value} $args {
        dict set state $name $value
        lappend assignments "$name = [dict get $widths $name]'d$value;"
    }
    emit "[join $assignments] #1;"
    check $label
}

# One ref edge and the en and applied coarse it must leave
proc ::sequence::edge {label en tap} {
    variable state
    dict set state en  $en
    dict set state tap $tap
    emit "clock;"
    check $label
}

# The edges after the one that dropped en: low on all but the last
proc ::sequence::hold {label tap} {
    variable sizes
    set cycles [lindex $sizes 3]
    for {set count 1} {$count <= $cycles} {incr count} {
        edge "$label, hold edge $count" [expr {$count == $cycles}] $tap
    }
}

proc ::sequence::body {sizes} {
    variable body
    start $sizes
    set stages [lindex $sizes 0]
    set cycles [lindex $sizes 3]

    # Power-up with run high
    hold "power-up" 0
    edge "power-up, running" 1 0

    # Mid and fine while running
    for {set value 0} {$value < 32} {incr value} {
        inputs "mid $value fine [expr {31 - $value}]" mid $value fine [expr {31 - $value}]
        edge "mid $value fine [expr {31 - $value}], edge" 1 0
    }

    # Coarse change, with a mid change during the hold
    inputs "coarse 1" coarse 1
    edge "coarse 1, change edge" 0 1
    inputs "mid 5 during the hold" mid 5
    hold "coarse 1" 1
    edge "coarse 1, running" 1 1

    # Second change restarts the hold
    inputs "coarse 0" coarse 0
    edge "coarse 0, change edge" 0 0
    edge "coarse 0, hold edge 1" [expr {$cycles == 1}] 0
    inputs "coarse $stages one edge into the hold" coarse $stages
    edge "coarse $stages, change edge" 0 $stages
    hold "coarse $stages" $stages

    # Coarse past the last stage keeps tap_0
    for {set value [expr {$stages + 1}]} {$value < 16} {incr value} {
        inputs "coarse $value, clamped" coarse $value
        edge "coarse $value, clamped, edge" 1 $stages
    }

    # Run low, with a coarse change while low
    inputs "run low" run 0
    edge "run low, edge 1" 0 $stages
    inputs "coarse 0 while run is low" coarse 0
    edge "run low, edge 2" 0 0
    edge "run low, edge 3" 0 0
    inputs "run high" run 1
    hold "run high" 0
    edge "run high, running" 1 0
    return $body
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc case_folder {name} {
    set path [file join $::folder $name]
    file mkdir $path
    return $path
}

# Compiles one decoder and testbench and returns PASS or the failure lines
proc simulate {name sizes body} {
    set iverilog [tool iverilog]
    set vvp      [tool vvp]
    set path     [case_folder $name]
    ::verilog::write_decoder [file join $path dco_decoder.v] {*}$sizes
    write_text [file join $path bench.v] [bench_text $sizes $body]

    set previous [pwd]
    cd $path
    try {
        if {[catch {exec {*}$iverilog -g2005 -o bench.vvp dco_decoder.v bench.v 2>@1} output]} {
            error "iverilog failed on $name: $output"
        }
        set status [catch {exec {*}$vvp -n bench.vvp 2>@1} output]
    } finally {
        cd $previous
    }
    write_text [file join $path vvp.log] $output\n
    if {$status} {
        error "vvp failed on $name: $output"
    }

    set failures [lsearch -all -inline -glob [split $output \n] FAIL*]
    if {[llength $failures]} {
        return [join [lrange $failures 0 9] \n]
    }
    if {"PASS" ni [split $output \n]} {
        return "no verdict from the testbench: $output"
    }
    return PASS
}

# Verilator warnings and errors on one decoder
proc lint {name sizes} {
    set verilator [tool verilator]
    set path [case_folder $name]
    ::verilog::write_decoder [file join $path dco_decoder.v] {*}$sizes
    set previous [pwd]
    cd $path
    try {
        set status [catch {exec {*}$verilator --lint-only -Wall dco_decoder.v 2>@1} output]
    } finally {
        cd $previous
    }
    set messages [lsearch -all -inline -glob [split $output \n] %*]
    if {$status && ![llength $messages]} {
        return "verilator failed: $output"
    }
    return $messages
}

# ----------------------------------------------------------------------------
# Generator limits
# ----------------------------------------------------------------------------

foreach {name sizes pattern} {
    stages_zero      {0 23 31 2}    {verilog: stages is 0, outside 1 to 15}
    stages_sixteen   {16 23 31 2}   {verilog: stages is 16, outside 1 to 15}
    mid_zero         {7 0 31 2}     {verilog: mid_units is 0, outside 1 to 31}
    mid_large        {7 32 31 2}    {verilog: mid_units is 32, outside 1 to 31}
    fine_zero        {7 23 0 2}     {verilog: fine_loads is 0, outside 1 to 31}
    fine_large       {7 23 32 2}    {verilog: fine_loads is 32, outside 1 to 31}
    hold_zero        {7 23 31 0}    {verilog: hold is 0, outside 1 to 255}
    hold_large       {7 23 31 256}  {verilog: hold is 256, outside 1 to 255}
    stages_fraction  {7.5 23 31 2}  {verilog: stages is '7.5', not a whole number from 1 to 15}
    stages_word      {seven 23 31 2} {verilog: stages is 'seven', not a whole number from 1 to 15}
    mid_negative     {7 -1 31 2}    {verilog: mid_units is '-1', not a whole number from 1 to 31}
    fine_hex         {7 23 0x1f 2}  {verilog: fine_loads is '0x1f', not a whole number from 1 to 31}
    hold_empty       {7 23 31 {}}   {verilog: hold is '', not a whole number from 1 to 255}
} {
    test decoder-refused-$name "sizes $sizes are refused" -body {
        refused {::verilog::decoder {*}$sizes} $pattern
    } -result refused
}

test decoder-limits-1 {sizes just inside every limit are accepted} -body {
    set text [::verilog::decoder 15 31 31 1]
    regexp -all {module dco_decoder} $text
} -result 1

test decoder-limits-2 {the longest hold is accepted with an 8-bit counter} -body {
    regexp -inline {localparam \S+ HOLD = \S+;} [::verilog::decoder 7 23 31 255]
} -result {{localparam [7:0] HOLD = 8'd255;}}

test decoder-limits-3 {leading zeros are read as decimal} -body {
    regexp -inline {output reg \[\S+\] +tap} [::verilog::decoder 010 23 31 2]
} -result {{output reg [10:0] tap}}

# ----------------------------------------------------------------------------
# Module text
# ----------------------------------------------------------------------------

test decoder-text-1 {ports in order with their widths} -body {
    set text [::verilog::decoder 7 23 31 2]
    regexp {dco_decoder \((.*?)\);} $text -> ports
    set found {}
    foreach line [split [string trim $ports] \n] {
        lappend found [string trimright [regsub -all {\s+} [string trim $line] " "] ,]
    }
    join $found \n
} -result [join {
    {input ref}
    {input run}
    {input [3:0] coarse}
    {input [4:0] mid}
    {input [4:0] fine}
    {output reg en}
    {output reg [7:0] tap}
    {output [22:0] mid_on}
    {output [30:0] fine_on}
} \n]

test decoder-text-2 {timescale comes first in the module text} -body {
    lindex [split [::verilog::decoder 7 23 31 2] \n] 0
} -result {`timescale 1ps/1ps}

test decoder-text-3 {the written file carries its banner and generator} -body {
    set path [::verilog::write_decoder [file join [case_folder banner] dco_decoder.v] 7 23 31 2]
    join [lrange [split [read_text $path] \n] 0 3] \n
} -result [join [list \
    "// [string repeat = 75]" \
    "// dco_decoder.v  Control word decoder of the ring DCO" \
    "// [string repeat = 75]" \
    "// Written by bin/temring emit from the size set; do not edit."] \n]

# ----------------------------------------------------------------------------
# Simulation and lint of every size set
# ----------------------------------------------------------------------------

dict for {name sizes} $cases {
    test decoder-$name-fields "every coarse, mid and fine value of $sizes" -body {
        simulate ${name}_fields $sizes [field_body $sizes]
    } -result PASS

    test decoder-$name-sequence "stop and restart of $sizes, edge by edge" -body {
        simulate ${name}_sequence $sizes [::sequence::body $sizes]
    } -result PASS

    test decoder-$name-lint "verilator -Wall on the decoder of $sizes" -body {
        lint ${name}_lint $sizes
    } -result {}
}

cleanupTests
