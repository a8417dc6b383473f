// Receiver training logic

module rx_ctrl (
  input  logic        clk_i,
  input  logic        rst_ni,
  input  logic [7:0]  word_i,
  input  logic [3:0]  err_i,
  input  logic        reg_we_i,
  input  logic [4:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,
  output logic [3:0]  boost_o,
  output logic [4:0]  h1_o,
  output logic [6:0]  thr_even_o,
  output logic [6:0]  thr_odd_o,
  output logic [6:0]  thr_err_o,
  output logic [6:0]  level_o,
  output logic        cal_o,
  output logic        done_o,
  output logic        fail_o,
  output logic [2:0]  fail_state_o,
  output logic [15:0] prbs_errors_o,
  output logic [15:0] rx_word_o
);

  logic        rst_n;
  logic [7:0]  word_fall_q;
  logic [3:0]  err_fall_q;
  logic [15:0] rx_word_q;
  logic [7:0]  err_q;

  logic        start, retrain, loopback;
  logic [5:0]  override;
  logic [2:0]  state;
  logic        restart, cal, adapt, offset, prbs_clear, prbs_run, done, fail;
  logic [2:0]  fail_state;
  logic [15:0] train_clocks;
  logic [15:0] settle_clocks, cal_timeout, adapt_timeout, offset_timeout, prbs_timeout, prbs_bits;
  logic [7:0]  cal_wait, cal_window;
  logic [3:0]  level_shift, h1_shift, boost_shift;
  logic [15:0] settle_window;
  logic [3:0]  settle_band;
  logic [4:0]  h1_floor;
  logic [4:0]  boost_margin;
  logic [7:0]  offset_ratio;
  logic [3:0]  offset_passes;
  logic        offset_fine;

  logic        cal_done;
  logic [6:0]  cal_trim_even, cal_trim_odd, cal_trim_err;
  logic        settled;
  logic        offset_done, offset_trim_we, offset_level_we;
  logic [6:0]  offset_trim_even, offset_trim_odd, offset_trim_err;
  logic [6:0]  offset_level, probe_level, probe_trim;
  logic        probing_trim;
  logic        boost_we, h1_we, lms_level_we, level_we;
  logic [3:0]  boost_next, boost;
  logic [4:0]  h1_next, h1;
  logic [6:0]  lms_level, level_next, level;
  logic [6:0]  trim_even, trim_odd, trim_err;

  logic [15:0] prbs_word, check_word;
  logic        prbs_locked, prbs_finished, prbs_errors_clear;
  logic [15:0] prbs_errors;


  rx_ctrl_sync u_sync (
    .clk_i  (clk_i),
    .rst_ni (rst_ni),
    .rst_no (rst_n)
  );

  // Falling-edge bank, the earlier word
  always_ff @(negedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      word_fall_q <= '0;
      err_fall_q  <= '0;
    end else begin
      word_fall_q <= word_i;
      err_fall_q  <= err_i;
    end
  end

  // Rising-edge bank, pairs it with the later word
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      rx_word_q <= '0;
      err_q     <= '0;
    end else begin
      rx_word_q <= {word_i, word_fall_q};
      err_q     <= {err_i, err_fall_q};
    end
  end

  rx_ctrl_regs u_regs (
    .clk_i               (clk_i),
    .rst_ni              (rst_n),
    .reg_we_i            (reg_we_i),
    .reg_addr_i          (reg_addr_i),
    .reg_wdata_i         (reg_wdata_i),
    .reg_rdata_o         (reg_rdata_o),
    .start_o             (start),
    .retrain_o           (retrain),
    .loopback_o          (loopback),
    .override_o          (override),
    .state_i             (state),
    .done_i              (done),
    .fail_i              (fail),
    .fail_state_i        (fail_state),
    .prbs_locked_i       (prbs_locked),
    .prbs_errors_i       (prbs_errors),
    .prbs_errors_clear_o (prbs_errors_clear),
    .train_clocks_i      (train_clocks),
    .cal_i               (cal),
    .cal_trim_even_i     (cal_trim_even),
    .cal_trim_odd_i      (cal_trim_odd),
    .cal_trim_err_i      (cal_trim_err),
    .offset_trim_we_i    (offset_trim_we),
    .offset_trim_even_i  (offset_trim_even),
    .offset_trim_odd_i   (offset_trim_odd),
    .offset_trim_err_i   (offset_trim_err),
    .boost_we_i          (boost_we),
    .boost_i             (boost_next),
    .h1_we_i             (h1_we),
    .h1_i                (h1_next),
    .level_we_i          (level_we),
    .level_i             (level_next),
    .boost_o             (boost),
    .h1_o                (h1),
    .level_o             (level),
    .trim_even_o         (trim_even),
    .trim_odd_o          (trim_odd),
    .trim_err_o          (trim_err),
    .settle_clocks_o     (settle_clocks),
    .cal_timeout_o       (cal_timeout),
    .adapt_timeout_o     (adapt_timeout),
    .offset_timeout_o    (offset_timeout),
    .prbs_timeout_o      (prbs_timeout),
    .prbs_bits_o         (prbs_bits),
    .cal_wait_o          (cal_wait),
    .cal_window_o        (cal_window),
    .level_shift_o       (level_shift),
    .h1_shift_o          (h1_shift),
    .boost_shift_o       (boost_shift),
    .settle_window_o     (settle_window),
    .settle_band_o       (settle_band),
    .h1_floor_o          (h1_floor),
    .boost_margin_o      (boost_margin),
    .offset_ratio_o      (offset_ratio),
    .offset_passes_o     (offset_passes),
    .offset_fine_o       (offset_fine)
  );

  rx_ctrl_seq u_seq (
    .clk_i           (clk_i),
    .rst_ni          (rst_n),
    .start_i         (start),
    .retrain_i       (retrain),
    .settle_clocks_i (settle_clocks),
    .cal_timeout_i   (cal_timeout),
    .adapt_timeout_i (adapt_timeout),
    .offset_timeout_i (offset_timeout),
    .prbs_timeout_i  (prbs_timeout),
    .cal_done_i      (cal_done),
    .adapt_settled_i (settled),
    .offset_done_i   (offset_done),
    .prbs_finished_i (prbs_finished),
    .prbs_clean_i    (prbs_errors == '0),
    .state_o         (state),
    .restart_o       (restart),
    .cal_o           (cal),
    .adapt_o         (adapt),
    .offset_o        (offset),
    .prbs_clear_o    (prbs_clear),
    .prbs_run_o      (prbs_run),
    .done_o          (done),
    .fail_o          (fail),
    .fail_state_o    (fail_state),
    .train_clocks_o  (train_clocks)
  );

  rx_ctrl_cal u_cal (
    .clk_i       (clk_i),
    .rst_ni      (rst_n),
    .enable_i    (cal),
    .restart_i   (restart),
    .skip_i      (override[5:3]),
    .wait_i      (cal_wait),
    .window_i    (cal_window),
    .word_i      (rx_word_q),
    .err_i       (err_q),
    .trim_even_o (cal_trim_even),
    .trim_odd_o  (cal_trim_odd),
    .trim_err_o  (cal_trim_err),
    .done_o      (cal_done)
  );

  rx_ctrl_lms u_lms (
    .clk_i           (clk_i),
    .rst_ni          (rst_n),
    .enable_i        (adapt),
    .restart_i       (restart),
    .hold_i          (override[2:0]),
    .level_shift_i   (level_shift),
    .h1_shift_i      (h1_shift),
    .boost_shift_i   (boost_shift),
    .settle_window_i (settle_window),
    .settle_band_i   (settle_band),
    .h1_floor_i      (h1_floor),
    .boost_margin_i  (boost_margin),
    .word_i          (rx_word_q),
    .err_i           (err_q),
    .boost_i         (boost),
    .h1_i            (h1),
    .level_i         (level),
    .boost_we_o      (boost_we),
    .boost_o         (boost_next),
    .h1_we_o         (h1_we),
    .h1_o            (h1_next),
    .level_we_o      (lms_level_we),
    .level_o         (lms_level),
    .settled_o       (settled)
  );

  rx_ctrl_offset u_offset (
    .clk_i       (clk_i),
    .rst_ni      (rst_n),
    .enable_i    (offset),
    .restart_i   (restart),
    .wait_i      (cal_wait),
    .window_i    (cal_window),
    .ratio_i     (offset_ratio),
    .passes_i    (offset_passes),
    .fine_i      (offset_fine),
    .word_i      (rx_word_q),
    .err_i       (err_q),
    .trim_even_i (trim_even),
    .trim_odd_i  (trim_odd),
    .trim_err_i  (trim_err),
    .trim_we_o   (offset_trim_we),
    .trim_even_o (offset_trim_even),
    .trim_odd_o  (offset_trim_odd),
    .trim_err_o  (offset_trim_err),
    .probe_o     (probe_level),
    .probing_trim_o (probing_trim),
    .probe_trim_o   (probe_trim),
    .level_we_o  (offset_level_we),
    .level_o     (offset_level),
    .done_o      (offset_done)
  );

  // The level register follows the LMS in adaptation and the offset step's last search
  assign level_we   = lms_level_we || offset_level_we;
  assign level_next = offset ? offset_level : lms_level;

  rx_ctrl_prbs_gen u_prbs_gen (
    .clk_i  (clk_i),
    .rst_ni (rst_n),
    .word_o (prbs_word)
  );

  // Loopback checks the generator instead of the received words
  assign check_word = loopback ? prbs_word : rx_word_q;

  rx_ctrl_prbs_check u_prbs_check (
    .clk_i         (clk_i),
    .rst_ni        (rst_n),
    .clear_i       (prbs_clear),
    .run_i         (prbs_run),
    .count_clear_i (prbs_errors_clear),
    .check_bits_i  (prbs_bits),
    .word_i        (check_word),
    .locked_o      (prbs_locked),
    .finished_o    (prbs_finished),
    .errors_o      (prbs_errors)
  );

  // Drive the DAC codes from flops to keep glitches off the analog. h1 and the level are held
  // at zero during calibration whatever the overrides say, and the offset step drives the
  // level while it searches and the error trim while it reads a level on that trim.
  always_ff @(posedge clk_i or negedge rst_n) begin
    if (!rst_n) begin
      boost_o    <= 4'd8;
      h1_o       <= '0;
      thr_even_o <= 7'd64;
      thr_odd_o  <= 7'd64;
      thr_err_o  <= 7'd64;
      level_o    <= 7'd64;
      cal_o      <= 1'b0;
    end else begin
      boost_o    <= boost;
      h1_o       <= cal ? 5'd0 : h1;
      thr_even_o <= trim_even;
      thr_odd_o  <= trim_odd;
      thr_err_o  <= (offset && probing_trim) ? probe_trim : trim_err;
      level_o    <= cal ? 7'd64 : offset ? probe_level : level;
      cal_o      <= cal;
    end
  end

  assign done_o        = done;
  assign fail_o        = fail;
  assign fail_state_o  = fail_state;
  assign prbs_errors_o = prbs_errors;
  assign rx_word_o     = rx_word_q;

endmodule
