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

    // Path delays (ns, rise/fall) and timing-check limits (ns): characterized typ values
    // from lib/skerro_typ_1p20V_25C.lib, lookup values at the
    // middle point of every lookup (index len//2 of each axis):
    //   TIMING_DELAY_7x7ds1 input_net_transition 0.3294, total_output_net_capacitance 0.0648
    //   CONSTRAINT_4x4 constrained_pin_transition 1.263, related_pin_transition 1.263
    // An SDF written from the same Liberty (OpenSTA write_sdf) sets the delays
    // for the real slew and load.
    /* verilator lint_off SPECIFYIGN */
    specify
        (A => X) = (0.2648, 0.2597);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
