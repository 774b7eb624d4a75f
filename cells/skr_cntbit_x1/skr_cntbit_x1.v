// skr_cntbit_x1: Toggle counter bit (rising T) with async reset, parallel load into a shift stage (SCK)
// Behavioural model written by skerro.verilog from cells/skr_cntbit_x1/skr_cntbit_x1.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_cntbit_x1 (Q, SO, T, RST, LD, SI, SCK
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    output Q;
    output SO;
    input T;
    input RST;
    input LD;
    input SI;
    input SCK;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif

    // Count: Q toggles on each rising edge of T; RST high forces Q = 0 at once.
    // Shift: on each rising edge of SCK, SO takes Q (LD high) or SI (LD low).
    reg q, so, t_last, k_last;
    always @(T or RST) begin
        if (RST === 1'b1) q = 1'b0;
        else if (RST !== 1'b0) q = 1'bx;
        else if (t_last === 1'b0 && T === 1'b1) q = ~q;
        else if ((t_last === 1'bx && T === 1'b1) || (t_last === 1'b0 && T === 1'bx)) q = 1'bx;
        t_last = T;
    end
    always @(SCK) begin
        if (k_last === 1'b0 && SCK === 1'b1)
            so = (LD === 1'b1) ? q : (LD === 1'b0) ? SI : ((q === SI) ? q : 1'bx);
        else if ((k_last === 1'bx && SCK === 1'b1) || (k_last === 1'b0 && SCK === 1'bx))
            so = 1'bx;
        k_last = SCK;
    end
    assign Q = q;
    assign SO = so;

    // Path delays (ns, rise/fall) and timing-check limits (ns):
    // placeholders until characterization; the Liberty timing replaces them.
    /* verilator lint_off SPECIFYIGN */
    specify
        (T => Q) = (0.05, 0.05);
        (RST => Q) = (0.05, 0.05);
        (SCK => SO) = (0.05, 0.05);
        // reset release against the count clock
        $recovery(negedge RST, posedge T, 0.0);
        $removal(negedge RST, posedge T, 0.0);
        // load select and shift data against the shift clock
        $setup(LD, posedge SCK, 0.0);
        $hold(posedge SCK, LD, 0.0);
        $setup(SI, posedge SCK, 0.0);
        $hold(posedge SCK, SI, 0.0);
        $width(posedge T, 0.0);
        $width(negedge T, 0.0);
        $width(posedge SCK, 0.0);
        $width(negedge SCK, 0.0);
        $width(posedge RST, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
