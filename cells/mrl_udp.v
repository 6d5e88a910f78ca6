// ------------------------------------------------------------------------
// mrl_udp.v    latch primitive shared by the cell models
// ------------------------------------------------------------------------

// Guard, so that several models can be read in one run.
`ifdef _udp_def_mrl_latch_
`else
`define _udp_def_mrl_latch_

// An x on en keeps q only where d already equals it. Any change of the notifier v makes q unknown.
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
