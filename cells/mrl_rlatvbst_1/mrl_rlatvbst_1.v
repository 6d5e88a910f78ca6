// mrl_rlatvbst_1: the VB-ST retention latch, as a Verilog model in the kit's style.
// Q follows D while GATE = 1 and SLEEP_B = 1, and holds otherwise: SLEEP_B = 0 keeps the state whatever
// GATE does. The enable is GATE & SLEEP_B, as the cell's NAND and inverter on VDDC make it. The function
// is the project's own UDP mrl_latch (cells/mrl_udp.v); no delay is written here: specify blocks come from
// the Liberty tables (design review R-13). Power pins are not modelled, as in the kit's models, so VDD
// going off is not modelled either.
`timescale 1ns/10ps

`include "../mrl_udp.v"

`celldefine
module mrl_rlatvbst_1 (Q, D, GATE, SLEEP_B);
    output Q;
    input D, GATE, SLEEP_B;
    reg notifier;
    wire en, iq;

    and (en, GATE, SLEEP_B);
    mrl_latch (iq, notifier, en, D);
    buf (Q, iq);
endmodule
`endcelldefine
