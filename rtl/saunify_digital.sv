// The logic of saunify on the modulator clock: the decimator and the pointer
// of threshold rotation, both on the code D[14:0] of the quantizer.

module saunify_digital (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rot,
    input  logic [14:0] therm,
    output logic [21:0] data,
    output logic        valid,
    output logic [3:0]  p,
    output logic [14:0] sel,
    output logic [14:0] selb
);

    saunify_decimator decimator (.clk(clk), .rst_n(rst_n), .rot(rot), .therm(therm), .data(data), .valid(valid));

    saunify_pointer pointer (.clk(clk), .rst_n(rst_n), .rot(rot), .therm(therm), .p(p), .sel(sel), .selb(selb));

endmodule
