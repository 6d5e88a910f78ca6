// The project's own Verilog primitives, which the cells' models include (cells/CELL/CELL.v:
// `include "../mrl_udp.v"). A simulator finds it with the cell's folder on its include path, as
// signoff's logic check gives iverilog (-I cells/CELL). The guard lets several models be read together.
`ifdef _udp_def_mrl_latch_
`else
`define _udp_def_mrl_latch_
// q follows d while en = 1, holds while en = 0; an x on en keeps q only where d equals it.
// A change of the notifier v makes q unknown.
primitive mrl_latch (q, v, en, d);
    output q;
    reg q;
    input v, en, d;
    table
    //  v en d : q : q+
        * ?  ? : ? : x;
        ? 1  0 : ? : 0;
        ? 1  1 : ? : 1;
        ? x  0 : 0 : -;
        ? x  1 : 1 : -;
        ? 0  ? : ? : -;
    endtable
endprimitive
`endif
