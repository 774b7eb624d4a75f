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
    // HIT or RD held from time 0: apply it once every time-0 assignment is done
    // (the always block may start after the testbench's initial values are set).
    initial #0 q = HIT | (q & ~RD);
    assign Q = q;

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
        (negedge HIT => (Q : 1'b1)) = (0.5190, 0.5190);
        (posedge RD => (Q : 1'b0)) = (0.6696, 0.6696);
        // HIT non_seq_hold_falling against RD: in the Liberty (a timer checks it), no Verilog check
        $width(posedge HIT, 0.0745, 0, notifier);
        $width(posedge RD, 0.0658, 0, notifier);
    endspecify
    /* verilator lint_on SPECIFYIGN */
endmodule
`endcelldefine
