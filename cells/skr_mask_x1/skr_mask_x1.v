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
    // EN held high from time 0: take D once every time-0 assignment is done.
    initial #0 if (EN === 1'b1) q = D;
    assign Q = q;
    assign QN = ~q;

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
        (D => Q) = (0.5630, 0.6308);
        (posedge EN => (Q : EN)) = (0.5444, 0.6567);
        (D => QN) = (0.6335, 0.6260);
        (posedge EN => (QN : EN)) = (0.6620, 0.6071);
        $setuphold(negedge EN, posedge D, 0.8329, -0.5416, notifier);
        $setuphold(negedge EN, negedge D, 0.2407, -0.1968, notifier);
        $width(posedge EN, 0.0861, 0, notifier);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
