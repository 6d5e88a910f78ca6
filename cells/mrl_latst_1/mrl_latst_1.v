// mrl_latst_1: the Schmitt-trigger latch (the paper's section 2.2), as a Verilog model in the kit's style.
// A positive-level D latch: Q follows D while GATE = 1 and holds while GATE = 0. The function is the
// project's own UDP mrl_latch (cells/mrl_udp.v); no delay is written here: specify blocks come from the
// Liberty tables (design review R-13). Power pins are not modelled, as in the kit's models.
`timescale 1ns/10ps

`include "../mrl_udp.v"

`celldefine
module mrl_latst_1 (Q, D, GATE);
    output Q;
    input D, GATE;
    reg notifier;
    wire iq;

    mrl_latch (iq, notifier, GATE, D);
    buf (Q, iq);
endmodule
`endcelldefine
