// Decimator reset test: unknown outputs after reset release, with held, random and unknown inputs
`timescale 1ns / 1ps

module decimator_reset_tb;

    localparam realtime HalfPeriod = 3906.25ns;
    localparam int Ratio = 64;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        rot = 1'bx;
    logic [14:0] therm = 'x;
    logic [21:0] data;
    logic        valid;

    saunify_decimator dut (.clk(clk), .rst_n(rst_n), .rot(rot), .therm(therm), .data(data), .valid(valid));

    always #HalfPeriod clk = ~clk;

    // inputs
    // Each pattern is held, stepped or random, and the thermometer and rot
    // are unknown while reset is asserted, as after power-up.
    localparam int Held = 0, Random = 1, Stepped = 2;
    int pattern = Held;
    int seed = 11;
    logic [14:0] level = '0;
    logic        rot_level = 1'b0;

    always @(negedge clk) begin
        if (!rst_n) begin
            therm <= 'x;
            rot <= 1'bx;
        end else begin
            rot <= rot_level;
            case (pattern)
                Held:    therm <= level;
                Random:  therm <= 15'($urandom(seed));
                Stepped: therm <= ($urandom(seed) % 4 == 0) ? ~therm : therm;
            endcase
        end
    end

    // output checks
    logic released = 1'b0;
    int   unknown_outputs = 0;
    int   reset_errors = 0;
    int   outputs = 0;

    task automatic check_outputs(input string when);
        if (released && (^{data, valid}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("unknown output at %0t (%s): data %b valid %b", $time, when, data, valid);
        end
    endtask

    always @(posedge clk) begin
        check_outputs("rising edge");
        if (released && valid === 1'b1) outputs++;
    end

    always @(negedge clk) check_outputs("falling edge");

    // reset sequences
    task automatic assert_reset(input realtime offset, input int clocks);
        @(posedge clk);
        #offset rst_n = 1'b0;
        #1ns;
        check_outputs("reset asserted");
        if (data !== '0 || valid !== 1'b0) begin
            reset_errors++;
            $display("outputs not cleared by reset at %0t: data %b valid %b", $time, data, valid);
        end
        repeat (clocks) @(posedge clk);
    endtask

    task automatic release_reset(input realtime offset, input int clocks);
        @(posedge clk);
        #offset rst_n = 1'b1;
        released = 1'b1;
        repeat (clocks) @(posedge clk);
    endtask

    initial begin
        // power-up, reset from time zero, released between edges
        repeat (3) @(posedge clk);
        pattern = Held;
        level = 15'h7fff;
        release_reset(1500ns, 4 * Ratio + 7);

        // mid-run resets at several offsets from the clock edge, rot high
        pattern = Random;
        rot_level = 1'b1;
        assert_reset(10ns, 2);
        release_reset(3906.25ns, 3 * Ratio + 30);

        pattern = Held;
        level = 15'h00ff;
        assert_reset(3000ns, 1);
        release_reset(0.5ns, 5 * Ratio);

        // a pulse shorter than a clock period
        pattern = Stepped;
        @(posedge clk);
        #2000ns rst_n = 1'b0;
        #500ns rst_n = 1'b1;
        repeat (4 * Ratio) @(posedge clk);

        // reset held over many output periods with random inputs, rot low
        pattern = Random;
        rot_level = 1'b0;
        assert_reset(100ns, 2 * Ratio);
        release_reset(7000ns, 4 * Ratio);

        pattern = Held;
        level = '0;
        assert_reset(3906.25ns, 3);
        release_reset(20ns, 4 * Ratio);

        $display("outputs = %0d", outputs);
        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
