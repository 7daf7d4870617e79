// The decimator turns the modulator's 15-bit thermometer code at fs = 128 kHz
// into 22-bit samples at fs / 64. Each code is registered on the rising clock
// edge, cleaned of single bubbles by a three-input majority and reduced to its
// ones count (0 to 15). With threshold rotation (rot high) the code is a block
// that may start at any latch and wrap, so its plain ones count is taken
// instead, which is the DAC charge whatever the pattern. A sinc3 filter in CIC
// form (three integrators at fs, three combs at fs / 64) decimates the count,
// and valid marks each new sample.

module saunify_decimator (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        rot,
    input  logic [14:0] therm,
    output logic [21:0] data,
    output logic        valid
);

    // 15 x 64^3 < 2^22, so 22-bit wrap-around integrators give exact combs
    localparam int Width = 22;
    localparam int Ratio = 64;
    localparam int PhaseWidth = $clog2(Ratio);

    // reset retiming
    // rst_n may be released at any point of the clock cycle, so the release
    // is passed through two flops and reaches every other register in step.
    logic [1:0] reset_sync;
    logic       reset_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) reset_sync <= '0;
        else        reset_sync <= {reset_sync[0], 1'b1};
    end

    assign reset_n = reset_sync[1];

    // input register
    // rot is registered with the code it applies to
    logic [14:0] therm_q;
    logic        rot_q;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            therm_q <= '0;
            rot_q   <= 1'b0;
        end else begin
            therm_q <= therm;
            rot_q   <= rot;
        end
    end

    // bubble correction
    logic [16:0] padded;
    logic [14:0] fixed;

    assign padded = {1'b0, therm_q, 1'b1};

    always_comb begin
        for (int i = 0; i < 15; i++)
            fixed[i] = (padded[i] & padded[i+1]) | (padded[i+1] & padded[i+2])
                     | (padded[i] & padded[i+2]);
    end

    // ones count
    // The majority would alter a wrapped block and codes 1 and 14, so a
    // rotated code is counted as it is.
    logic [14:0] counted;
    logic [3:0]  count;

    assign counted = rot_q ? therm_q : fixed;

    always_comb begin
        count = '0;
        for (int i = 0; i < 15; i++)
            count = count + {3'b000, counted[i]};
    end

    // integrators at fs
    logic [Width-1:0] integrator1, integrator2, integrator3;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            integrator1 <= '0;
            integrator2 <= '0;
            integrator3 <= '0;
        end else begin
            integrator1 <= integrator1 + Width'(count);
            integrator2 <= integrator2 + integrator1;
            integrator3 <= integrator3 + integrator2;
        end
    end

    // decimation phase
    logic [PhaseWidth-1:0] phase;
    logic                  strobe;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) phase <= '0;
        else          phase <= phase + 1'b1;
    end

    assign strobe = (phase == PhaseWidth'(Ratio - 1));

    // combs at fs / 64
    logic [Width-1:0] delay1, delay2, delay3;
    logic [Width-1:0] comb1, comb2, comb3;

    assign comb1 = integrator3 - delay1;
    assign comb2 = comb1 - delay2;
    assign comb3 = comb2 - delay3;

    always_ff @(posedge clk or negedge reset_n) begin
        if (!reset_n) begin
            delay1 <= '0;
            delay2 <= '0;
            delay3 <= '0;
            data   <= '0;
            valid  <= 1'b0;
        end else begin
            valid <= strobe;
            if (strobe) begin
                delay1 <= integrator3;
                delay2 <= comb1;
                delay3 <= comb2;
                data   <= comb3;
            end
        end
    end

endmodule
