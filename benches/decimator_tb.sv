// Decimator testbench: the model's codes through the decimator, against a direct sinc3 convolution
`timescale 1ns / 1ps

module decimator_tb;

    localparam realtime HalfPeriod = 3906.25ns;
    localparam int Ratio = 64;
    localparam int Taps = 3 * (Ratio - 1) + 1;
    localparam int History = 256;
    // the decimator retimes its reset release by two clocks, and a code
    // sampled on one edge reaches an output seen five edges later
    localparam int Retiming = 2;
    localparam int Latency = 5;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic [14:0] code;
    logic [14:0] therm = '0;
    logic [21:0] data;
    logic        valid;

    saunify_model model (.clk(clk), .therm(code));
    saunify_decimator dut (.clk(clk), .rst_n(rst_n), .therm(therm), .data(data), .valid(valid));

    always #HalfPeriod clk = ~clk;

    // sinc3 impulse response
    longint taps [Taps];

    initial begin
        longint box [Ratio];
        longint pair [2 * Ratio - 1];
        foreach (box[i]) box[i] = 1;
        foreach (pair[i]) pair[i] = 0;
        foreach (taps[i]) taps[i] = 0;
        foreach (box[i]) foreach (box[j]) pair[i + j] += box[i] * box[j];
        foreach (pair[i]) foreach (box[j]) taps[i + j] += pair[i] * box[j];
    end

    // own bubble fix and ones count
    function automatic int corrected_ones(input logic [14:0] value);
        int ones = 0;
        for (int i = 0; i < 15; i++) begin
            int below = (i == 0) ? 1 : int'(value[i - 1]);
            int above = (i == 14) ? 0 : int'(value[i + 1]);
            if (below + int'(value[i]) + above >= 2) ones++;
        end
        return ones;
    endfunction

    // bubbles on the way to the decimator
    // A comparator that resolves late can flip one output bit. The flips are
    // seeded, so a failing case repeats, and never reach the model's loop.
    int bubble_rate;
    int bubble_seed;
    int bubbles = 0;

    always @(negedge clk) begin
        logic [14:0] next;
        next = code;
        if ($urandom(bubble_seed) % 1000 < bubble_rate) begin
            next[$urandom(bubble_seed) % 15] ^= 1'b1;
            bubbles++;
        end
        therm <= next;
    end

    // reference and comparison
    int     history [History];
    int     edges = 0;
    int     outputs = 0;
    int     failures = 0;
    int     last_valid = 0;
    longint expected;

    initial foreach (history[i]) history[i] = 0;

    always @(posedge clk) begin
        if (rst_n) begin
            edges++;
            history[edges % History] = (edges > Retiming) ? corrected_ones(therm) : 0;

            if (valid) begin
                expected = 0;
                for (int k = 0; k < Taps; k++)
                    if (edges - Latency - k > 0)
                        expected += taps[k] * history[(edges - Latency - k) % History];
                outputs++;
                if (data !== 22'(expected)) begin
                    failures++;
                    if (failures <= 5)
                        $display("mismatch at output %0d: data %0d, expected %0d", outputs, data, expected);
                end
                if (last_valid != 0 && edges - last_valid != Ratio) begin
                    failures++;
                    $display("valid after %0d clocks, not %0d", edges - last_valid, Ratio);
                end
                last_valid = edges;
            end
        end
    end

    // run
    int cycles;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 8192;
        if (!$value$plusargs("bubbles=%d", bubble_rate)) bubble_rate = 0;
        if (!$value$plusargs("seed=%d", bubble_seed)) bubble_seed = 1;
        bubble_seed = bubble_seed + 7919;

        // release between edges, after the model has run a few cycles
        repeat (5) @(posedge clk);
        #1000ns rst_n = 1'b1;
        repeat (cycles) @(posedge clk);
        #1ns;

        // every output period after the first must have brought one output
        if (outputs < cycles / Ratio - 1) begin
            failures++;
            $display("only %0d outputs in %0d clocks", outputs, cycles);
        end
        $display("bubbles %0d", bubbles);
        $display("outputs = %0d", outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
