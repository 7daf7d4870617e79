// Pointer reset test: unknown outputs after reset release, with held, random and unknown inputs
`timescale 1ns / 1ps

module pointer_reset_tb;

    localparam realtime HalfPeriod = 3906.25ns;

    logic        clk = 1'b0;
    logic        rst_n = 1'b0;
    logic        rot = 1'bx;
    logic [14:0] therm = 'x;
    logic [3:0]  p;
    logic [14:0] sel;
    logic [14:0] selb;

    saunify_pointer dut (.clk(clk), .rst_n(rst_n), .rot(rot), .therm(therm), .p(p), .sel(sel), .selb(selb));

    always #HalfPeriod clk = ~clk;

    // inputs
    // Each pattern is held, stepped or random, and the code and rot are
    // unknown while reset is asserted, as after power-up. Zero input makes
    // p + ones reach 15 every other cycle.
    localparam int Held = 0, Random = 1, Stepped = 2, ZeroInput = 3;
    int pattern = Held;
    int seed = 13;
    logic [14:0] level = '0;
    logic        rot_level = 1'b1;
    logic        odd = 1'b0;

    always @(negedge clk) begin
        if (!rst_n) begin
            therm <= 'x;
            rot <= 1'bx;
        end else begin
            rot <= rot_level;
            odd <= ~odd;
            case (pattern)
                Held:      therm <= level;
                Random:    therm <= 15'($urandom(seed));
                Stepped:   therm <= ($urandom(seed) % 4 == 0) ? ~therm : therm;
                ZeroInput: therm <= odd ? 15'h00ff : 15'h007f;
            endcase
        end
    end

    // output checks
    logic released = 1'b0;
    int   unknown_outputs = 0;
    int   reset_errors = 0;
    int   moves = 0;
    logic [3:0] last_p = '0;

    task automatic check_outputs(input string when);
        if (released && (^{p, sel, selb}) === 1'bx) begin
            unknown_outputs++;
            if (unknown_outputs <= 5)
                $display("unknown output at %0t (%s): p %b sel %b selb %b", $time, when, p, sel, selb);
        end
    endtask

    always @(posedge clk) begin
        check_outputs("rising edge");
        #1ns;
        if (released && rst_n && p !== last_p) moves++;
        last_p = p;
    end

    always @(negedge clk) check_outputs("falling edge");

    // reset sequences
    task automatic assert_reset(input realtime offset, input int clocks);
        @(posedge clk);
        #offset rst_n = 1'b0;
        #1ns;
        check_outputs("reset asserted");
        if (p !== '0 || sel !== 15'b1 || selb !== ~15'b1) begin
            reset_errors++;
            $display("outputs not cleared by reset at %0t: p %b sel %b selb %b", $time, p, sel, selb);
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
        pattern = ZeroInput;
        release_reset(1500ns, 200);

        // mid-run resets at several offsets from the clock edge
        pattern = Random;
        assert_reset(10ns, 2);
        release_reset(3906.25ns, 230);

        pattern = Held;
        level = 15'h00ff;
        assert_reset(3000ns, 1);
        release_reset(0.5ns, 300);

        // a pulse shorter than a clock period
        pattern = Stepped;
        @(posedge clk);
        #2000ns rst_n = 1'b0;
        #500ns rst_n = 1'b1;
        repeat (250) @(posedge clk);

        // rot low: p held at 0, then high again
        pattern = Random;
        rot_level = 1'b0;
        repeat (20) @(posedge clk);
        rot_level = 1'b1;
        repeat (50) @(posedge clk);

        // reset held over many cycles with random inputs
        assert_reset(100ns, 128);
        release_reset(7000ns, 250);

        pattern = Held;
        level = '1;
        assert_reset(3906.25ns, 3);
        release_reset(20ns, 250);

        $display("moves = %0d", moves);
        $display("reset_errors = %0d", reset_errors);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
