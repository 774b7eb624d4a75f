// skr_mask_x1: Mask latch: Q = D while EN is high, holds while EN is low; QN = !Q
// Behavioural model written by skerro.verilog from cells/skr_mask_x1/skr_mask_x1.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_mask_x1 (Q, QN, D, EN
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    output Q;
    output QN;
    input D;
    input EN;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif

    // Q = D while EN is high; Q holds while EN is low; QN = !Q.
    reg q;
    always @(D or EN)
        q = (EN === 1'b1) ? D : (EN === 1'b0 || q === D) ? q : 1'bx;
    assign Q = q;
    assign QN = ~q;

    // Path delays (ns, rise/fall) and timing-check limits (ns):
    // placeholders until characterization; the Liberty timing replaces them.
    /* verilator lint_off SPECIFYIGN */
    specify
        (D => Q) = (0.05, 0.05);
        (EN => Q) = (0.05, 0.05);
        (D => QN) = (0.05, 0.05);
        (EN => QN) = (0.05, 0.05);
        $setup(D, negedge EN, 0.0);
        $hold(negedge EN, D, 0.0);
        $width(posedge EN, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
