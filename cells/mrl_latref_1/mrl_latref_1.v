// ------------------------------------------------------------------------
// mrl_latref_1.v    reference latch, Verilog model
// ------------------------------------------------------------------------
`timescale 1ns/10ps

// Put the cell's folder on the include path (-I cells/mrl_latref_1), because iverilog resolves
// the include against it and not against this file.
`include "../mrl_udp.v"

`celldefine
module mrl_latref_1 (Q, D, GATE);
    output Q;
    input D, GATE;
    reg notifier;
    wire iq;

    mrl_latch (iq, notifier, GATE, D);
    buf (Q, iq);
endmodule
`endcelldefine
