// Pointer testbench: directed and seeded codes against a reference pointer, with rot toggled
`timescale 1ns / 1ps

module pointer_tb;

    localparam realtime HalfPeriod = 3906.25ns;
    // the pointer retimes its reset release by two clocks, as the decimator
    localparam int Retiming = 2;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        rot = 1'b0;
    logic [14:0] therm = '0;
    logic [3:0]  p;
    logic [14:0] sel;
    logic [14:0] selb;

    saunify_pointer dut (.clk(clk), .rst_n(rst_n), .rot(rot), .therm(therm), .p(p), .sel(sel), .selb(selb));

    always #HalfPeriod clk = ~clk;

    // codes
    function automatic int ones_of(input logic [14:0] value);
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

    // reference pointer and checks
    // The code and rot are applied on the falling edge and sampled by the
    // rising one; the outputs are checked just after it.
    int expected = 0;
    int edges = 0;
    int cycles = 0;
    int failures = 0;
    int sums_of_15 = 0;
    int sums_of_29 = 0;
    int rot_drops = 0;

    always @(posedge clk) begin
        if (!rst_n) begin
            edges = 0;
            expected = 0;
        end else begin
            edges++;
            if (edges > Retiming) begin
                if (rot && expected + ones_of(therm) == 15) sums_of_15++;
                if (rot && expected + ones_of(therm) == 29) sums_of_29++;
                if (!rot && expected != 0) rot_drops++;
                expected = rot ? (expected + ones_of(therm)) % 15 : 0;
            end
        end
        #1ns check();
    end

    task automatic check();
        logic [14:0] onehot;
        onehot = 15'b1 << expected;
        cycles++;
        if (p !== 4'(expected) || sel !== onehot || selb !== ~onehot || !$onehot(sel)) begin
            failures++;
            if (failures <= 10)
                $display("mismatch at %0t: p %0d sel %b selb %b, expected p %0d", $time, p, sel, selb, expected);
        end
    endtask

    // one code and rot level for the next rising edge
    // At the falling edge the reference already holds the pointer that the
    // next rising edge adds the code to, so blocks start there, as in the
    // rotated loop.
    task automatic apply(input logic level, input logic [14:0] code);
        @(negedge clk);
        rot = level;
        therm = code;
    endtask

    task automatic apply_block(input logic level, input int ones);
        @(negedge clk);
        rot = level;
        therm = block(expected, ones);
    endtask

    // run
    int seed;
    int random_cycles;

    initial begin
        if (!$value$plusargs("seed=%d", seed)) seed = 1;
        if (!$value$plusargs("cycles=%d", random_cycles)) random_cycles = 4000;

        // rot high through reset and its retiming: p stays 0
        rot = 1'b1;
        therm = block(0, 5);
        repeat (3) @(posedge clk);
        #1000ns rst_n = 1'b1;
        repeat (Retiming) apply(1'b1, block(0, 5));

        // codes 0 and 15 leave p where it is
        apply_block(1'b1, 3);
        apply(1'b1, '0);
        apply(1'b1, '1);
        apply(1'b1, '0);

        // p + ones = 15 from every p, then 29 from p = 14
        for (int target = 0; target < 15; target++) begin
            apply_block(1'b1, (target - expected + 15) % 15);
            apply_block(1'b1, 15 - target);
        end
        apply_block(1'b1, 14);
        apply(1'b1, '1);
        apply(1'b1, '1);

        // zero input: codes 7 and 8 in turn, wrapping every other cycle
        for (int k = 0; k < 60; k++) apply_block(1'b1, 7 + k % 2);

        // rot dropped while running, then counting again from 0
        for (int k = 0; k < 15; k++) begin
            apply_block(1'b1, 4 + k % 11);
            apply_block(1'b1, 9);
            apply(1'b0, block(0, 6));
            apply(1'b0, block(0, 11));
            apply_block(1'b1, 3 + k % 5);
        end

        // seeded codes and rot, any bit pattern or a rotated block
        for (int k = 0; k < random_cycles; k++) begin
            logic level;
            level = ($urandom(seed) % 100) >= 3;
            if ($urandom(seed) % 2 == 0) apply(level, 15'($urandom(seed)));
            else                         apply_block(level, $urandom(seed) % 16);
        end
        @(posedge clk);
        #2ns;

        // the cases above must have been reached
        if (sums_of_15 == 0 || sums_of_29 == 0 || rot_drops == 0) begin
            failures++;
            $display("cases not reached: p + ones = 15 %0d times, = 29 %0d times, rot dropped %0d times",
                     sums_of_15, sums_of_29, rot_drops);
        end
        $display("sums_of_15 = %0d", sums_of_15);
        $display("sums_of_29 = %0d", sums_of_29);
        $display("rot_drops = %0d", rot_drops);
        $display("cycles = %0d", cycles);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
