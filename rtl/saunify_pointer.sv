// The pointer of threshold rotation. With rot high, latch j compares against
// threshold (j - p) mod 15, and p moves on by the ones count of the code at
// each rising clock edge (the start of P1), from the code held since the
// strobe in P2. With rot low p stays at 0, the plain loop. sel is the one-hot
// of p and selb its complement; they drive the rotator's switches.

module saunify_pointer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rot,
    input  logic [14:0] therm,
    output logic [3:0]  p,
    output logic [14:0] sel,
    output logic [14:0] selb
);

    localparam int Levels = 15;

    // reset retiming, as in the decimator
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // ones count
    logic [3:0] ones;

    always_comb begin
        ones = '0;
        for (int i = 0; i < Levels; i++)
            ones = ones + {3'b000, therm[i]};
    end

    // next pointer
    // The sum is at most 14 + 15 = 29, so one subtraction of 15 is the
    // modulo. An end-around carry would close a combinational loop.
    logic [4:0] sum, wrapped;
    logic [3:0] p_next;

    assign sum = {1'b0, p} + {1'b0, ones};
    assign wrapped = sum - 5'(Levels);
    assign p_next = !rot ? '0 : (sum >= 5'(Levels)) ? wrapped[3:0] : sum[3:0];

    // one-hot of the next pointer
    logic [14:0] sel_next;

    always_comb begin
        for (int j = 0; j < Levels; j++)
            sel_next[j] = (p_next == 4'(j));
    end

    // pointer and select registers
    // The select lines come straight from flip-flops, so no decode glitch
    // reaches an analog switch.
    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            p    <= '0;
            sel  <= 15'b000_0000_0000_0001;
            selb <= 15'b111_1111_1111_1110;
        end else begin
            p    <= p_next;
            sel  <= sel_next;
            selb <= ~sel_next;
        end
    end

endmodule
