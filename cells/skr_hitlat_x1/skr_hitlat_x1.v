// skr_hitlat_x1: Hit latch: HIT sets, RD clears, HIT wins when both are high
// Behavioural model written by skerro.verilog from cells/skr_hitlat_x1/skr_hitlat_x1.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_hitlat_x1 (Q, HIT, RD
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    output Q;
    input HIT;
    input RD;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif

    // HIT sets, RD clears; HIT wins while both are high: Q = HIT | (Q & !RD).
    reg q;
    always @(HIT or RD)
        q = HIT | (q & ~RD);
    assign Q = q;

    // Path delays (ns, rise/fall) and timing-check limits (ns):
    // placeholders until characterization; the Liberty timing replaces them.
    /* verilator lint_off SPECIFYIGN */
    specify
        (HIT => Q) = (0.05, 0.05);
        (RD => Q) = (0.05, 0.05);
        // HIT falling near RD's fall is a race (cleared before the window, kept after)
        $setup(HIT, negedge RD, 0.0);
        $hold(negedge RD, HIT, 0.0);
        $width(posedge HIT, 0.0);
        $width(posedge RD, 0.0);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
