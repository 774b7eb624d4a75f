// skr_dor16_lck: Domino OR16, long-channel keeper + open-loop difference amplifier (OLDA): inputs may be high during precharge
// Behavioural model written by skerro.verilog from cells/skr_dor16_lck/skr_dor16_lck.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_dor16_lck (X, A0, A1, A2, A3, A4, A5, A6, A7, A8, A9, A10, A11, A12, A13, A14, A15, CLK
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

    // Domino (ftd): CLK low precharges (X = 0), CLK high evaluates.
    // Circuit style lck (skerro.domino), modelled as footed: inputs may be high while CLK is low.
    // footed: the foot device is off in precharge, X = 0.
    // In evaluate X rises when pd is 1 and holds 1 until CLK falls
    // (the discharged dynamic node does not recover within the phase).
    wire pd = (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7 | A8 | A9 | A10 | A11 | A12 | A13 | A14 | A15);
    reg  q;

    always @(CLK or pd) begin
        if (CLK === 1'b0)
            q = 1'b0;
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
        (A0 => X) = (1.1525, 1.1525);
        (A1 => X) = (1.1489, 1.1489);
        (A2 => X) = (1.1492, 1.1492);
        (A3 => X) = (1.1481, 1.1481);
        (A4 => X) = (1.1491, 1.1491);
        (A5 => X) = (1.1481, 1.1481);
        (A6 => X) = (1.1491, 1.1491);
        (A7 => X) = (1.1481, 1.1481);
        (A8 => X) = (1.1491, 1.1491);
        (A9 => X) = (1.1481, 1.1481);
        (A10 => X) = (1.1491, 1.1491);
        (A11 => X) = (1.1483, 1.1483);
        (A12 => X) = (1.1492, 1.1492);
        (A13 => X) = (1.1481, 1.1481);
        (A14 => X) = (1.1494, 1.1494);
        (A15 => X) = (1.1483, 1.1483);
        (CLK => X) = (0.8627, 0.9429);
        $width(posedge CLK, 0.7617, 0, notifier);
        $width(negedge CLK, 0.6544, 0, notifier);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
