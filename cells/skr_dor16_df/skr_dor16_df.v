// skr_dor16_df: Domino OR16, diode-footed with current mirror: every A input must be low while CLK is low
// Behavioural model written by skerro.verilog from cells/skr_dor16_df/skr_dor16_df.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_dor16_df (X, A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15, CLK
`ifdef USE_POWER_PINS
    , VDD, VSS
`endif
);
    output X;
    input A0;
    input A1;
    input A2;
    input A3;
    input A4;
    input A5;
    input A6;
    input A7;
    input A8;
    input A9;
    input A10;
    input A11;
    input A12;
    input A13;
    input A14;
    input A15;
    input CLK;
`ifdef USE_POWER_PINS
    inout VDD;
    inout VSS;
`endif

    // Domino (sfld): CLK low precharges (X = 0), CLK high evaluates.
    // Circuit style df (skerro.domino), modelled as footless: inputs must be low while CLK is low.
    // footless: a pull-down input high in precharge fights the precharge, X = x.
    // In evaluate X rises when pd is 1 and holds 1 until CLK falls
    // (the discharged dynamic node does not recover within the phase).
    wire pd = (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15);
    reg  q;

    always @(CLK or pd) begin
        if (CLK === 1'b0)
            q = (pd === 1'b0) ? 1'b0 : 1'bx;
        else if (CLK === 1'b1)
            q = q | pd;
        else
            q = 1'bx;
    end

    assign X = q;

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
        (A0 => X) = (1.1077, 1.1077);
        (A1 => X) = (1.1076, 1.1076);
        (A2 => X) = (1.1076, 1.1076);
        (A3 => X) = (1.1074, 1.1074);
        (A4 => X) = (1.1076, 1.1076);
        (A5 => X) = (1.1073, 1.1073);
        (A6 => X) = (1.1076, 1.1076);
        (A7 => X) = (1.1074, 1.1074);
        (A8 => X) = (1.1076, 1.1076);
        (A9 => X) = (1.1074, 1.1074);
        (A10 => X) = (1.1076, 1.1076);
        (A11 => X) = (1.1074, 1.1074);
        (A12 => X) = (1.1076, 1.1076);
        (A13 => X) = (1.1074, 1.1074);
        (A14 => X) = (1.1077, 1.1077);
        (A15 => X) = (1.1074, 1.1074);
        (CLK => X) = (0.5373, 0.5373);
        $hold(posedge CLK, posedge A0, 0.0000, notifier);
        $hold(posedge CLK, negedge A0, 0.0000, notifier);
        $setup(posedge A0, negedge CLK, 0.0000, notifier);
        $setup(negedge A0, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A1, 0.0000, notifier);
        $hold(posedge CLK, negedge A1, 0.0000, notifier);
        $setup(posedge A1, negedge CLK, 0.0000, notifier);
        $setup(negedge A1, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A2, 0.0000, notifier);
        $hold(posedge CLK, negedge A2, 0.0000, notifier);
        $setup(posedge A2, negedge CLK, 0.0000, notifier);
        $setup(negedge A2, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A3, 0.0000, notifier);
        $hold(posedge CLK, negedge A3, 0.0000, notifier);
        $setup(posedge A3, negedge CLK, 0.0000, notifier);
        $setup(negedge A3, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A4, 0.0000, notifier);
        $hold(posedge CLK, negedge A4, 0.0000, notifier);
        $setup(posedge A4, negedge CLK, 0.0000, notifier);
        $setup(negedge A4, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A5, 0.0000, notifier);
        $hold(posedge CLK, negedge A5, 0.0000, notifier);
        $setup(posedge A5, negedge CLK, 0.0000, notifier);
        $setup(negedge A5, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A6, 0.0000, notifier);
        $hold(posedge CLK, negedge A6, 0.0000, notifier);
        $setup(posedge A6, negedge CLK, 0.0000, notifier);
        $setup(negedge A6, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A7, 0.0000, notifier);
        $hold(posedge CLK, negedge A7, 0.0000, notifier);
        $setup(posedge A7, negedge CLK, 0.0000, notifier);
        $setup(negedge A7, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A8, 0.0000, notifier);
        $hold(posedge CLK, negedge A8, 0.0000, notifier);
        $setup(posedge A8, negedge CLK, 0.0000, notifier);
        $setup(negedge A8, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A9, 0.0000, notifier);
        $hold(posedge CLK, negedge A9, 0.0000, notifier);
        $setup(posedge A9, negedge CLK, 0.0000, notifier);
        $setup(negedge A9, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A10, 0.0000, notifier);
        $hold(posedge CLK, negedge A10, 0.0000, notifier);
        $setup(posedge A10, negedge CLK, 0.0000, notifier);
        $setup(negedge A10, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A11, 0.0000, notifier);
        $hold(posedge CLK, negedge A11, 0.0000, notifier);
        $setup(posedge A11, negedge CLK, 0.0000, notifier);
        $setup(negedge A11, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A12, 0.0000, notifier);
        $hold(posedge CLK, negedge A12, 0.0000, notifier);
        $setup(posedge A12, negedge CLK, 0.0000, notifier);
        $setup(negedge A12, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A13, 0.0000, notifier);
        $hold(posedge CLK, negedge A13, 0.0000, notifier);
        $setup(posedge A13, negedge CLK, 0.0000, notifier);
        $setup(negedge A13, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A14, 0.0000, notifier);
        $hold(posedge CLK, negedge A14, 0.0000, notifier);
        $setup(posedge A14, negedge CLK, 0.0000, notifier);
        $setup(negedge A14, negedge CLK, 0.0000, notifier);
        $hold(posedge CLK, posedge A15, 0.0000, notifier);
        $hold(posedge CLK, negedge A15, 0.0000, notifier);
        $setup(posedge A15, negedge CLK, 0.0000, notifier);
        $setup(negedge A15, negedge CLK, 0.0000, notifier);
        $width(posedge CLK, 0.5413, 0, notifier);
        $width(negedge CLK, 0.1296, 0, notifier);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
