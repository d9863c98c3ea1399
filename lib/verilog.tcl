# ============================================================================
# verilog.tcl  Verilog decoder of the DCO control word
# ============================================================================

namespace eval ::verilog {
    variable limits {
        stages      {1 15}
        mid_units   {1 31}
        fine_loads  {1 31}
        hold        {1 255}
    }
}

# A size as a plain decimal number inside its limits
proc ::verilog::number {name value} {
    variable limits
    lassign [dict get $limits $name] low high
    if {![regexp {^[0-9]+$} $value]} {
        error "verilog: $name is '$value', not a whole number from $low to $high"
    }

    # Leading zeros are read as decimal, because expr would take them as octal.
    scan $value %d number
    if {$number < $low || $number > $high} {
        error "verilog: $name is $number, outside $low to $high"
    }
    return $number
}

proc ::verilog::bits {value} {
    set count 1
    while {$value >> $count} {
        incr count
    }
    return $count
}

# ----------------------------------------------------------------------------
# Decoder module
# ----------------------------------------------------------------------------

proc ::verilog::decoder {stages mid_units fine_loads hold} {
    set stages     [number stages     $stages]
    set mid_units  [number mid_units  $mid_units]
    set fine_loads [number fine_loads $fine_loads]
    set hold       [number hold       $hold]

    set taps       [expr {$stages + 1}]
    set width      [bits $hold]
    set tap_range  "\[$stages:0\]"
    set mid_range  "\[[expr {$mid_units - 1}]:0\]"
    set fine_range "\[[expr {$fine_loads - 1}]:0\]"
    set column     [expr {max(5, [string length $mid_range], [string length $fine_range],
                                 [string length $tap_range])}]

    set ports {}
    foreach {kind range name} [list \
            input      ""          ref \
            input      ""          run \
            input      {[3:0]}     coarse \
            input      {[4:0]}     mid \
            input      {[4:0]}     fine \
            {output reg} ""        en \
            {output reg} $tap_range tap \
            output     $mid_range  mid_on \
            output     $fine_range fine_on] {
        lappend ports [format "    %-10s %-*s %s" $kind $column $range $name]
    }

    set map [list \
        @PORTS@      [join $ports ",\n"] \
        @K@          $stages \
        @TAP_RANGE@  $tap_range \
        @TAP_LONG@   "$taps'b1[string repeat 0 $stages]" \
        @TAP_SHORT@  "$taps'b[string repeat 0 $stages]1" \
        @MID_UNITS@  $mid_units \
        @FINE_LOADS@ $fine_loads \
        @WIDTH@      "\[[expr {$width - 1}]:0\]" \
        @HOLD@       "$width'd$hold" \
        @ZERO@       "$width'd0" \
        @ONE@        "$width'd1"]

    return [string map $map {`timescale 1ps/1ps

// The port ref is a keyword of SystemVerilog, which Verilator reads by
// default, so the keyword set is pinned to Verilog-2005.
`begin_keywords "1364-2005"

module dco_decoder (
@PORTS@
);

    localparam @WIDTH@ HOLD = @HOLD@;

    reg @WIDTH@ hold_count;

    // Power-up state
    // Synthesis drops these values, so run must be held low at power-up
    // until ref has run. The first ref edge then loads the same state.
    initial begin
        en         = 1'b0;
        tap        = @TAP_LONG@;
        hold_count = HOLD;
    end

    // Coarse tap
    wire @TAP_RANGE@ tap_next = (coarse >= 4'd@K@) ? @TAP_SHORT@ : @TAP_LONG@ >> coarse;

    // Mid units and fine loads
    // A shift past the width fills with zeros, which clamps mid and fine.
    assign mid_on  = ~({@MID_UNITS@{1'b1}} << mid);
    assign fine_on = {@FINE_LOADS@{1'b1}} << fine;

    // Tap change and hold
    // The edge that sees run low or a new tap drops en, and en rises again
    // on the HOLD-th ref edge after it. The tap also follows coarse while
    // run is low, so it is one-hot before the ring starts.
    always @(posedge ref) begin
        if (!run) begin
            en         <= 1'b0;
            tap        <= tap_next;
            hold_count <= HOLD;
        end else if (tap_next != tap) begin
            en         <= 1'b0;
            tap        <= tap_next;
            hold_count <= HOLD;
        end else if (hold_count != @ZERO@) begin
            en         <= (hold_count == @ONE@);
            hold_count <= hold_count - @ONE@;
        end else begin
            en         <= 1'b1;
        end
    end

endmodule

`end_keywords
}]
}

proc ::verilog::write_decoder {path stages mid_units fine_loads hold} {
    set text [decoder $stages $mid_units $fine_loads $hold]
    set rule "// [string repeat = 75]"
    set banner [list $rule "// [file tail $path]  Control word decoder of the ring DCO" $rule \
        "// Written by bin/temring emit from the size set; do not edit." "" ""]
    set channel [open $path w]
    puts -nonewline $channel [join $banner \n]$text
    close $channel
    return $path
}
