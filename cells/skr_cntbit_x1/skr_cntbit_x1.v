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
    // A reset held from time 0 gives no event the always blocks are sure to see
    // (their start races the testbench's initial values): once every time-0
    // assignment is done (zero delay), take the levels as they are, without an edge.
    initial begin
        #0;
        if (RST === 1'b1) q = 1'b0;
        t_last = T;
        k_last = SCK;
    end
    assign Q = q;
    assign SO = so;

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
        (posedge T => (Q : T)) = (0.6217, 0.8672);
        (posedge RST => (Q : 1'b0)) = (0.8349, 0.8349);
        (posedge SCK => (SO : SCK)) = (0.5783, 0.7981);
        $width(posedge T, 0.2050, 0, notifier);
        $width(negedge T, 0.1006, 0, notifier);
        $recrem(negedge RST, posedge T, 0.4221, -0.2662, notifier);
        $width(posedge RST, 0.1180, 0, notifier);
        $setuphold(posedge SCK, posedge LD, 0.4316, -0.2344, notifier);
        $setuphold(posedge SCK, negedge LD, 0.2921, -0.1431, notifier);
        $setuphold(posedge SCK, posedge SI, 0.3956, -0.1960, notifier);
        $setuphold(posedge SCK, negedge SI, 0.2553, -0.1162, notifier);
        $width(posedge SCK, 0.1383, 0, notifier);
        $width(negedge SCK, 0.0890, 0, notifier);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
