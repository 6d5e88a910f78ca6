// ------------------------------------------------------------------------
// mrl_latvbst_1.v    VB-ST latch, Verilog model
// ------------------------------------------------------------------------
`timescale 1ns/10ps

// Put the cell's folder on the include path (-I cells/mrl_latvbst_1), because iverilog resolves
// the include against it and not against this file.
`include "../mrl_udp.v"

`celldefine
module mrl_latvbst_1 (Q, D, GATE);
    output Q;
    input D, GATE;
    reg notifier;
    wire iq;

    mrl_latch (iq, notifier, GATE, D);
    buf (Q, iq);
endmodule
`endcelldefine
