// Model testbench

module tb_model
  import rx_model_pkg::*;
(
  input logic clk_i
);

  localparam int  ResetWordClocks = 8;
  localparam int  CheckWords      = 128;
  localparam int  PrbsPeriod      = 127;
  localparam real DividerRelease  = 107.5e-12;

  typedef struct packed {
    logic       cal;
    logic [3:0] boost;
    logic [4:0] h1;
    logic [6:0] thr_even;
    logic [6:0] thr_odd;
    logic [6:0] thr_err;
    logic [6:0] level;
  } codes_t;

  typedef enum int {PatternPrbs7, PatternZeros, PatternOnes, PatternFile} pattern_e;

  // Run settings
  bit       train_mode;
  pattern_e pattern;
  string    trace_path;
  string    dump_prefix;
  real      phase_ps;
  real      change_ps;
  real      tx_swing;
  int       max_word_clocks;
  int       bits;
  int       waves;
  int       channel_passes;
  codes_t   fixed_before;
  codes_t   fixed_after;
  logic     pattern_bits [$];
  int       waves_file = 0;
  int       decisions_file = 0;
  int       words_file = 0;
  int       trace_file = 0;

  function automatic logic [6:0] code_plusarg(string name, logic [6:0] default_value, int limit);
    int value;
    if (!$value$plusargs({name, "=%d"}, value)) return default_value;
    if (value < 0 || value > limit) $fatal(1, "tb_model: +%s=%0d lies outside 0..%0d", name, value, limit);
    return 7'(value);
  endfunction

  function automatic int open_dump(string suffix, string header);
    int file = $fopen({dump_prefix, suffix}, "w");
    if (file == 0) $fatal(1, "tb_model: %s%s cannot be opened", dump_prefix, suffix);
    $fdisplay(file, header);
    return file;
  endfunction

  function automatic codes_t codes_plusargs(string suffix, codes_t base);
    codes_t codes;
    codes.cal      = code_plusarg({"cal", suffix}, 7'(base.cal), 1) != 0;
    codes.boost    = 4'(code_plusarg({"boost", suffix}, 7'(base.boost), 15));
    codes.h1       = 5'(code_plusarg({"h1", suffix}, 7'(base.h1), 31));
    codes.thr_even = code_plusarg({"thr_even", suffix}, base.thr_even, 127);
    codes.thr_odd  = code_plusarg({"thr_odd", suffix}, base.thr_odd, 127);
    codes.thr_err  = code_plusarg({"thr_err", suffix}, base.thr_err, 127);
    codes.level    = code_plusarg({"level", suffix}, base.level, 127);
    return codes;
  endfunction

  // Read a pattern file of 0 and 1 characters, skipping anything else; it repeats cyclically
  function automatic void read_pattern(string path);
    int file;
    int c;
    file = $fopen(path, "r");
    if (file == 0) $fatal(1, "tb_model: pattern file %s cannot be opened", path);
    c = $fgetc(file);
    while (c != -1) begin
      if (c == "0" || c == "1") pattern_bits.push_back(c == "1");
      c = $fgetc(file);
    end
    $fclose(file);
    if (pattern_bits.size() == 0) $fatal(1, "tb_model: pattern file %s holds no bits", path);
  endfunction

  initial begin
    string  mode;
    string  name;
    string  path;
    codes_t start;

    rx_model_pkg::load_from_plusargs();
    if (!$value$plusargs("mode=%s", mode)) mode = "train";
    if (mode != "train" && mode != "fixed") $fatal(1, "tb_model: +mode=%s is neither train nor fixed", mode);
    train_mode = mode == "train";
    if (!$value$plusargs("pattern=%s", name)) name = "prbs7";
    case (name)
      "prbs7": pattern = PatternPrbs7;
      "zeros": pattern = PatternZeros;
      "ones":  pattern = PatternOnes;
      "file": begin
        pattern = PatternFile;
        if (!$value$plusargs("pattern_file=%s", path)) $fatal(1, "tb_model: +pattern=file needs +pattern_file");
        read_pattern(path);
      end
      default: $fatal(1, "tb_model: unknown +pattern=%s", name);
    endcase
    if (!$value$plusargs("phase_ps=%g", phase_ps)) phase_ps = 0.0;
    if (!$value$plusargs("max_word_clocks=%d", max_word_clocks)) max_word_clocks = 20000;
    if (!$value$plusargs("bits=%d", bits)) bits = 400;
    if (!$value$plusargs("trace=%s", trace_path)) trace_path = "";
    if (!$value$plusargs("dump=%s", dump_prefix)) dump_prefix = "";
    if (!$value$plusargs("waves=%d", waves)) waves = 1;
    if (!$value$plusargs("change_ps=%g", change_ps)) change_ps = -1.0;
    if (!$value$plusargs("tx_swing=%g", tx_swing)) tx_swing = 0.4;
    if (!$value$plusargs("channel_passes=%d", channel_passes)) channel_passes = 1;
    if ($test$plusargs("channel_twice")) channel_passes = 2;
    if (channel_passes < 1 || channel_passes > MaxPasses) begin
      $fatal(1, "tb_model: +channel_passes=%0d lies outside 1..%0d", channel_passes, MaxPasses);
    end
    rx_model_pkg::build_channel(channel_passes);

    // Default to zero thresholds and level, h1 off and a middle boost
    start = '{cal: 1'b0, boost: 4'd8, h1: 5'd0, thr_even: 7'd64, thr_odd: 7'd64, thr_err: 7'd64, level: 7'd64};
    fixed_before = codes_plusargs("", start);
    fixed_after  = codes_plusargs("_after", fixed_before);

    // Open the trace of a training run or the dumps of a fixed run
    if (train_mode && trace_path != "") begin
      trace_file = $fopen(trace_path, "w");
      if (trace_file == 0) $fatal(1, "tb_model: trace file %s cannot be opened", trace_path);
      $fdisplay(trace_file, "word_clock boost h1 thr_even thr_odd thr_err level cal done fail");
    end
    if (!train_mode && dump_prefix != "") begin
      if (waves != 0) begin
        waves_file = open_dump("_waves.txt", "time sum_even sum_odd thr_even thr_odd thr_err word err ck1p5 ck750");
      end
      decisions_file = open_dump("_decisions.txt", "time slicer level decision");
      words_file = open_dump("_words.txt", "time edge word err");
    end
  end

  // Count samples
  int  sample_q;
  real now;

  assign now = sample_q * Dt;

  always_ff @(posedge clk_i) sample_q <= sample_q + 1;

  // Pick the pattern bit, PRBS-7 as tools/measure.prbs7 (x^7 + x^6 + 1, seed 0x7F, oldest bit first)
  logic [6:0] prbs_q;
  int         pattern_index_q;
  logic       tx_bit;
  logic       tx_advance;

  always_comb begin
    case (pattern)
      PatternZeros: tx_bit = 1'b0;
      PatternOnes:  tx_bit = 1'b1;
      PatternFile:  tx_bit = pattern_bits[pattern_index_q];
      default:      tx_bit = prbs_q[6];
    endcase
  end

  always_ff @(posedge clk_i) begin
    if (tx_advance) begin
      prbs_q          <= {prbs_q[5:0], prbs_q[6] ^ prbs_q[5]};
      pattern_index_q <= pattern_index_q + 1 == pattern_bits.size() ? 0 : pattern_index_q + 1;
    end
  end

  // Transmitter and channel
  real source_v;
  real pad_v;

  bench_tx_m u_tx (
    .clk_i,
    .sample_i  (sample_q),
    .swing_i   (tx_swing),
    .bit_i     (tx_bit),
    .advance_o (tx_advance),
    .source_o  (source_v)
  );

  // The channel, passed channel_passes times (each further pass adds its loss once more)
  channel_m u_channel (
    .clk_i,
    .sample_i (sample_q),
    .enable_i (1'b1),
    .passes_i (channel_passes),
    .x_i      (source_v),
    .y_o      (pad_v)
  );

  // Codes from rx_ctrl in training, from plusargs otherwise
  codes_t codes;
  codes_t ctrl_codes;
  logic [7:0]  word;
  logic [3:0]  err;
  logic        ck1p5;
  logic        ck750;
  logic        ctrl_rst_nq;
  logic        done;
  logic        fail;
  logic [2:0]  fail_state;
  logic [15:0] prbs_errors;
  logic [15:0] rx_word;

  always_comb begin
    if (train_mode) codes = ctrl_codes;
    else if (change_ps >= 0.0 && now >= change_ps * 1e-12) codes = fixed_after;
    else codes = fixed_before;
  end

  rx_lane_m u_lane (
    .clk_i,
    .sample_i   (sample_q),
    .phase_i    (phase_ps * 1e-12),
    .pad_i      (pad_v),
    .rst_i      (now < DividerRelease),
    .cal_i      (codes.cal),
    .boost_i    (codes.boost),
    .h1_i       (codes.h1),
    .thr_even_i (codes.thr_even),
    .thr_odd_i  (codes.thr_odd),
    .thr_err_i  (codes.thr_err),
    .level_i    (codes.level),
    .word_o     (word),
    .err_o      (err),
    .ck1p5_o    (ck1p5),
    .ck750_o    (ck750)
  );

  rx_ctrl u_ctrl (
    .clk_i         (ck750),
    .rst_ni        (ctrl_rst_nq),
    .word_i        (word),
    .err_i         (err),
    .reg_we_i      (1'b0),
    .reg_addr_i    (5'd0),
    .reg_wdata_i   (16'd0),
    .reg_rdata_o   (),
    .boost_o       (ctrl_codes.boost),
    .h1_o          (ctrl_codes.h1),
    .thr_even_o    (ctrl_codes.thr_even),
    .thr_odd_o     (ctrl_codes.thr_odd),
    .thr_err_o     (ctrl_codes.thr_err),
    .level_o       (ctrl_codes.level),
    .cal_o         (ctrl_codes.cal),
    .done_o        (done),
    .fail_o        (fail),
    .fail_state_o  (fail_state),
    .prbs_errors_o (prbs_errors),
    .rx_word_o     (rx_word)
  );

  // Train and check
  int          word_clocks_q;
  int          train_clocks_q;
  int          check_count_q;
  bit          checking_q;
  codes_t      traced_q;
  logic        check_bits [CheckWords * 16];

  function automatic int prbs_check_errors();
    logic       period [PrbsPeriod];
    logic [6:0] state = 7'h7f;
    int         best = CheckWords * 16;
    int         errors;
    for (int index = 0; index < PrbsPeriod; index++) begin
      period[index] = state[6];
      state = {state[5:0], state[6] ^ state[5]};
    end
    for (int offset = 0; offset < PrbsPeriod; offset++) begin
      errors = 0;
      for (int index = 0; index < CheckWords * 16; index++) begin
        errors += int'(check_bits[index] != period[(offset + index) % PrbsPeriod]);
      end
      if (errors < best) best = errors;
    end
    return best;
  endfunction

  function automatic void write_trace(int word_clock, codes_t state);
    if (trace_file != 0) begin
      $fdisplay(trace_file, "%0d %0d %0d %0d %0d %0d %0d %0d %0d %0d", word_clock, state.boost, state.h1,
                state.thr_even, state.thr_odd, state.thr_err, state.level, state.cal, done, fail);
    end
  endfunction

  function automatic void finish_training();
    int check_errors = checking_q ? prbs_check_errors() : -1;
    bit trained = done && !fail && prbs_errors == 0 && check_errors == 0;
    $display("trained = %0d", trained);
    $display("done = %0d", done);
    $display("fail = %0d", fail);
    $display("fail_state = %0d", fail_state);
    $display("train_word_clocks = %0d", train_clocks_q);
    $display("boost = %0d", ctrl_codes.boost);
    $display("h1 = %0d", ctrl_codes.h1);
    $display("level = %0d", ctrl_codes.level);
    $display("trim_err = %0d", ctrl_codes.thr_err);
    $display("thr_even = %0d", ctrl_codes.thr_even);
    $display("thr_odd = %0d", ctrl_codes.thr_odd);
    $display("thr_err = %0d", ctrl_codes.thr_err);
    $display("prbs_errors = %0d", prbs_errors);
    $display("check_bits = %0d", checking_q ? CheckWords * 16 : 0);
    $display("check_errors = %0d", check_errors);
    write_trace(train_clocks_q, ctrl_codes);
    if (trace_file != 0) $fclose(trace_file);
    $finish;
  endfunction

  always_ff @(posedge ck750) begin
    word_clocks_q <= word_clocks_q + 1;
    if (train_mode && word_clocks_q + 1 == ResetWordClocks) ctrl_rst_nq <= 1'b1;

    if (train_mode && ctrl_rst_nq) begin
      train_clocks_q <= train_clocks_q + (checking_q ? 0 : 1);
      if (ctrl_codes != traced_q || train_clocks_q == 0) write_trace(train_clocks_q, ctrl_codes);
      traced_q <= ctrl_codes;

      // Stop at fail or the limit; after done take the words that the own check compares
      if (checking_q && check_count_q == CheckWords) begin
        finish_training();
      end else if (checking_q) begin
        for (int index = 0; index < 16; index++) check_bits[check_count_q * 16 + index] <= rx_word[index];
        check_count_q <= check_count_q + 1;
      end else if (done && !fail) begin
        checking_q <= 1'b1;
      end else if (fail || train_clocks_q >= max_word_clocks) begin
        finish_training();
      end
    end
  end

  // Write the waveforms and decisions of a fixed run
  always_ff @(posedge clk_i) begin
    if (!train_mode) begin
      if (waves_file != 0) begin
        $fdisplay(waves_file, "%.12e %.9e %.9e %.9e %.9e %.9e %0d %0d %0d %0d", now, u_lane.sum_even_v,
                  u_lane.sum_odd_v, u_lane.thr_even_v + offset_v[SlicerEven],
                  u_lane.thr_odd_v + offset_v[SlicerOdd], u_lane.thr_err_v + offset_v[SlicerErr],
                  word, err, ck1p5, ck750);
      end
      if (decisions_file != 0) begin
        if (u_lane.u_slc_even.sampled_o) begin
          $fdisplay(decisions_file, "%.12e 0 %.9e %0d", u_lane.u_slc_even.instant_o,
                    u_lane.u_slc_even.level_o, u_lane.u_slc_even.pending_o);
        end
        if (u_lane.u_slc_odd.sampled_o) begin
          $fdisplay(decisions_file, "%.12e 1 %.9e %0d", u_lane.u_slc_odd.instant_o,
                    u_lane.u_slc_odd.level_o, u_lane.u_slc_odd.pending_o);
        end
        if (u_lane.u_slc_err.sampled_o) begin
          $fdisplay(decisions_file, "%.12e 2 %.9e %0d", u_lane.u_slc_err.instant_o,
                    u_lane.u_slc_err.level_o, u_lane.u_slc_err.pending_o);
        end
      end

      // Stop after the last bit
      if (sample_q + 1 >= (2 + bits) * SamplesPerUi) begin
        $display("bits = %0d", bits);
        $display("samples = %0d", sample_q + 1);
        $display("thr_even_v = %.6e", u_lane.thr_even_v + offset_v[SlicerEven]);
        $display("thr_odd_v = %.6e", u_lane.thr_odd_v + offset_v[SlicerOdd]);
        $display("thr_err_v = %.6e", u_lane.thr_err_v + offset_v[SlicerErr]);
        $display("instant_even_s = %.9e", u_lane.cke_first + aperture);
        $display("instant_odd_s = %.9e", u_lane.cko_first + aperture);
        if (waves_file != 0) $fclose(waves_file);
        if (decisions_file != 0) $fclose(decisions_file);
        if (words_file != 0) $fclose(words_file);
        $finish;
      end
    end
  end

  // Log the words as rx_ctrl captures them, on both edges of ck750
  always_ff @(posedge ck750) begin
    if (words_file != 0) $fdisplay(words_file, "%.12e 1 %0d %0d", now, word, err);
  end

  always_ff @(negedge ck750) begin
    if (words_file != 0) $fdisplay(words_file, "%.12e 0 %0d %0d", now, word, err);
  end

  initial begin
    sample_q        = 0;
    prbs_q          = 7'h7f;
    pattern_index_q = 0;
    word_clocks_q   = 0;
    train_clocks_q  = 0;
    check_count_q   = 0;
    checking_q      = 1'b0;
    ctrl_rst_nq     = 1'b0;
    traced_q        = '0;
  end

endmodule
