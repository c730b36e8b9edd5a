`timescale 1ns / 1fs

module model_top;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bs;
  real half_period_ns;
  int cycles, fd;
  string path;

  dsm2_model model (.clk(clk), .rst_n(rst_n), .bs(bs));

  // the half period comes from the parameter file, so Verilator cannot see that it is never 0
  /* verilator lint_off ZERODLY */
  initial begin
    if (!$value$plusargs("bits=%s", path)) $fatal(1, "model_top: +bits=FILE is required");
    if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0)
      $fatal(1, "model_top: +cycles=N is required");
    fd = $fopen(path, "w");
    if (fd == 0) $fatal(1, "model_top: cannot write %s", path);

    wait (model.ready);
    half_period_ns = 0.5e9 / model.clock_hz;

    // two cycles of reset, released half a period before the first decision
    repeat (2) begin
      #(half_period_ns) clk = 1'b1;
      #(half_period_ns) clk = 1'b0;
    end
    rst_n = 1'b1;

    // bits are read on the falling edge, as the decimator does
    for (int n = 0; n < cycles; n++) begin
      #(half_period_ns) clk = 1'b1;
      #(half_period_ns) clk = 1'b0;
      $fwrite(fd, "%0d\n", bs);
    end
    $fclose(fd);
    $finish;
  end
  /* verilator lint_on ZERODLY */

endmodule
