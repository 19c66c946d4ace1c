// Real-number model of the belcross VCO macro, fitted to transistor benches at one corner.
`timescale 1ns / 1fs

module belcross_model (
  input  logic        en,
  input  logic        test_en,
  input  logic [1:0]  band,
  input  real         vtune,
  output logic        div_clk,
  output real         carrier_hz,
  output real         swing_vpp,
  output real         det_out,
  output logic        locked,
  input  logic        ref_clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic [9:0]  window,
  input  logic [15:0] limit_low,
  input  logic [15:0] limit_high,
  output logic [15:0] count,
  output logic        done,
  output logic        pass,
  output logic        too_low,
  output logic        too_high
);

  localparam real PI = 3.141592653589793;
  localparam real LOCK_TOLERANCE = 0.005;    // settled carrier within 0.5%

  // PARAMETERS
  // The defaults are the plan's tank (1.92 nH, 4.2 pF a node at code 01 and
  // Vtune 0.9 V). A fitted corner replaces them all from +model_params=FILE,
  // one "name value" pair a line.
  real inductance_h = 1.92e-9;
  real c_min_f[4]   = '{1.880e-12, 1.955e-12, 2.030e-12, 2.105e-12};
  real c_span_f[4]  = '{0.55e-12, 0.55e-12, 0.55e-12, 0.55e-12};
  real v_mid[4]     = '{0.42, 0.42, 0.42, 0.42};
  real v_width[4]   = '{0.29, 0.29, 0.29, 0.29};
  real swing_at_0[4] = '{1.7, 1.7, 1.7, 1.7};
  real swing_slope[4] = '{0.0, 0.0, 0.0, 0.0};
  real start_ns     = 40.0;
  real lock_ns      = 80.0;
  real start_error  = 0.01;                  // carrier error when the swing is established
  real jitter_c     = 3.0e-19;               // s, timing variance per second of run
  real det_offset_v = 0.5;
  real det_slope    = 0.3;
  integer seed      = 1;

  function automatic real capacitance(input int code, input real v);
    return c_min_f[code] + c_span_f[code] / (1.0 + $exp((v - v_mid[code]) / v_width[code]));
  endfunction

  function automatic real settled_hz(input int code, input real v);
    return 1.0 / (2.0 * PI * $sqrt(inductance_h * capacitance(code, v)));
  endfunction

  // The carrier error decays from start_error at start_ns to the lock
  // tolerance at lock_ns.
  function automatic real carrier_at(input int code, input real v, input real since_ns);
    real tau_ns;
    if (since_ns >= lock_ns || $abs(start_error) <= LOCK_TOLERANCE || lock_ns <= start_ns)
      return settled_hz(code, v);
    tau_ns = (lock_ns - start_ns) / $ln($abs(start_error) / LOCK_TOLERANCE);
    return settled_hz(code, v) * (1.0 + start_error * $exp(-(since_ns - start_ns) / tau_ns));
  endfunction

  function automatic real gaussian();
    real u1, u2;
    u1 = ($urandom(seed) % 1000000 + 0.5) / 1000000.0;
    u2 = ($urandom(seed) % 1000000 + 0.5) / 1000000.0;
    return $sqrt(-2.0 * $ln(u1)) * $cos(2.0 * PI * u2);
  endfunction

  // PARAMETER FILE
  initial begin
    string  path;
    string  line;
    string  name;
    string  stem;
    string  extra;
    real    value;
    integer file;
    integer code;
    integer fields;
    if ($value$plusargs("model_params=%s", path)) begin
      file = $fopen(path, "r");
      if (file == 0) $fatal(1, "model: cannot open %s", path);
      while ($fgets(line, file)) begin
        extra = "";
        fields = $sscanf(line, "%s %f %s", name, value, extra);
        if (fields <= 0) continue;
        if (fields != 2 || extra != "") $fatal(1, "model: unreadable line in %s: %s", path, line);

        // Per-code names end in _0 to _3.
        code = -1;
        stem = "";
        if (name.len() > 2 && name[name.len() - 2] == "_" && name[name.len() - 1] >= "0"
            && name[name.len() - 1] <= "3") begin
          stem = name.substr(0, name.len() - 3);
          code = name[name.len() - 1] - "0";
        end

        // Icarus compares strings in a case statement wrongly, so names go through an if chain.
        if (name == "inductance_h")      inductance_h = value;
        else if (name == "start_ns")     start_ns = value;
        else if (name == "lock_ns")      lock_ns = value;
        else if (name == "start_error")  start_error = value;
        else if (name == "jitter_c")     jitter_c = value;
        else if (name == "det_offset_v") det_offset_v = value;
        else if (name == "det_slope")    det_slope = value;
        else if (name == "seed")         seed = $rtoi(value);
        else if (stem == "c_min_f")      c_min_f[code] = value;
        else if (stem == "c_span_f")     c_span_f[code] = value;
        else if (stem == "v_mid")        v_mid[code] = value;
        else if (stem == "v_width")      v_width[code] = value;
        else if (stem == "swing_at_0")   swing_at_0[code] = value;
        else if (stem == "swing_slope")  swing_slope[code] = value;
        else $fatal(1, "model: unknown parameter %s", name);
      end
      $fclose(file);
    end
  end

  // OSCILLATOR
  // div_clk toggles every eight carrier periods. Each carrier period adds a
  // random timing step of variance jitter_c / f, the 1/f^2 phase noise.
  real enabled_at;
  real since_ns;
  real half_ns;

  initial begin
    div_clk = 1'b0;
    enabled_at = 0.0;
  end

  always begin
    wait (en === 1'b1);
    enabled_at = $realtime;
    while (en === 1'b1 && $realtime - enabled_at < start_ns) #0.1;
    while (en === 1'b1) begin
      since_ns = $realtime - enabled_at;
      half_ns = 8.0e9 / carrier_at(band, vtune, since_ns)
              + 1.0e9 * $sqrt(8.0 * jitter_c / settled_hz(band, vtune)) * gaussian();
      #(half_ns) div_clk = !div_clk;
    end
    div_clk = 1'b0;
  end

  // ANALOG OUTPUTS
  always #0.1 begin
    if (en === 1'b1 && $realtime - enabled_at >= start_ns) begin
      carrier_hz = carrier_at(band, vtune, $realtime - enabled_at);
      swing_vpp  = swing_at_0[band] + swing_slope[band] * vtune;
      locked     = $realtime - enabled_at >= lock_ns;
    end else begin
      carrier_hz = 0.0;
      swing_vpp  = 0.0;
      locked     = 1'b0;
    end
    det_out = (test_en === 1'b1) ? det_offset_v + det_slope * swing_vpp : 0.0;
  end

  // TEST-MODE COUNTER
  fcount counter (
    .ref_clk, .rst_n, .start, .div_clk, .window, .limit_low, .limit_high,
    .count, .done, .pass, .too_low, .too_high
  );

endmodule
