// Model parameters and reader

package rx_model_pkg;

  localparam real   Pi            = 3.14159265358979323846;
  localparam int    SamplesPerUi  = 16;
  localparam real   Ui            = 1.0 / 12.0e9;
  localparam real   Dt            = Ui / SamplesPerUi;
  localparam int    BoostCodes    = 16;
  localparam int    H1Codes       = 32;
  localparam int    ThrCodes      = 128;
  localparam int    ThrTable      = H1Codes * ThrCodes;
  localparam int    MaxDelay      = 4096;
  localparam int    MaxChannel    = 4096;
  localparam int    MaxPasses     = 6;
  localparam int    MaxCombined   = MaxPasses * MaxChannel;
  localparam int    MaxTerm       = 1024;
  localparam int    MaxCtle       = 1024;
  localparam int    Records       = 41;

  // Newton steps of a degenerated pair in one sample, and the step in volts that ends them
  localparam int    NewtonSteps     = 40;
  localparam real   NewtonTolerance = 1e-12;

  // Slicer index of every per-slicer table
  localparam int    SlicerEven    = 0;
  localparam int    SlicerOdd     = 1;
  localparam int    SlicerErr     = 2;

  // Bench clock: ck_p 50 % point is the PULSE delay plus half the 15 ps edge
  localparam real   ClockHalfEdge = 7.5e-12;

  // Records
  int  channel_delay;
  int  channel_count;
  real channel_taps [MaxChannel];
  int  term_count;
  real term_taps [MaxTerm];
  int  ctle_count;
  real ctle_taps [2][BoostCodes * MaxCtle];
  real ctle_vsat [2][BoostCodes];
  real ctle_degen_gain [2];
  real ctle_degen_tau [2][BoostCodes];
  real summer_gain;
  real summer_vsat [2];
  real summer_offset [2];
  real ctle_offset;
  real summer_tau;
  real h1_v [2][H1Codes];
  real tap_tau;
  // The threshold tables are already taken at each h1 code's common mode, so the model only
  // checks this record
  /* verilator lint_off UNUSEDSIGNAL */
  real summer_cm [H1Codes];
  /* verilator lint_on UNUSEDSIGNAL */
  real thr_v [3][ThrTable];
  real level_err_v [ThrTable];
  real thdac_tau;
  real offset_v [3];
  real clk_to_q [3];
  real clock_to_cke;
  real clock_to_cko;
  real aperture;
  real cal_leak;
  real kickback_share [2];
  real kickback_delay;
  real kickback_width;

  // Derived at load: the channel sum, and the channel passed once (index 0) or more often
  // (index passes - 1, built on request) in step form
  real channel_sum;
  bit  channel_built [MaxPasses];
  real channel_lead [MaxPasses];
  int  channel_shift [MaxPasses];
  int  channel_span [MaxPasses];
  real channel_step [MaxPasses][MaxCombined];
  real channel_scratch [MaxCombined];
  real ctle_degen_decay [2][BoostCodes];
  real summer_decay;
  real summer_ramp;
  real tap_decay;
  real thdac_decay;

  // Reader state
  string record_names [Records] = '{
    "samples_per_ui", "ui_s", "channel_delay_samples", "channel_taps", "term_taps",
    "ctle_taps_per_code", "ctle1_taps", "ctle2_taps", "ctle1_vsat", "ctle2_vsat",
    "ctle1_degen_gain", "ctle2_degen_gain", "ctle1_degen_tau_s", "ctle2_degen_tau_s",
    "summer_gain", "summer_vsat", "summer_tau_s", "summer_offset_v", "ctle_offset_v",
    "h1_even_v", "h1_odd_v", "tap_tau_s",
    "summer_cm_v", "thr_even_v", "thr_odd_v", "thr_err_v", "level_err_v", "thdac_tau_s",
    "offset_even_v", "offset_odd_v", "offset_err_v",
    "clk_to_q_even_s", "clk_to_q_odd_s", "clk_to_q_err_s",
    "clock_to_cke_s", "clock_to_cko_s", "aperture_s", "cal_leak",
    "kickback_share", "kickback_delay_s", "kickback_width_s"
  };
  int  record_counts [Records];
  real values [$];
  string reader_path;
  int  reader_line;

  function automatic bit is_digit(byte c);
    return c >= "0" && c <= "9";
  endfunction

  // Accept only plain decimal and exponent forms, never inf or nan
  function automatic bit is_number(string text);
    int  index = 0;
    int  length = text.len();
    bit  digits = 0;
    if (index < length && (text[index] == "+" || text[index] == "-")) index++;
    while (index < length && is_digit(text[index])) begin
      index++;
      digits = 1;
    end
    if (index < length && text[index] == ".") begin
      index++;
      while (index < length && is_digit(text[index])) begin
        index++;
        digits = 1;
      end
    end
    if (!digits) return 0;
    if (index < length && (text[index] == "e" || text[index] == "E")) begin
      index++;
      if (index < length && (text[index] == "+" || text[index] == "-")) index++;
      if (index >= length || !is_digit(text[index])) return 0;
      while (index < length && is_digit(text[index])) index++;
    end
    return index == length;
  endfunction

  function automatic void reject(string message);
    if (reader_line > 0) $fatal(1, "model parameters %s line %0d: %s", reader_path, reader_line, message);
    $fatal(1, "model parameters %s: %s", reader_path, message);
  endfunction

  function automatic int record_index(string name);
    for (int index = 0; index < Records; index++) begin
      if (record_names[index] == name) return index;
    end
    return -1;
  endfunction

  function automatic int as_integer(string name, real value, int low, int high);
    if (value != $floor(value) || value < low || value > high) begin
      reject($sformatf("%s = %g is not an integer in %0d..%0d", name, value, low, high));
    end
    return int'(value);
  endfunction

  function automatic void need_count(string name, int count, int expected);
    if (count != expected) reject($sformatf("%s holds %0d values, %0d expected", name, count, expected));
  endfunction

  function automatic void need_range(string name, real value, real low, real high);
    if (value < low || value > high) reject($sformatf("%s = %g lies outside %g..%g", name, value, low, high));
  endfunction

  // One-pole coefficients: decay over a sample, and the ramp term of a first-order hold
  function automatic real pole_decay(real tau);
    return tau > 0.0 ? $exp(-Dt / tau) : 0.0;
  endfunction

  function automatic real pole_ramp(real tau);
    return tau > 0.0 ? tau / Dt * (1.0 - $exp(-Dt / tau)) : 0.0;
  endfunction

  // Input of a degenerated pair, u + share vsat tanh(u / vsat) = rest, by Newton from start. The
  // steps stay inside a bracket of the root, because a plain Newton step swings past it when the
  // pair is saturated.
  function automatic real pair_input(real rest, real share, real vsat, real start);
    real low;
    real high;
    real inner;
    real slope;
    real error;
    real guess;
    if (rest >= 0.0) begin
      low  = rest / (1.0 + share) > rest - share * vsat ? rest / (1.0 + share) : rest - share * vsat;
      high = rest;
    end else begin
      low  = rest;
      high = rest / (1.0 + share) < rest + share * vsat ? rest / (1.0 + share) : rest + share * vsat;
    end
    inner = start < low ? low : start > high ? high : start;
    for (int step = 0; step < NewtonSteps; step++) begin
      slope = $tanh(inner / vsat);
      error = inner + share * vsat * slope - rest;
      if (error > 0.0) high = inner;
      else low = inner;
      guess = inner - error / (1.0 + share * (1.0 - slope * slope));
      if (guess < low || guess > high) guess = 0.5 * (low + high);
      if (guess - inner < NewtonTolerance && inner - guess < NewtonTolerance) return guess;
      inner = guess;
    end
    $fatal(1, "model: a degenerated pair did not settle, rest %g V", rest);
    return inner;
  endfunction

  // Time in samples, snapped to a millionth of a sample so that an event on a sample boundary
  // always falls to the same sample whatever the rounding of its sum
  function automatic real position(real time_s);
    return $floor(time_s / Dt * 1e6 + 0.5) / 1e6;
  endfunction

  // Sample n whose interval (n - 1, n] holds the event
  function automatic int holder(real time_s);
    return int'($ceil(position(time_s)));
  endfunction

  // Store one record from values[]
  function automatic void store(string name, int count);
    logic [1:0] slicer;
    logic       stage;
    case (name)
      "samples_per_ui": begin
        need_count(name, count, 1);
        void'(as_integer(name, values[0], SamplesPerUi, SamplesPerUi));
      end
      "ui_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], Ui * (1 - 1e-5), Ui * (1 + 1e-5));
      end
      "channel_delay_samples": begin
        need_count(name, count, 1);
        channel_delay = as_integer(name, values[0], 0, MaxDelay);
      end
      "channel_taps": begin
        if (count > MaxChannel) reject($sformatf("%0d channel taps, at most %0d", count, MaxChannel));
        channel_count = count;
        for (int index = 0; index < count; index++) channel_taps[index] = values[index];
      end
      "term_taps": begin
        if (count > MaxTerm) reject($sformatf("%0d term taps, at most %0d", count, MaxTerm));
        term_count = count;
        for (int index = 0; index < count; index++) term_taps[index] = values[index];
      end
      "ctle_taps_per_code": begin
        need_count(name, count, 1);
        ctle_count = as_integer(name, values[0], 1, MaxCtle);
      end
      "ctle1_taps", "ctle2_taps": begin
        stage = name == "ctle1_taps" ? 0 : 1;
        if (count > BoostCodes * MaxCtle || count % BoostCodes != 0) begin
          reject($sformatf("%s holds %0d values, not 16 codes of at most %0d", name, count, MaxCtle));
        end
        for (int index = 0; index < count; index++) ctle_taps[stage][index] = values[index];
      end
      "ctle1_vsat", "ctle2_vsat": begin
        stage = name == "ctle1_vsat" ? 0 : 1;
        need_count(name, count, BoostCodes);
        for (int index = 0; index < count; index++) begin
          need_range(name, values[index], 1e-6, 1e3);
          ctle_vsat[stage][index] = values[index];
        end
      end
      "ctle1_degen_gain", "ctle2_degen_gain": begin
        stage = name == "ctle1_degen_gain" ? 0 : 1;
        need_count(name, count, 1);
        need_range(name, values[0], 0.0, 1e3);
        ctle_degen_gain[stage] = values[0];
      end
      "ctle1_degen_tau_s", "ctle2_degen_tau_s": begin
        stage = name == "ctle1_degen_tau_s" ? 0 : 1;
        need_count(name, count, BoostCodes);
        for (int index = 0; index < count; index++) begin
          need_range(name, values[index], 0.0, 1e-6);
          ctle_degen_tau[stage][index] = values[index];
        end
      end
      "summer_gain": begin
        need_count(name, count, 1);
        summer_gain = values[0];
      end
      "summer_vsat": begin
        need_count(name, count, 2);
        for (int index = 0; index < count; index++) begin
          need_range(name, values[index], 1e-6, 1e3);
          summer_vsat[index] = values[index];
        end
      end
      "summer_offset_v": begin
        need_count(name, count, 2);
        for (int index = 0; index < count; index++) begin
          need_range(name, values[index], -0.2, 0.2);
          summer_offset[index] = values[index];
        end
      end
      "ctle_offset_v": begin
        need_count(name, count, 1);
        need_range(name, values[0], -0.2, 0.2);
        ctle_offset = values[0];
      end
      "summer_tau_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], 0.0, 1e-9);
        summer_tau = values[0];
      end
      "h1_even_v", "h1_odd_v": begin
        stage = name == "h1_even_v" ? 0 : 1;
        need_count(name, count, H1Codes);
        for (int index = 0; index < count; index++) h1_v[stage][index] = values[index];
      end
      "tap_tau_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], 0.0, 1e-9);
        tap_tau = values[0];
      end
      "summer_cm_v": begin
        need_count(name, count, H1Codes);
        for (int index = 0; index < count; index++) summer_cm[index] = values[index];
      end
      "thr_even_v", "thr_odd_v", "thr_err_v": begin
        slicer = 2'(name == "thr_even_v" ? SlicerEven : name == "thr_odd_v" ? SlicerOdd : SlicerErr);
        need_count(name, count, ThrTable);
        for (int index = 0; index < count; index++) thr_v[slicer][index] = values[index];
      end
      // The level pair's shift is zero at code 64 by definition, so a table that is not has been
      // taken against another reference
      "level_err_v": begin
        need_count(name, count, ThrTable);
        for (int index = 0; index < count; index++) level_err_v[index] = values[index];
        for (int h1 = 0; h1 < H1Codes; h1++) begin
          need_range($sformatf("%s at h1 code %0d, level code 64", name, h1), values[h1 * ThrCodes + 64],
                     -1e-6, 1e-6);
        end
      end
      "thdac_tau_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], 0.0, 1e-6);
        thdac_tau = values[0];
      end
      "offset_even_v", "offset_odd_v", "offset_err_v": begin
        slicer = 2'(name == "offset_even_v" ? SlicerEven : name == "offset_odd_v" ? SlicerOdd : SlicerErr);
        need_count(name, count, 1);
        offset_v[slicer] = values[0];
      end
      // The tap filter needs each decision one sample before it reaches the output
      "clk_to_q_even_s", "clk_to_q_odd_s", "clk_to_q_err_s": begin
        slicer = 2'(name == "clk_to_q_even_s" ? SlicerEven : name == "clk_to_q_odd_s" ? SlicerOdd : SlicerErr);
        need_count(name, count, 1);
        need_range(name, values[0], 2 * Dt, Ui);
        clk_to_q[slicer] = values[0];
      end
      "clock_to_cke_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], -Ui, Ui);
        clock_to_cke = values[0];
      end
      "clock_to_cko_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], -Ui, Ui);
        clock_to_cko = values[0];
      end
      "aperture_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], -Ui, Ui);
        aperture = values[0];
      end
      "cal_leak": begin
        need_count(name, count, 1);
        need_range(name, values[0], 0.0, 1.0);
        cal_leak = values[0];
      end
      "kickback_share": begin
        need_count(name, count, 2);
        for (int index = 0; index < count; index++) begin
          need_range(name, values[index], 0.0, 0.999);
          kickback_share[index] = values[index];
        end
      end
      "kickback_delay_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], -Ui, Ui);
        kickback_delay = values[0];
      end
      // A kickback longer than a clock period would overlap the next one
      "kickback_width_s": begin
        need_count(name, count, 1);
        need_range(name, values[0], 0.0, 2 * Ui);
        kickback_width = values[0];
      end
      default: reject($sformatf("unknown record %s", name));
    endcase
  endfunction

  // Split one line into whitespace-separated fields; returns 0 at the end of the file
  function automatic bit read_line(int file, ref string fields [$]);
    string field = "";
    int    c;
    fields.delete();
    c = $fgetc(file);
    if (c == -1) return 0;
    while (c != -1 && c != "\n") begin
      if (c == " " || c == "\t" || c == "\r") begin
        if (field.len() > 0) fields.push_back(field);
        field = "";
      end else begin
        field = {field, string'(byte'(c))};
      end
      c = $fgetc(file);
    end
    if (field.len() > 0) fields.push_back(field);
    return 1;
  endfunction

  function automatic void load(string path);
    int    file;
    int    count;
    int    index;
    string fields [$];

    reader_path = path;
    reader_line = 0;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "model parameters %s cannot be opened", path);
    foreach (record_counts[record]) record_counts[record] = -1;

    // Read every record
    while (read_line(file, fields)) begin
      reader_line++;
      if (fields.size() == 0 || fields[0].getc(0) == "#") continue;
      index = record_index(fields[0]);
      if (index < 0) reject($sformatf("unknown record %s", fields[0]));
      if (record_counts[index] >= 0) reject($sformatf("record %s repeated", fields[0]));
      if (fields.size() < 2 || !is_number(fields[1])) reject($sformatf("record %s has no count", fields[0]));
      count = fields[1].atoi();
      if (fields[1] != $sformatf("%0d", count) || count < 1) begin
        reject($sformatf("record %s has count %s", fields[0], fields[1]));
      end
      if (fields.size() - 2 != count) begin
        reject($sformatf("record %s says %0d values and holds %0d", fields[0], count, fields.size() - 2));
      end
      values.delete();
      for (int field = 2; field < fields.size(); field++) begin
        if (!is_number(fields[field])) reject($sformatf("record %s value %s is not a number", fields[0], fields[field]));
        values.push_back(fields[field].atoreal());
      end
      store(fields[0], count);
      record_counts[index] = count;
    end
    $fclose(file);

    // Check the whole set
    reader_line = 0;
    foreach (record_counts[record]) begin
      if (record_counts[record] < 0) reject($sformatf("record %s is missing", record_names[record]));
    end
    need_count("ctle1_taps", record_counts[record_index("ctle1_taps")], BoostCodes * ctle_count);
    need_count("ctle2_taps", record_counts[record_index("ctle2_taps")], BoostCodes * ctle_count);
    channel_sum = 0.0;
    for (int tap = 0; tap < channel_count; tap++) channel_sum += channel_taps[tap];
    foreach (channel_built[index]) channel_built[index] = 1'b0;
    build_channel(1);
    foreach (ctle_degen_tau[stage, code]) ctle_degen_decay[stage][code] = pole_decay(ctle_degen_tau[stage][code]);
    summer_decay = pole_decay(summer_tau);
    summer_ramp  = pole_ramp(summer_tau);
    tap_decay    = pole_decay(tap_tau);
    thdac_decay  = pole_decay(thdac_tau);
  endfunction

  // The channel passed `passes` times: h_P = h * (h / S) * ... * (h / S), with P - 1 further
  // passes each divided by the taps' sum S, so that the termination divider that the taps hold
  // is taken once, and a pure delay of P D samples. Stored in step form, s[a] = h_P[0] + ... +
  // h_P[a]; without a pure delay the first tap acts at once and the others form a channel
  // delayed by one sample.
  function automatic void build_channel(int passes);
    int index = passes - 1;
    int count = channel_count;
    int delay = passes * channel_delay;
    int skip;
    if (passes < 1 || passes > MaxPasses) $fatal(1, "model: %0d channel passes, 1 to %0d", passes, MaxPasses);
    if (channel_built[index]) return;
    for (int tap = 0; tap < count; tap++) channel_scratch[tap] = channel_taps[tap];
    for (int pass = 1; pass < passes; pass++) begin
      for (int tap = count + channel_count - 2; tap >= 0; tap--) begin
        automatic real sum = 0.0;
        for (int other = 0; other < channel_count; other++) begin
          if (tap - other >= 0 && tap - other < count) sum += channel_scratch[tap - other] * channel_taps[other];
        end
        channel_scratch[tap] = sum / channel_sum;
      end
      count += channel_count - 1;
    end
    skip = delay == 0 ? 1 : 0;
    channel_lead[index]  = delay == 0 ? channel_scratch[0] : 0.0;
    channel_shift[index] = delay == 0 ? 1 : delay;
    channel_span[index]  = count - skip;
    for (int tap = 0; tap < count - skip; tap++) begin
      channel_step[index][tap] = (tap > 0 ? channel_step[index][tap - 1] : 0.0) + channel_scratch[tap + skip];
    end
    channel_built[index] = 1'b1;
  endfunction

  // Read the file named by +params and apply the offset plusargs
  function automatic void load_from_plusargs();
    string path;
    real   offset;
    if (!$value$plusargs("params=%s", path)) $fatal(1, "model: +params=FILE is required");
    load(path);
    if ($value$plusargs("offset_even=%g", offset)) offset_v[SlicerEven] = offset;
    if ($value$plusargs("offset_odd=%g", offset)) offset_v[SlicerOdd] = offset;
    if ($value$plusargs("offset_err=%g", offset)) offset_v[SlicerErr] = offset;
  endfunction

endpackage
