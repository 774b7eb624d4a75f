// skr_tokpass_x1: Token pass: TO = TI & !REQ, GNT = TI & REQ
// Behavioural model written by skerro.verilog from cells/skr_tokpass_x1/skr_tokpass_x1.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_tokpass_x1 (TO, GNT, TI, REQ
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    output TO;
    output GNT;
    input TI;
    input REQ;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif

    // The token goes on when this pixel has no request; it is granted here when it has.
    assign TO = TI & ~REQ;
    assign GNT = TI & REQ;

    // Path delays (ns, rise/fall) and timing-check limits (ns):
    // placeholders until characterization; the Liberty timing replaces them.
    /* verilator lint_off SPECIFYIGN */
    specify
        (TI => TO) = (0.05, 0.05);
        (REQ => TO) = (0.05, 0.05);
        (TI => GNT) = (0.05, 0.05);
        (REQ => GNT) = (0.05, 0.05);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
