// Runs the model for +cycles=N and writes one output code a line to +out=FILE.
module saunify_model_tb;
  logic clk = 1'b0;
  logic [14:0] therm;
  int cycles, fd;
  string path;

  saunify_model model (.clk(clk), .therm(therm));

  initial begin
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "model bench: +cycles missing");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "model bench: +out missing");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model bench: cannot write %s", path);
    repeat (cycles) begin
      #1 clk = 1'b1;
      #1 clk = 1'b0;
      $fdisplay(fd, "%0d", $countones(therm));
    end
    $fclose(fd);
    $finish;
  end
endmodule
