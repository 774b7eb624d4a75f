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

    // Path delays (ns, rise/fall) and timing-check limits (ns): characterized typ values
    // from lib/skerro_typ_1p20V_25C.lib, lookup values at the
    // middle point of every lookup (index len//2 of each axis):
    //   TIMING_DELAY_7x7ds1 input_net_transition 0.3294, total_output_net_capacitance 0.0648
    //   CONSTRAINT_4x4 constrained_pin_transition 1.263, related_pin_transition 1.263
    // An SDF written from the same Liberty (OpenSTA write_sdf) sets the delays
    // for the real slew and load.
    /* verilator lint_off SPECIFYIGN */
    specify
        (TI => TO) = (0.3410, 0.3857);
        (REQ => TO) = (0.4226, 0.4434);
        (TI => GNT) = (0.5214, 0.5710);
        (REQ => GNT) = (0.5225, 0.5836);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
