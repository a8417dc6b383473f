// rx_ctrl unit bench

`timescale 1ps / 1ps

module rx_ctrl_unit;

  // Word clock 750 MHz, 8-bit words at 1.5 GHz
  localparam int HalfPeriod = 667;
  localparam int WordDelay  = 333;
  localparam int MaxClocks  = 40000;

  // Stand-in slice, mV
  localparam real MainCursor = 200.0;
  localparam real ThrStep    = 5.0;    // threshold per code
  localparam real LevelStep  = 15.0;   // level per code, three trim codes
  localparam real H1Step     = 6.0;    // h1 per code
  localparam real BoostStep  = 5.0;    // a1 and a2 fall by this per boost code
  localparam real DacAlpha   = 0.3;    // 1.9 ns settling, sampled once a word
  localparam int  DemuxWords = 3;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  word;
  logic [3:0]  err;
  logic        reg_we = 1'b0;
  logic [4:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [3:0]  boost;
  logic [4:0]  h1;
  logic [6:0]  thr_even, thr_odd, thr_err, level;
  logic        cal;
  logic        done;
  logic        fail;
  logic [2:0]  fail_state;
  logic [15:0] prbs_errors;
  logic [15:0] rx_word;

  rx_ctrl dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .word_i        (word),
    .err_i         (err),
    .reg_we_i      (reg_we),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_rdata_o   (reg_rdata),
    .boost_o       (boost),
    .h1_o          (h1),
    .thr_even_o    (thr_even),
    .thr_odd_o     (thr_odd),
    .thr_err_o     (thr_err),
    .level_o       (level),
    .cal_o         (cal),
    .done_o        (done),
    .fail_o        (fail),
    .fail_state_o  (fail_state),
    .prbs_errors_o (prbs_errors),
    .rx_word_o     (rx_word)
  );

  always #HalfPeriod clk = ~clk;

  // Case settings
  string case_name;
  real   a1_zero = 110.0;              // a1 and a2 at boost 0
  real   a2_zero = 60.0;
  real   offset_even = 17.0;
  real   offset_odd  = -23.0;
  real   offset_err  = 11.0;
  real   path_offset = 0.0;            // ahead of every slicer outside calibration
  real   cal_leak    = 0.0;
  real   noise_sigma = 4.0;
  int    stuck       = -1;             // 0 or 1 holds the words from the PRBS check on
  bit    flip_pending = 1'b0;

  // Stand-in state
  logic [6:0]  prbs_state = 7'h7F;
  real         symbol_1 = -1.0, symbol_2 = -1.0;
  real         decision_1 = -1.0;
  real         thr_even_v = 0.0, thr_odd_v = 0.0, thr_err_v = 0.0, level_v = 0.0;
  logic [31:0] noise_state = 32'h1234_5678;
  logic [7:0]  word_queue [DemuxWords];
  logic [3:0]  err_queue [DemuxWords];

  function automatic real uniform();
    noise_state = noise_state ^ (noise_state << 13);
    noise_state = noise_state ^ (noise_state >> 17);
    noise_state = noise_state ^ (noise_state << 5);
    return real'(noise_state) / 4294967296.0;
  endfunction

  function automatic real gaussian();
    return (uniform() + uniform() + uniform() + uniform() - 2.0) * noise_sigma / 0.57735;
  endfunction

  // PRBS-7, seed 0x7F, oldest bit first
  function automatic logic prbs_bit();
    logic bit_out;
    bit_out    = prbs_state[6];
    prbs_state = {prbs_state[5:0], prbs_state[6] ^ prbs_state[5]};
    return bit_out;
  endfunction

  // One 8-bit word through the channel, DFE and slicers
  task automatic slice_word(output logic [7:0] word_out, output logic [3:0] err_out);
    real a1, a2, symbol, x, y;
    logic decision;

    thr_even_v += DacAlpha * ((real'(thr_even) - 64.0) * ThrStep - thr_even_v);
    thr_odd_v  += DacAlpha * ((real'(thr_odd) - 64.0) * ThrStep - thr_odd_v);
    thr_err_v  += DacAlpha * ((real'(thr_err) - 64.0) * ThrStep - thr_err_v);
    level_v    += DacAlpha * ((real'(level) - 64.0) * LevelStep - level_v);
    a1 = a1_zero - BoostStep * real'(boost);
    a2 = a2_zero - BoostStep * real'(boost);

    for (int i = 0; i < 8; i++) begin
      symbol = prbs_bit() ? 1.0 : -1.0;
      x = MainCursor * symbol + a1 * symbol_1 + a2 * symbol_2;
      if (cal) x = cal_leak * x;
      else x = x + path_offset;
      y = x + gaussian() - H1Step * real'(h1) * decision_1;

      if (i % 2 == 0) begin
        decision = (y - offset_even - thr_even_v) > 0.0;
        err_out[i / 2] = (y - offset_err - thr_err_v - level_v) > 0.0;
      end else begin
        decision = (y - offset_odd - thr_odd_v) > 0.0;
      end
      word_out[i] = decision;

      symbol_2   = symbol_1;
      symbol_1   = symbol;
      decision_1 = decision ? 1.0 : -1.0;
    end
  endtask

  // New word a quarter clock after each edge, through the demux latency
  initial begin
    word = '0;
    err  = '0;
    for (int i = 0; i < DemuxWords; i++) begin
      word_queue[i] = '0;
      err_queue[i]  = '0;
    end
    forever begin
      @(clk);
      #WordDelay;
      slice_word(word_queue[DemuxWords - 1], err_queue[DemuxWords - 1]);
      word = word_queue[0];
      err  = err_queue[0];
      for (int i = 0; i < DemuxWords - 1; i++) begin
        word_queue[i] = word_queue[i + 1];
        err_queue[i]  = err_queue[i + 1];
      end
      if (stuck >= 0 && (dut.state == 3'd3 || dut.state == 3'd4 || dut.state == 3'd5)) begin
        word = {8{stuck[0]}};
      end
      if (flip_pending && dut.u_prbs_check.locked_o) begin
        word[5]      = ~word[5];
        flip_pending = 1'b0;
      end
    end
  end

  // Report each state change
  int       clock_count = 0;
  logic [2:0] state_seen = 3'd0;

  always @(posedge clk) begin
    clock_count++;
    if (dut.state != state_seen) begin
      $display("  clock %0d: state %0d -> %0d", clock_count, state_seen, dut.state);
      state_seen = dut.state;
    end
  end

  // Word order at rx_word, the word at the falling edge goes to [7:0]
  logic [7:0]  fall_word = '0;
  logic [15:0] pair_expected = '0;
  int          order_errors = 0;
  int          pairs_seen = 0;

  always @(negedge clk) fall_word = word;

  always @(posedge clk) begin
    if (pairs_seen > 4 && rx_word != pair_expected) order_errors++;
    pair_expected = {word, fall_word};
    if (rst_n) pairs_seen++;
  end

  // Register port
  task automatic reg_write(input logic [4:0] addr, input logic [15:0] data);
    @(negedge clk);
    reg_we    = 1'b1;
    reg_addr  = addr;
    reg_wdata = data;
    @(negedge clk);
    reg_we    = 1'b0;
  endtask

  task automatic reg_read(input logic [4:0] addr, output logic [15:0] data);
    @(negedge clk);
    reg_addr = addr;
    @(negedge clk);
    data = reg_rdata;
  endtask

  // Wait for done or fail, counting word clocks
  task automatic run_training(output int clocks);
    clocks = 0;
    while (!done && !fail && clocks < MaxClocks) begin
      @(posedge clk);
      clocks++;
      if (clocks % 2000 == 0) begin
        $display("  clock %0d: state %0d, boost %0d, h1 %0d, level %0d", clocks, dut.state,
                 boost, h1, level);
      end
    end
  endtask

  int failures = 0;

  task automatic expect_equal(input string name, input int value, input int wanted);
    if (value != wanted) begin
      $display("  %s = %0d, expected %0d: FAIL", name, value, wanted);
      failures++;
    end else begin
      $display("  %s = %0d", name, value);
    end
  endtask

  task automatic expect_within(input string name, input int value, input int low, input int high);
    if (value < low || value > high) begin
      $display("  %s = %0d, expected %0d to %0d: FAIL", name, value, low, high);
      failures++;
    end else begin
      $display("  %s = %0d", name, value);
    end
  endtask

  function automatic int nearest(input real value);
    return $rtoi(value + (value < 0.0 ? -0.5 : 0.5));
  endfunction

  // Codes that cancel the offsets and the post-cursors of the stand-in
  function automatic int trim_for(input real offset);
    return 64 - nearest(offset / ThrStep);
  endfunction

  function automatic int best_boost();
    return nearest(a2_zero / BoostStep);
  endfunction

  function automatic int best_h1();
    return nearest((a1_zero - BoostStep * real'(best_boost())) / H1Step);
  endfunction

  function automatic int best_level();
    return 64 + nearest(MainCursor / LevelStep);
  endfunction

  logic [15:0] value;
  int          clocks;
  int          trims [3];

  initial begin
    if (!$value$plusargs("case=%s", case_name)) case_name = "nominal";
    $display("rx_ctrl unit bench, case %s", case_name);

    // Case settings
    case (case_name)
      "nominal", "retrain": ;
      "leak":        cal_leak = 0.1;
      "quiet":       noise_sigma = 0.0;
      "unreachable": a2_zero = 100.0;
      "offset":      offset_even = 400.0;
      "stuck0":      stuck = 0;
      "stuck1":      stuck = 1;
      "loopback":    stuck = 0;
      "flip":        flip_pending = 1'b1;
      "path":        path_offset = 60.0;
      "path_low":    path_offset = -45.0;
      "path_hold":   path_offset = 60.0;
      "path_rail": begin
        offset_odd  = -250.0;
        path_offset = 100.0;
      end
      default: $fatal(1, "unknown case %s", case_name);
    endcase

    // Reset
    repeat (4) @(posedge clk);
    rst_n = 1'b1;
    $display("reset released");

    // Set the ratio to the stand-in slice's, whose level step is three trim codes
    repeat (3) @(posedge clk);
    reg_write(5'h17, 16'h0030);
    if (case_name == "loopback") begin
      // Wait for the reset synchroniser before writing
      repeat (3) @(posedge clk);
      reg_write(5'h00, 16'h0005);
      $display("PRBS loopback on, received words stuck at 0");
    end
    if (case_name == "path_hold") begin
      repeat (3) @(posedge clk);
      reg_write(5'h00, 16'h1000);
      reg_write(5'h06, 16'd70);
      reg_write(5'h00, 16'h1001);
      $display("odd trim overridden to 70");
    end

    run_training(clocks);
    $display("training ended after %0d word clocks: done %0b, fail %0b, fail_state %0d",
             clocks, done, fail, fail_state);
    $display("codes: boost %0d, h1 %0d, thr_even %0d, thr_odd %0d, thr_err %0d, level %0d",
             boost, h1, thr_even, thr_odd, thr_err, level);
    reg_read(5'h09, value);
    $display("train_clocks register = %0d", value);
    reg_read(5'h08, value);
    $display("prbs_errors register = %0d", value);

    // Expected end of each case
    expect_equal("word order errors", order_errors, 0);
    case (case_name)
      "loopback": begin
        expect_equal("done", int'(done), 1);
        expect_equal("prbs_errors", int'(prbs_errors), 0);
      end
      "nominal", "leak", "quiet", "retrain", "path", "path_low": begin
        expect_equal("done", int'(done), 1);
        expect_within("thr_even", int'(thr_even), trim_for(offset_even - path_offset) - 1,
                      trim_for(offset_even - path_offset) + 1);
        expect_within("thr_odd", int'(thr_odd), trim_for(offset_odd - path_offset) - 1,
                      trim_for(offset_odd - path_offset) + 1);
        expect_within("boost", int'(boost), best_boost() - 1, best_boost() + 1);
        expect_within("h1", int'(h1), best_h1() - 1, best_h1() + 1);
        expect_within("thr_err", int'(thr_err), trim_for(offset_err - path_offset) - 1,
                      trim_for(offset_err - path_offset) + 1);
        expect_within("level", int'(level), best_level() - 1, best_level() + 1);
        expect_within("word clocks", clocks, 1, 19999);
        expect_equal("prbs_errors", int'(prbs_errors), 0);
      end
      "path_hold": begin
        expect_equal("done", int'(done), 1);
        expect_within("thr_even", int'(thr_even), trim_for(offset_even - path_offset) - 1,
                      trim_for(offset_even - path_offset) + 1);
        expect_equal("thr_odd", int'(thr_odd), 70);
        expect_within("thr_err", int'(thr_err), trim_for(offset_err - path_offset) - 1,
                      trim_for(offset_err - path_offset) + 1);
      end
      "path_rail": begin
        expect_equal("done", int'(done), 1);
        expect_within("thr_even", int'(thr_even), trim_for(offset_even - path_offset) - 1,
                      trim_for(offset_even - path_offset) + 1);
        expect_equal("thr_odd", int'(thr_odd), 127);
      end
      "unreachable": begin
        expect_equal("fail_state", int'(fail_state), 2);
        expect_equal("boost", int'(boost), 15);
      end
      "offset": expect_equal("fail_state", int'(fail_state), 1);
      "stuck0", "stuck1": begin
        expect_equal("fail_state", int'(fail_state), 3);
        reg_read(5'h01, value);
        expect_equal("prbs_locked", int'(value[8]), 0);
      end
      "flip": begin
        expect_equal("fail_state", int'(fail_state), 3);
        expect_equal("prbs_errors", int'(prbs_errors), 1);
        reg_write(5'h08, 16'd0);
        reg_read(5'h08, value);
        expect_equal("prbs_errors after a write", int'(value), 0);
      end
      default: ;
    endcase

    // Retrain with h1 and the level overridden, the trims must come back
    if (case_name == "retrain") begin
      reg_read(5'h05, value);
      trims[0] = int'(value);
      reg_read(5'h06, value);
      trims[1] = int'(value);
      reg_read(5'h07, value);
      trims[2] = int'(value);
      reg_write(5'h00, 16'h0601);
      reg_write(5'h03, 16'd20);
      reg_write(5'h04, 16'd30);
      reg_write(5'h00, 16'h0603);
      $display("retrain with h1 20 and level 30 overridden");
      while (done) @(posedge clk);
      run_training(clocks);
      $display("retraining ended after %0d word clocks: done %0b, fail %0b", clocks, done, fail);
      reg_read(5'h05, value);
      expect_within("trim_even", int'(value), trims[0] - 1, trims[0] + 1);
      reg_read(5'h06, value);
      expect_within("trim_odd", int'(value), trims[1] - 1, trims[1] + 1);
      reg_read(5'h07, value);
      expect_within("trim_err", int'(value), trims[2] - 1, trims[2] + 1);
      expect_equal("h1", int'(h1), 20);
      expect_equal("level", int'(level), 30);
    end

    if (failures != 0) $fatal(1, "case %s: %0d check(s) failed", case_name, failures);
    $display("case %s: PASS", case_name);
    $finish;
  end

endmodule
