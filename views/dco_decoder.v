// ===========================================================================
// dco_decoder.v  Control word decoder of the ring DCO
// ===========================================================================
// Written by bin/temring emit from the size set; do not edit.

`timescale 1ps/1ps

// The port ref is a keyword of SystemVerilog, which Verilator reads by
// default, so the keyword set is pinned to Verilog-2005.
`begin_keywords "1364-2005"

module dco_decoder (
    input             ref,
    input             run,
    input      [3:0]  coarse,
    input      [4:0]  mid,
    input      [4:0]  fine,
    output reg        en,
    output reg [7:0]  tap,
    output     [22:0] mid_on,
    output     [30:0] fine_on
);

    localparam [1:0] HOLD = 2'd2;

    reg [1:0] hold_count;

    // Power-up state
    // Synthesis drops these values, so run must be held low at power-up
    // until ref has run. The first ref edge then loads the same state.
    initial begin
        en         = 1'b0;
        tap        = 8'b10000000;
        hold_count = HOLD;
    end

    // Coarse tap
    wire [7:0] tap_next = (coarse >= 4'd7) ? 8'b00000001 : 8'b10000000 >> coarse;

    // Mid units and fine loads
    // A shift past the width fills with zeros, which clamps mid and fine.
    assign mid_on  = ~({23{1'b1}} << mid);
    assign fine_on = {31{1'b1}} << fine;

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
        end else if (hold_count != 2'd0) begin
            en         <= (hold_count == 2'd1);
            hold_count <= hold_count - 2'd1;
        end else begin
            en         <= 1'b1;
        end
    end

endmodule

`end_keywords
