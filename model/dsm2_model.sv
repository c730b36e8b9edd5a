`timescale 1ns / 1fs

module dsm2_model (
    input  logic clk,
    input  logic rst_n,
    output logic bs
);

  localparam int COUNT = 27;
  localparam real PI = 3.14159265358979323846;
  localparam real FLICKER_LOW_HZ = 31.25;
  localparam real DECISION_DELAY_NS = 40.0;
  localparam real EDGE_V = 1.6;

  // flicker sections: one pole an octave from well below 31.25 Hz to well above the band
  localparam int SECTIONS = 16;
  localparam real LOWEST_CORNER_HZ = 1.953125;

  string names[COUNT];
  real values[COUNT];
  bit ready = 0;

  // parameters
  real clock_hz, band_hz, ref_v;
  real gain[2], gain_mid_db[2], gain_edge_db[2], tau_ns[2], slew_v_per_ns[2], window_ns[2];
  real out_max_v[2], out_min_v[2], offset_v[2], jump_ratio[2];
  real comp_offset_v;
  real white_sigma, flicker_sigma;

  // stimulus
  real vin_v = 0.0, tone_v = 0.0, tone_hz = 0.0, ripple_v = 0.0;
  real overload_v = 0.0, overload_tone_v = 0.0;
  longint unsigned overload_cycles = 0;
  longint unsigned state = 0;

  // loop state
  real v1, v2;
  real flicker[SECTIONS], pole[SECTIONS], drive[SECTIONS];
  longint unsigned cycle;
  real spare_normal;
  bit has_spare = 0;

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  function automatic bit is_space(byte c);
    return c == " " || c == 8'd9 || c == 8'd10 || c == 8'd13;
  endfunction

  function automatic string trim(string text);
    int first, last;
    first = 0;
    last = text.len() - 1;
    while (first <= last && is_space(text[first])) first++;
    while (last >= first && is_space(text[last])) last--;
    if (last < first) return "";
    return text.substr(first, last);
  endfunction

  // [+-] digits [. digits] [e [+-] digits], with a digit before or after the point
  function automatic bit is_number(string text);
    int i, digits;
    i = 0;
    digits = 0;
    if (text.len() == 0) return 0;
    if (text[0] == "+" || text[0] == "-") i++;
    while (i < text.len() && is_digit(text[i])) begin
      i++;
      digits++;
    end
    if (i < text.len() && text[i] == ".") begin
      i++;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
    end
    if (digits == 0) return 0;
    if (i < text.len() && (text[i] == "e" || text[i] == "E")) begin
      i++;
      if (i < text.len() && (text[i] == "+" || text[i] == "-")) i++;
      digits = 0;
      while (i < text.len() && is_digit(text[i])) begin
        i++;
        digits++;
      end
      if (digits == 0) return 0;
    end
    return i == text.len();
  endfunction

  function automatic bit is_name(string text);
    byte c;
    if (text.len() == 0) return 0;
    for (int i = 0; i < text.len(); i++) begin
      c = text[i];
      if (!(is_digit(c) || (c >= "a" && c <= "z") || c == "_")) return 0;
    end
    return 1;
  endfunction

  function automatic real number_plusarg(string name, real fallback);
    string text;
    if (!$value$plusargs({name, "=%s"}, text)) return fallback;
    if (!is_number(text)) $fatal(1, "dsm2_model: +%s=%s is not a number", name, text);
    return text.atoreal();
  endfunction

  // parameter file
  task automatic read_params(string path);
    int fd, line_number, split, index, found[COUNT];
    string line, name, text;

    names = '{"clock_hz", "band_hz", "ref_v",
              "integ1_gain", "integ1_ota_gain_mid_db", "integ1_ota_gain_edge_db", "integ1_tau_ns",
              "integ1_slew_v_per_us", "integ1_window_ns", "integ1_out_max_v", "integ1_out_min_v",
              "integ1_offset_mv", "integ1_jump_ratio",
              "integ2_gain", "integ2_ota_gain_mid_db", "integ2_ota_gain_edge_db", "integ2_tau_ns",
              "integ2_slew_v_per_us", "integ2_window_ns", "integ2_out_max_v", "integ2_out_min_v",
              "integ2_offset_mv", "integ2_jump_ratio",
              "comp_offset_mv", "noise_ktc_inband_v2", "noise_thermal_inband_v2",
              "noise_flicker_inband_v2"};
    foreach (found[i]) found[i] = 0;

    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "dsm2_model: cannot open %s", path);
    line_number = 0;
    while ($fgets(line, fd) != 0) begin
      line_number++;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "#") begin
          if (i == 0) line = "";
          else line = line.substr(0, i - 1);
          break;
        end
      line = trim(line);
      if (line.len() == 0) continue;

      split = -1;
      for (int i = 0; i < line.len(); i++)
        if (line[i] == "=") begin
          split = i;
          break;
        end
      if (split <= 0 || split == line.len() - 1)
        $fatal(1, "dsm2_model: %s:%0d: expected name = number", path, line_number);
      name = line.substr(0, split - 1);
      name = trim(name);
      text = line.substr(split + 1, line.len() - 1);
      text = trim(text);
      if (!is_name(name) || !is_number(text))
        $fatal(1, "dsm2_model: %s:%0d: expected name = number", path, line_number);

      index = -1;
      for (int i = 0; i < COUNT; i++) if (names[i] == name) index = i;
      if (index < 0) $fatal(1, "dsm2_model: %s:%0d: unknown name %s", path, line_number, name);
      if (found[index] != 0)
        $fatal(1, "dsm2_model: %s:%0d: %s repeats line %0d", path, line_number, name, found[index]);
      found[index] = line_number;
      values[index] = text.atoreal();
    end
    $fclose(fd);

    for (int i = 0; i < COUNT; i++)
      if (found[i] == 0) $fatal(1, "dsm2_model: %s: %s is missing", path, names[i]);
  endtask

  function automatic real value(string name);
    for (int i = 0; i < COUNT; i++) if (names[i] == name) return values[i];
    $fatal(1, "dsm2_model: no parameter %s", name);
    return 0.0;
  endfunction

  task automatic take_params();
    string prefix;
    clock_hz = value("clock_hz");
    band_hz = value("band_hz");
    ref_v = value("ref_v");
    for (int k = 0; k < 2; k++) begin
      if (k == 0) prefix = "integ1_";
      else prefix = "integ2_";
      gain[k] = value({prefix, "gain"});
      gain_mid_db[k] = value({prefix, "ota_gain_mid_db"});
      gain_edge_db[k] = value({prefix, "ota_gain_edge_db"});
      tau_ns[k] = value({prefix, "tau_ns"});
      slew_v_per_ns[k] = value({prefix, "slew_v_per_us"}) / 1000.0;
      window_ns[k] = value({prefix, "window_ns"});
      out_max_v[k] = value({prefix, "out_max_v"});
      out_min_v[k] = value({prefix, "out_min_v"});
      offset_v[k] = value({prefix, "offset_mv"}) / 1000.0;
      jump_ratio[k] = value({prefix, "jump_ratio"});
      if (gain[k] <= 0.0 || tau_ns[k] < 0.0 || slew_v_per_ns[k] <= 0.0 || window_ns[k] <= 0.0
          || out_max_v[k] <= out_min_v[k] || jump_ratio[k] < 0.0)
        $fatal(1, "dsm2_model: %sgain, tau, slew, window, clipping or jump out of range", prefix);
    end
    comp_offset_v = value("comp_offset_mv") / 1000.0;
    if (clock_hz <= 0.0 || band_hz <= FLICKER_LOW_HZ || 2.0 * band_hz >= clock_hz || ref_v <= 0.0)
      $fatal(1, "dsm2_model: clock_hz, band_hz or ref_v out of range");
    if (value("noise_ktc_inband_v2") < 0.0 || value("noise_thermal_inband_v2") < 0.0
        || value("noise_flicker_inband_v2") < 0.0)
      $fatal(1, "dsm2_model: negative noise power");

    // white samples spread their power evenly up to clock_hz / 2
    white_sigma = $sqrt((value("noise_ktc_inband_v2") + value("noise_thermal_inband_v2"))
                        * (clock_hz / 2.0) / band_hz);
  endtask

  // flicker: first-order sections of equal variance at octave corners give a 1/f density.
  // The power of one section between two frequencies is exact for the sampled pole.
  task automatic set_flicker();
    real corner, ratio, in_band, low, high;
    in_band = 0.0;
    low = PI * FLICKER_LOW_HZ / clock_hz;
    high = PI * band_hz / clock_hz;
    for (int k = 0; k < SECTIONS; k++) begin
      corner = LOWEST_CORNER_HZ * (2.0 ** k);
      pole[k] = $exp(-2.0 * PI * corner / clock_hz);
      drive[k] = $sqrt(1.0 - pole[k] * pole[k]);
      ratio = (1.0 + pole[k]) / (1.0 - pole[k]);
      in_band += 2.0 / PI * ($atan(ratio * $tan(high)) - $atan(ratio * $tan(low)));
      flicker[k] = 0.0;
    end
    flicker_sigma = $sqrt(value("noise_flicker_inband_v2") / in_band);
  endtask

  // splitmix64 and Box-Muller, so that Icarus and Verilator draw the same numbers
  function automatic real uniform();
    longint unsigned z;
    state += 64'h9e3779b97f4a7c15;
    z = state;
    z = (z ^ (z >> 30)) * 64'hbf58476d1ce4e5b9;
    z = (z ^ (z >> 27)) * 64'h94d049bb133111eb;
    z = z ^ (z >> 31);
    return (real'(z >> 11) + 0.5) / 9007199254740992.0;
  endfunction

  function automatic real normal();
    real radius, angle;
    if (has_spare) begin
      has_spare = 0;
      return spare_normal;
    end
    radius = $sqrt(-2.0 * $ln(uniform()));
    angle = 2.0 * PI * uniform();
    spare_normal = radius * $sin(angle);
    has_spare = 1;
    return radius * $cos(angle);
  endfunction

  function automatic real input_noise();
    real sum;
    sum = 0.0;
    if (white_sigma != 0.0) sum = white_sigma * normal();
    if (flicker_sigma != 0.0)
      for (int k = 0; k < SECTIONS; k++) begin
        flicker[k] = pole[k] * flicker[k] + drive[k] * normal();
        sum += flicker_sigma * flicker[k];
      end
    return sum;
  endfunction

  // one integrating phase: finite-gain target, then slewing and exponential settling in the window.
  // The output first jumps the wrong way, by jump_ratio of the step, when the bottom plates move, so
  // the amplifier travels that far more.
  function automatic real integrate(bit k, real v, real u);
    real ratio, gain_db, a, target, step, direction, travel, slew_time, next;
    ratio = v / EDGE_V;
    gain_db = gain_mid_db[k] + (gain_edge_db[k] - gain_mid_db[k]) * ratio * ratio;
    a = 10.0 ** (gain_db / 20.0);
    target = (1.0 + a) / (1.0 + a + gain[k]) * v + gain[k] * a / (1.0 + a + gain[k]) * u;
    step = target - v;
    direction = step < 0.0 ? -1.0 : 1.0;
    travel = direction * step * (1.0 + jump_ratio[k]);

    if (tau_ns[k] == 0.0) next = target;
    else if (travel <= slew_v_per_ns[k] * tau_ns[k])
      next = target - direction * travel * $exp(-window_ns[k] / tau_ns[k]);
    else begin
      slew_time = travel / slew_v_per_ns[k] - tau_ns[k];
      if (slew_time >= window_ns[k])
        next = target - direction * travel + direction * slew_v_per_ns[k] * window_ns[k];
      else
        next = target - direction * slew_v_per_ns[k] * tau_ns[k] * $exp(-(window_ns[k] - slew_time) / tau_ns[k]);
    end

    if (next > out_max_v[k]) next = out_max_v[k];
    if (next < out_min_v[k]) next = out_min_v[k];
    return next;
  endfunction

  // setup
  initial begin
    string path;
    int seed, count;
    hold_reset();
    if (!$value$plusargs("params=%s", path)) $fatal(1, "dsm2_model: +params=FILE is required");
    read_params(path);
    take_params();
    set_flicker();
    vin_v = number_plusarg("vin_v", 0.0);
    tone_v = number_plusarg("tone_v", 0.0);
    tone_hz = number_plusarg("tone_hz", 0.0);
    ripple_v = number_plusarg("ripple_v", 0.0);

    // another input for the first cycles after reset, to drive the loop into overload
    overload_v = number_plusarg("overload_v", 0.0);
    overload_tone_v = number_plusarg("overload_tone_v", 0.0);
    if ($value$plusargs("overload_cycles=%d", count)) begin
      if (count < 0) $fatal(1, "dsm2_model: +overload_cycles must not be negative");
      overload_cycles = longint'(count);
    end

    if (!$value$plusargs("seed=%d", seed)) seed = 1;
    state = longint'(seed);
    ready = 1;
  end

  // one clock period: decide from v2, advance both integrators, show the decision 40 ns later
  task automatic clock_step();
    real x, vref, y, u1, u2, next1;
    y = v2 + comp_offset_v >= 0.0 ? 1.0 : -1.0;
    vref = ref_v + (cycle % 2 == 0 ? ripple_v : -ripple_v);
    if (cycle < overload_cycles)
      x = overload_v + overload_tone_v * $sin(2.0 * PI * tone_hz * real'(cycle) / clock_hz);
    else x = vin_v + tone_v * $sin(2.0 * PI * tone_hz * real'(cycle) / clock_hz);
    u1 = x + offset_v[0] + input_noise() - y * vref;
    u2 = v1 + offset_v[1] - y * vref;
    next1 = integrate(0, v1, u1);
    v2 = integrate(1, v2, u2);
    v1 = next1;
    cycle++;

    #(DECISION_DELAY_NS);
    if (rst_n) bs = y > 0.0;
  endtask

  task automatic hold_reset();
    v1 = 0.0;
    v2 = 0.0;
    cycle = 0;
    bs = 1'b0;
  endtask

  always @(posedge clk or negedge rst_n)
    if (!rst_n) hold_reset();
    else clock_step();

endmodule
