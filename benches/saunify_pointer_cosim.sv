// The pointer for ngspice's d_cosim (simulation="ivlng"), with one input
// and one output vector, since vlnggen and ivlng reorder separate ports.
// ivlng keeps each port's value in one 32-bit word, and a port of more bits
// hangs the transient, so p is left out: it is the index of the high sel.
// The element lists each vector's bits from the highest down.
// din:  0 clk, 1 rst_n, 2 rot, 17:3 therm[14:0]
// dout: 14:0 sel[14:0], 29:15 selb[14:0]

`timescale 1ns / 1ps

module saunify_pointer_cosim (
    input  logic [17:0] din,
    output logic [29:0] dout
);

    logic [3:0] p;

    saunify_pointer pointer (
        .clk(din[0]),
        .rst_n(din[1]),
        .rot(din[2]),
        .therm(din[17:3]),
        .p(p),
        .sel(dout[14:0]),
        .selb(dout[29:15])
    );

endmodule
