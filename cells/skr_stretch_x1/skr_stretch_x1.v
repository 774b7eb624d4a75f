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

    // X rises with A; after A falls X stays 1 for 1.9231 ns (fast corner), is
    // unknown until 5.3095 ns (slow corner) and is 0 from then on: the A -> X
    // cell_fall of the fast and slow Liberty at the stated lookup point.  gen counts
    // A's changes: a window event of an earlier fall is dropped.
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
            tmin <= #(1.9231) gen;
            tmax <= #(5.3095) gen;
        end else x_ = 1'bx;
    end
    /* verilator lint_on ASSIGNDLY */
    // A held high from time 0: X follows once every time-0 assignment is done.
    initial #0 if (A === 1'b1) x_ = 1'b1;
    always @(tmin) if (tmin == gen && x_ !== 1'b0) x_ = 1'bx;
    always @(tmax) if (tmax == gen) x_ = 1'b0;
    assign X = x_;

    // Path delays (ns, rise/fall) and timing-check limits (ns): characterized typ values
    // from lib/skerro_typ_1p20V_25C.lib, lookup values at the
    // middle point of every lookup (index len//2 of each axis):
    //   TIMING_DELAY_7x7ds1 input_net_transition 0.3294, total_output_net_capacitance 0.0648
    //   CONSTRAINT_4x4 constrained_pin_transition 1.263, related_pin_transition 1.263
    // An SDF written from the same Liberty (OpenSTA write_sdf) sets the delays
    // for the real slew and load.
    /* verilator lint_off UNUSEDSIGNAL */
    /* verilator lint_off UNDRIVEN */
    reg notifier;   // toggled by a timing-check violation
    /* verilator lint_on UNDRIVEN */
    /* verilator lint_on UNUSEDSIGNAL */
    /* verilator lint_off SPECIFYIGN */
    specify
        if (A) (A => X) = (0.5073, 2.9857);
        $width(posedge A, 0.0484, 0, notifier);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
