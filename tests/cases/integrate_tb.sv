`timescale 1ns / 1fs

module integrate_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bs;
  real v, u;
  int k, fd, count;

  dsm2_model model (.clk(clk), .rst_n(rst_n), .bs(bs));

  // each line of +cases=FILE is: integrator (0 or 1), output, input
  initial begin
    string path;
    wait (model.ready);
    if (!$value$plusargs("cases=%s", path)) $fatal(1, "integrate_tb: +cases=FILE is required");
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "integrate_tb: cannot open %s", path);
    while ($fscanf(fd, "%d %f %f", k, v, u) == 3) begin
      $display("next %0d %.15e", k, model.integrate(k[0], v, u));
      count++;
    end
    $display("cases %0d", count);
    $finish;
  end

endmodule
