// Decimator testbench: the model's codes, or rotated blocks, through the decimator, against a direct sinc3 convolution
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
    logic        rot = 1'b0;
    logic [14:0] code;
    logic [14:0] therm = '0;
    logic [21:0] data;
    logic        valid;

    saunify_model model (.clk(clk), .therm(code));
    saunify_decimator dut (.clk(clk), .rst_n(rst_n), .rot(rot), .therm(therm), .data(data), .valid(valid));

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

    function automatic int plain_ones(input logic [14:0] value);
        int ones = 0;
        for (int i = 0; i < 15; i++) ones += int'(value[i]);
        return ones;
    endfunction

    // block of ones starting at latch start, wrapping from latch 14 to latch 0
    function automatic logic [14:0] block(input int start, input int ones);
        logic [14:0] value = '0;
        for (int i = 0; i < ones; i++) value[(start + i) % 15] = 1'b1;
        return value;
    endfunction

    // rotated blocks
    // In the directed mode every code is a block of 0 to 15 ones at a seeded
    // start, in place of the model's code, and rot toggles at a seeded rate,
    // so both counts and the registering of rot with its code are exercised.
    int directed;
    int toggle_rate;
    int pattern_seed;
    int seen [15][16];

    initial foreach (seen[i, j]) seen[i][j] = 0;

    // bubbles on the way to the decimator
    // A comparator that resolves late can flip one output bit. The flips are
    // seeded, so a failing case repeats, and never reach the model's loop.
    int bubble_rate;
    int bubble_seed;
    int bubbles = 0;

    always @(negedge clk) begin
        logic [14:0] next;
        next = code;
        if (directed != 0) begin
            int start, ones;
            start = $urandom(pattern_seed) % 15;
            ones = $urandom(pattern_seed) % 16;
            next = block(start, ones);
            if (rst_n && rot) seen[start][ones]++;
            if ($urandom(pattern_seed) % 1000 < toggle_rate) rot <= ~rot;
        end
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
    int     altered = 0;
    longint expected;

    initial foreach (history[i]) history[i] = 0;

    always @(posedge clk) begin
        if (rst_n) begin
            edges++;
            history[edges % History] = (edges <= Retiming) ? 0
                                     : rot ? plain_ones(therm) : corrected_ones(therm);
            if (edges > Retiming && rot && plain_ones(therm) != corrected_ones(therm)) altered++;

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
    int rotate;

    initial begin
        if (!$value$plusargs("cycles=%d", cycles)) cycles = 8192;
        if (!$value$plusargs("bubbles=%d", bubble_rate)) bubble_rate = 0;
        if (!$value$plusargs("seed=%d", bubble_seed)) bubble_seed = 1;
        if (!$value$plusargs("rotate=%d", rotate)) rotate = 0;
        if (!$value$plusargs("directed=%d", directed)) directed = 0;
        if (!$value$plusargs("toggle=%d", toggle_rate)) toggle_rate = 0;
        pattern_seed = bubble_seed + 104729;
        bubble_seed = bubble_seed + 7919;
        rot = (rotate != 0);

        // release between edges, after the model has run a few cycles
        repeat (5) @(posedge clk);
        #1000ns rst_n = 1'b1;
        repeat (cycles) @(posedge clk);
        #1ns;

        // every start and count of a block, the wrap and codes 1 and 14 among them
        if (directed != 0)
            foreach (seen[i, j])
                if (seen[i][j] == 0) begin
                    failures++;
                    $display("no block of %0d ones at latch %0d with rot high", j, i);
                end

        // every output period after the first must have brought one output
        if (outputs < cycles / Ratio - 1) begin
            failures++;
            $display("only %0d outputs in %0d clocks", outputs, cycles);
        end
        $display("bubbles %0d", bubbles);
        $display("altered = %0d", altered);
        $display("outputs = %0d", outputs);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
