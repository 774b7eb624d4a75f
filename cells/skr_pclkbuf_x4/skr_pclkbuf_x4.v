// skr_pclkbuf_x4: Precharge clock buffer, non-inverting, x4
// Behavioural model written by skerro.verilog from cells/skr_pclkbuf_x4/skr_pclkbuf_x4.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_pclkbuf_x4 (X, A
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

    // Function: X = A
    assign X = A;

    // Path delays (ns, rise/fall): placeholders until characterization;
    // the Liberty timing replaces them.
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => X) = (0.05, 0.05);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
