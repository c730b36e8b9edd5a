`timescale 1ns / 1fs

module decim_tb;

  localparam real HALF_PERIOD_NS = 244.140625;
  localparam int DECIMATION = 128;
  localparam int TAPS = 3 * (DECIMATION - 1) + 1;
  // when the strobe is seen, the newest bit of the word is the fourth newest in the history
  localparam int LATENCY = 3;
  localparam int HISTORY = TAPS + LATENCY;
  localparam int RELEASE_EDGES = 2;
  localparam int FIRST_STROBE_EDGES = 130;

  logic clk = 1'b0;
  logic model_rst_n = 1'b0;
  logic decim_rst_n = 1'b1;
  logic model_bs;
  logic bs;
  logic [21:0] data;
  logic valid;

  dsm2_model model (.clk(clk), .rst_n(model_rst_n), .bs(model_bs));

  sinc3_decimator dut (.clkd(clk), .rst_n(decim_rst_n), .bs(bs), .data(data), .valid(valid));

  // options
  string source;
  int cycles, reset_at, model_delay;
  longint expect_last;
  bit check_unknown;

  // reference
  longint taps[TAPS];
  bit history[HISTORY];
  int newest;
  int released;
  int release_edges;
  bit first_strobe_due;
  int gap;
  bit seen_word;
  logic [21:0] held_data;
  longint last_word;

  // results
  int mismatches = 0;
  int words = 0;
  int unknown_outputs = 0;
  bit counting_unknown = 0;

  // bs from the model, or held at a full-scale level
  logic [1:0] forced = 2'b00;
  assign bs = forced[1] ? forced[0] : model_bs;

  // sinc3 impulse response: three boxcars of 128 convolved
  task automatic make_taps();
    longint box[DECIMATION];
    longint once[2 * DECIMATION - 1];
    longint total;
    foreach (box[i]) box[i] = 1;
    foreach (once[i]) once[i] = 0;
    foreach (taps[i]) taps[i] = 0;
    for (int i = 0; i < DECIMATION; i++)
      for (int j = 0; j < DECIMATION; j++) once[i + j] += box[i] * box[j];
    for (int i = 0; i < 2 * DECIMATION - 1; i++)
      for (int j = 0; j < DECIMATION; j++) taps[i + j] += once[i] * box[j];
    total = 0;
    foreach (taps[i]) total += taps[i];
    if (total != 64'd1 << 21) $fatal(1, "decim_tb: the sinc3 taps do not sum to 2^21");
  endtask

  function automatic longint expected_word();
    longint sum = 0;
    int index = newest - LATENCY;
    for (int j = 0; j < TAPS; j++) begin
      if (index < 0) index += HISTORY;
      if (history[index]) sum += taps[j];
      index--;
    end
    return sum;
  endfunction

  task automatic clear_reference();
    foreach (history[i]) history[i] = 1'b0;
    newest = 0;
    gap = 0;
    seen_word = 1'b0;
  endtask

  function automatic int unknown_bits();
    int count = 0;
    for (int i = 0; i < 22; i++) if (data[i] !== 1'b0 && data[i] !== 1'b1) count++;
    if (valid !== 1'b0 && valid !== 1'b1) count++;
    return count;
  endfunction

  // reset release as the synchroniser sees it
  always @(posedge clk or negedge decim_rst_n)
    if (!decim_rst_n) released <= 0;
    else if (released < RELEASE_EDGES) released <= released + 1;

  always @(negedge decim_rst_n) clear_reference();

  // first strobe after each release, counted in rising edges of clkd
  always @(posedge clk or negedge decim_rst_n)
    if (!decim_rst_n) release_edges <= 0;
    else release_edges <= release_edges + 1;

  always @(posedge decim_rst_n) first_strobe_due = 1'b1;

  always @(negedge clk) begin
    if (decim_rst_n && first_strobe_due && (valid === 1'b1 || release_edges > FIRST_STROBE_EDGES)) begin
      if (valid !== 1'b1 || release_edges != FIRST_STROBE_EDGES) begin
        mismatches++;
        $display("first strobe after release at edge %0d, not %0d, at %0t ns", release_edges,
                 FIRST_STROBE_EDGES, $realtime);
      end
      first_strobe_due = 1'b0;
    end
  end

  // checks at every falling edge, then the bit that the decimator takes there
  always @(negedge clk) begin
    if (decim_rst_n && released == RELEASE_EDGES) begin
      if (valid === 1'b1) begin
        words++;
        last_word = expected_word();
        if (data !== 22'(last_word)) begin
          mismatches++;
          if (mismatches <= 10)
            $display("mismatch at %0t ns: data %0d, expected %0d", $realtime, data, last_word);
        end
        if (seen_word && gap != DECIMATION) begin
          mismatches++;
          $display("strobe after %0d cycles at %0t ns", gap, $realtime);
        end
        seen_word = 1'b1;
        gap = 0;
        held_data = data;
      end else if (seen_word && data !== held_data) begin
        mismatches++;
        $display("data changed without a strobe at %0t ns", $realtime);
        held_data = data;
      end
      gap++;
      if (gap > DECIMATION + RELEASE_EDGES + 1) begin
        mismatches++;
        $display("no strobe for %0d cycles at %0t ns", gap, $realtime);
        gap = 0;
      end
    end
    newest = newest == HISTORY - 1 ? 0 : newest + 1;
    history[newest] = released == RELEASE_EDGES ? bs : 1'b0;
  end

  // unknown outputs from the first clock edge after reset is asserted
  always @(negedge decim_rst_n) counting_unknown = 1'b1;

  always @(clk) if (counting_unknown && check_unknown) unknown_outputs += unknown_bits();

  initial begin
    if (!$value$plusargs("source=%s", source)) source = "model";
    if (source != "model" && source != "ones" && source != "zeros")
      $fatal(1, "decim_tb: +source must be model, ones or zeros");
    if (source == "ones") forced = 2'b11;
    if (source == "zeros") forced = 2'b10;
    if (!$value$plusargs("cycles=%d", cycles) || cycles <= 0)
      $fatal(1, "decim_tb: +cycles=N is required");
    if (!$value$plusargs("reset_at=%d", reset_at)) reset_at = 0;
    if (!$value$plusargs("model_delay=%d", model_delay)) model_delay = 0;
    if (!$value$plusargs("expect_last=%d", expect_last)) expect_last = -1;
    check_unknown = $test$plusargs("check_unknown");
    make_taps();
    clear_reference();

    // decimator reset away from the clock edges, and the model's model_delay cycles after its release
    #10 decim_rst_n = 1'b0;
    #(3.0 * HALF_PERIOD_NS) decim_rst_n = 1'b1;
    for (int n = 0; n < cycles; n++) begin
      if (n == model_delay) model_rst_n = 1'b1;
      if (reset_at > 0 && n == reset_at) fork
        begin
          #(0.7 * HALF_PERIOD_NS) decim_rst_n = 1'b0;
          #(9.1 * HALF_PERIOD_NS) decim_rst_n = 1'b1;
        end
      join_none
      #(HALF_PERIOD_NS) clk = 1'b1;
      #(HALF_PERIOD_NS) clk = 1'b0;
    end

    if (expect_last >= 0 && (words < 4 || last_word != expect_last || held_data !== 22'(expect_last))) begin
      mismatches++;
      $display("last word %0d, expected %0d", held_data, expect_last);
    end
    $display("words = %0d", words);
    $display("mismatches = %0d", mismatches);
    if (check_unknown) $display("unknown_outputs = %0d", unknown_outputs);
    $display("decim_tb done");
    $finish;
  end

endmodule
