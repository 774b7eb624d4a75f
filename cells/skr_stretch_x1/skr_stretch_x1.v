// skr_stretch_x1: Pulse stretcher: X high from A's rise until a stated time after A's fall
// Behavioural model written by skerro.verilog from cells/skr_stretch_x1/skr_stretch_x1.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_stretch_x1 (X, A
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    output X;
    input A;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif

    // X rises with A; after A falls X stays 1 for 1.5 ns (fast corner), is
    // unknown until 5.0 ns (slow corner) and is 0 from then on.  gen counts A's
    // changes: a window event of an earlier fall is dropped.
    reg x_;
    /* verilator lint_off PROCASSINIT */
    reg [31:0] gen = 32'd0;
    reg [31:0] tmin = 32'd0;
    reg [31:0] tmax = 32'd0;
    /* verilator lint_on PROCASSINIT */
    /* verilator lint_off ASSIGNDLY */
    always @(A) begin
        gen = gen + 32'd1;
        if (A === 1'b1) x_ = 1'b1;
        else if (A === 1'b0) begin
            tmin <= #(1.5) gen;
            tmax <= #(5.0) gen;
        end else x_ = 1'bx;
    end
    /* verilator lint_on ASSIGNDLY */
    always @(tmin) if (tmin == gen && x_ !== 1'b0) x_ = 1'bx;
    always @(tmax) if (tmax == gen) x_ = 1'b0;
    assign X = x_;

    // Path delays (ns, rise/fall) and timing-check limits (ns):
    // placeholders until characterization; the Liberty timing replaces them.
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => X) = (0.05, 0.05);
        $width(posedge A, 0.1);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
