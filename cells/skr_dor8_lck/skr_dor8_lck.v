// skr_dor8_lck: Domino OR8, long-channel keeper + open-loop difference amplifier (OLDA): inputs may be high during precharge
// Behavioural model written by skerro.verilog from cells/skr_dor8_lck/skr_dor8_lck.py;
// do not edit, regenerate with skerro.verilog.generate().
`timescale 1ns/1ps
`celldefine
module skr_dor8_lck (X, A0, A1, A2, A3, A4, A5, A6, A7, CLK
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
    wire pd = (A0 | A1 | A2 | A3 | A4 | A5 | A6 | A7);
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

    // Path delays (ns, rise/fall): placeholders until characterization;
    // the Liberty timing replaces them.
    /* verilator lint_off SPECIFYIGN */
    specify
        (A0 => X) = (0.05, 0.05);
        (A1 => X) = (0.05, 0.05);
        (A2 => X) = (0.05, 0.05);
        (A3 => X) = (0.05, 0.05);
        (A4 => X) = (0.05, 0.05);
        (A5 => X) = (0.05, 0.05);
        (A6 => X) = (0.05, 0.05);
        (A7 => X) = (0.05, 0.05);
        (CLK => X) = (0.05, 0.05);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
