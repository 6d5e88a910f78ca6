// ------------------------------------------------------------------------
// mrl_rlatvbst_1.v    VB-ST retention latch, Verilog model
// ------------------------------------------------------------------------
`timescale 1ns/10ps

// Put the cell's folder on the include path (-I cells/mrl_rlatvbst_1), because iverilog resolves
// the include against it and not against this file.
`include "../mrl_udp.v"

`celldefine
module mrl_rlatvbst_1 (Q, D, GATE, SLEEP_B);
    output Q;
    input D, GATE, SLEEP_B;
    reg notifier;
    wire en, iq;

    // SLEEP_B = 0 holds the state whatever GATE does. VDD going off is not modelled, because the
    // model has no power pins.
    and (en, GATE, SLEEP_B);
    mrl_latch (iq, notifier, en, D);
    buf (Q, iq);
endmodule
`endcelldefine
