`timescale 1ns / 1fs

module noise_tb;

  logic clk = 1'b0;
  logic rst_n = 1'b0;
  logic bs;
  int samples, fd;

  dsm2_model model (.clk(clk), .rst_n(rst_n), .bs(bs));

  initial begin
    string path;
    wait (model.ready);
    if (!$value$plusargs("samples=%d", samples)) $fatal(1, "noise_tb: +samples=N is required");
    if (!$value$plusargs("out=%s", path)) $fatal(1, "noise_tb: +out=FILE is required");
    fd = $fopen(path, "w");
    repeat (samples) $fwrite(fd, "%.9e\n", model.input_noise());
    $fclose(fd);
    $finish;
  end

endmodule
