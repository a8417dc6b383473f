// Register port

module rx_ctrl_regs (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        reg_we_i,
  input  logic [4:0]  reg_addr_i,
  input  logic [15:0] reg_wdata_i,
  output logic [15:0] reg_rdata_o,

  // Control
  output logic        start_o,
  output logic        retrain_o,
  output logic        loopback_o,
  output logic [5:0]  override_o,     // boost, h1, level, trim even, trim odd, trim error

  // Status
  input  logic [2:0]  state_i,
  input  logic        done_i,
  input  logic        fail_i,
  input  logic [2:0]  fail_state_i,
  input  logic        prbs_locked_i,
  input  logic [15:0] prbs_errors_i,
  output logic        prbs_errors_clear_o,
  input  logic [15:0] train_clocks_i,

  // Codes
  input  logic        cal_i,
  input  logic [6:0]  cal_trim_even_i,
  input  logic [6:0]  cal_trim_odd_i,
  input  logic [6:0]  cal_trim_err_i,
  input  logic        offset_trim_we_i,
  input  logic [6:0]  offset_trim_even_i,
  input  logic [6:0]  offset_trim_odd_i,
  input  logic [6:0]  offset_trim_err_i,
  input  logic        boost_we_i,
  input  logic [3:0]  boost_i,
  input  logic        h1_we_i,
  input  logic [4:0]  h1_i,
  input  logic        level_we_i,
  input  logic [6:0]  level_i,
  output logic [3:0]  boost_o,
  output logic [4:0]  h1_o,
  output logic [6:0]  level_o,
  output logic [6:0]  trim_even_o,
  output logic [6:0]  trim_odd_o,
  output logic [6:0]  trim_err_o,

  // Loop settings
  output logic [15:0] settle_clocks_o,
  output logic [15:0] cal_timeout_o,
  output logic [15:0] adapt_timeout_o,
  output logic [15:0] offset_timeout_o,
  output logic [15:0] prbs_timeout_o,
  output logic [15:0] prbs_bits_o,
  output logic [7:0]  cal_wait_o,
  output logic [7:0]  cal_window_o,
  output logic [3:0]  level_shift_o,
  output logic [3:0]  h1_shift_o,
  output logic [3:0]  boost_shift_o,
  output logic [15:0] settle_window_o,
  output logic [3:0]  settle_band_o,
  output logic [4:0]  h1_floor_o,
  output logic [4:0]  boost_margin_o,
  output logic [7:0]  offset_ratio_o,
  output logic [3:0]  offset_passes_o,
  output logic        offset_fine_o
);

  // Addresses
  localparam logic [4:0] AddrControl      = 5'h00;
  localparam logic [4:0] AddrStatus       = 5'h01;
  localparam logic [4:0] AddrBoost        = 5'h02;
  localparam logic [4:0] AddrH1           = 5'h03;
  localparam logic [4:0] AddrLevel        = 5'h04;
  localparam logic [4:0] AddrTrimEven     = 5'h05;
  localparam logic [4:0] AddrTrimOdd      = 5'h06;
  localparam logic [4:0] AddrTrimErr      = 5'h07;
  localparam logic [4:0] AddrPrbsErrors   = 5'h08;
  localparam logic [4:0] AddrTrainClocks  = 5'h09;
  localparam logic [4:0] AddrSettleClocks = 5'h0A;
  localparam logic [4:0] AddrCalTimeout   = 5'h0B;
  localparam logic [4:0] AddrAdaptTimeout = 5'h0C;
  localparam logic [4:0] AddrPrbsTimeout  = 5'h0D;
  localparam logic [4:0] AddrPrbsBits     = 5'h0E;
  localparam logic [4:0] AddrCalWait      = 5'h0F;
  localparam logic [4:0] AddrCalWindow    = 5'h10;
  localparam logic [4:0] AddrLmsShift     = 5'h11;
  localparam logic [4:0] AddrSettleWindow = 5'h12;
  localparam logic [4:0] AddrSettleBand   = 5'h13;
  localparam logic [4:0] AddrH1Floor      = 5'h14;
  localparam logic [4:0] AddrBoostMargin  = 5'h15;
  localparam logic [4:0] AddrOffsetTimeout = 5'h16;
  localparam logic [4:0] AddrOffsetRatio  = 5'h17;
  localparam logic [4:0] AddrOffsetPasses = 5'h18;

  // Reset codes. Boost starts at mid-scale so that adaptation can move either way, h1 at zero
  // and the level at 64 (zero level) because neither is known before the error slicer has a
  // level, and the trims at 64, which is zero threshold.
  localparam logic [3:0]  BoostReset    = 4'd8;
  localparam logic [4:0]  H1Reset       = 5'd0;
  localparam logic [6:0]  LevelReset    = 7'd64;
  localparam logic [6:0]  TrimReset     = 7'd64;

  // Reset loop settings. The five time-outs add up to 19,816 word clocks. The offset ratio is
  // in trim codes per level code with four fraction bits (7.5). The offset step's last pass
  // reads each level on the error slicer's trim (bit 4 of the passes register).
  localparam logic [15:0] SettleReset   = 16'd16;
  localparam logic [15:0] CalTimeReset  = 16'd2000;
  localparam logic [15:0] AdaptTimeReset = 16'd12000;
  localparam logic [15:0] OffsetTimeReset = 16'd2800;
  localparam logic [7:0]  RatioReset    = 8'h78;
  localparam logic [3:0]  PassesReset   = 4'd3;
  localparam logic        FineReset     = 1'b1;
  localparam logic [15:0] PrbsTimeReset = 16'd3000;
  localparam logic [15:0] PrbsBitsReset = 16'd16384;
  localparam logic [7:0]  CalWaitReset  = 8'd8;
  localparam logic [7:0]  CalWindowReset = 8'd16;
  localparam logic [11:0] LmsShiftReset = 12'h864;
  localparam logic [15:0] WindowReset   = 16'd1024;
  localparam logic [3:0]  BandReset     = 4'd3;
  localparam logic [4:0]  FloorReset    = 5'd2;
  localparam logic [4:0]  MarginReset   = 5'd6;

  logic        start_q, retrain_q, loopback_q;
  logic [5:0]  override_q;
  logic [3:0]  boost_q;
  logic [4:0]  h1_q;
  logic [6:0]  level_q;
  logic [6:0]  trim_even_q, trim_odd_q, trim_err_q;
  logic [15:0] settle_clocks_q, cal_timeout_q, adapt_timeout_q, prbs_timeout_q, prbs_bits_q;
  logic [15:0] offset_timeout_q;
  logic [7:0]  offset_ratio_q;
  logic [3:0]  offset_passes_q;
  logic        offset_fine_q;
  logic [7:0]  cal_wait_q, cal_window_q;
  logic [11:0] lms_shift_q;
  logic [15:0] settle_window_q;
  logic [3:0]  settle_band_q;
  logic [4:0]  h1_floor_q;
  logic [4:0]  boost_margin_q;
  logic [15:0] rdata_d, rdata_q;
  logic        write_control, write_prbs_errors;

  assign write_control     = reg_we_i && (reg_addr_i == AddrControl);
  assign write_prbs_errors = reg_we_i && (reg_addr_i == AddrPrbsErrors);

  // Control, retrain is a one-clock pulse
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      start_q    <= 1'b1;
      retrain_q  <= 1'b0;
      loopback_q <= 1'b0;
      override_q <= '0;
    end else begin
      retrain_q <= write_control && reg_wdata_i[1];
      if (write_control) begin
        start_q    <= reg_wdata_i[0];
        loopback_q <= reg_wdata_i[2];
        override_q <= reg_wdata_i[13:8];
      end
    end
  end

  // Codes, written under override, otherwise by calibration and adaptation
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      boost_q     <= BoostReset;
      h1_q        <= H1Reset;
      level_q     <= LevelReset;
      trim_even_q <= TrimReset;
      trim_odd_q  <= TrimReset;
      trim_err_q  <= TrimReset;
    end else begin
      if (override_q[0]) begin
        if (reg_we_i && reg_addr_i == AddrBoost) boost_q <= reg_wdata_i[3:0];
      end else if (boost_we_i) begin
        boost_q <= boost_i;
      end

      if (override_q[1]) begin
        if (reg_we_i && reg_addr_i == AddrH1) h1_q <= reg_wdata_i[4:0];
      end else if (h1_we_i) begin
        h1_q <= h1_i;
      end

      if (override_q[2]) begin
        if (reg_we_i && reg_addr_i == AddrLevel) level_q <= reg_wdata_i[6:0];
      end else if (level_we_i) begin
        level_q <= level_i;
      end

      if (override_q[3]) begin
        if (reg_we_i && reg_addr_i == AddrTrimEven) trim_even_q <= reg_wdata_i[6:0];
      end else if (cal_i) begin
        trim_even_q <= cal_trim_even_i;
      end else if (offset_trim_we_i) begin
        trim_even_q <= offset_trim_even_i;
      end

      if (override_q[4]) begin
        if (reg_we_i && reg_addr_i == AddrTrimOdd) trim_odd_q <= reg_wdata_i[6:0];
      end else if (cal_i) begin
        trim_odd_q <= cal_trim_odd_i;
      end else if (offset_trim_we_i) begin
        trim_odd_q <= offset_trim_odd_i;
      end

      if (override_q[5]) begin
        if (reg_we_i && reg_addr_i == AddrTrimErr) trim_err_q <= reg_wdata_i[6:0];
      end else if (cal_i) begin
        trim_err_q <= cal_trim_err_i;
      end else if (offset_trim_we_i) begin
        trim_err_q <= offset_trim_err_i;
      end
    end
  end

  // Loop settings
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      settle_clocks_q <= SettleReset;
      cal_timeout_q   <= CalTimeReset;
      adapt_timeout_q <= AdaptTimeReset;
      prbs_timeout_q  <= PrbsTimeReset;
      prbs_bits_q     <= PrbsBitsReset;
      cal_wait_q      <= CalWaitReset;
      cal_window_q    <= CalWindowReset;
      lms_shift_q     <= LmsShiftReset;
      settle_window_q <= WindowReset;
      settle_band_q   <= BandReset;
      h1_floor_q      <= FloorReset;
      boost_margin_q  <= MarginReset;
      offset_timeout_q <= OffsetTimeReset;
      offset_ratio_q  <= RatioReset;
      offset_passes_q <= PassesReset;
      offset_fine_q   <= FineReset;
    end else if (reg_we_i) begin
      unique case (reg_addr_i)
        AddrSettleClocks: settle_clocks_q <= reg_wdata_i;
        AddrCalTimeout:   cal_timeout_q   <= reg_wdata_i;
        AddrAdaptTimeout: adapt_timeout_q <= reg_wdata_i;
        AddrPrbsTimeout:  prbs_timeout_q  <= reg_wdata_i;
        AddrPrbsBits:     prbs_bits_q     <= reg_wdata_i;
        AddrCalWait:      cal_wait_q      <= reg_wdata_i[7:0];
        AddrCalWindow:    cal_window_q    <= reg_wdata_i[7:0];
        AddrLmsShift:     lms_shift_q     <= reg_wdata_i[11:0];
        AddrSettleWindow: settle_window_q <= reg_wdata_i;
        AddrSettleBand:   settle_band_q   <= reg_wdata_i[3:0];
        AddrH1Floor:      h1_floor_q      <= reg_wdata_i[4:0];
        AddrBoostMargin:  boost_margin_q  <= reg_wdata_i[4:0];
        AddrOffsetTimeout: offset_timeout_q <= reg_wdata_i;
        AddrOffsetRatio:  offset_ratio_q  <= reg_wdata_i[7:0];
        AddrOffsetPasses: {offset_fine_q, offset_passes_q} <= reg_wdata_i[4:0];
        default: ;
      endcase
    end
  end

  // Read data, one clock after the address
  always_comb begin
    unique case (reg_addr_i)
      AddrControl:      rdata_d = {2'b00, override_q, 5'd0, loopback_q, 1'b0, start_q};
      AddrStatus:       rdata_d = {7'd0, prbs_locked_i, fail_state_i, fail_i, done_i, state_i};
      AddrBoost:        rdata_d = {12'd0, boost_q};
      AddrH1:           rdata_d = {11'd0, h1_q};
      AddrLevel:        rdata_d = {9'd0, level_q};
      AddrTrimEven:     rdata_d = {9'd0, trim_even_q};
      AddrTrimOdd:      rdata_d = {9'd0, trim_odd_q};
      AddrTrimErr:      rdata_d = {9'd0, trim_err_q};
      AddrPrbsErrors:   rdata_d = prbs_errors_i;
      AddrTrainClocks:  rdata_d = train_clocks_i;
      AddrSettleClocks: rdata_d = settle_clocks_q;
      AddrCalTimeout:   rdata_d = cal_timeout_q;
      AddrAdaptTimeout: rdata_d = adapt_timeout_q;
      AddrPrbsTimeout:  rdata_d = prbs_timeout_q;
      AddrPrbsBits:     rdata_d = prbs_bits_q;
      AddrCalWait:      rdata_d = {8'd0, cal_wait_q};
      AddrCalWindow:    rdata_d = {8'd0, cal_window_q};
      AddrLmsShift:     rdata_d = {4'd0, lms_shift_q};
      AddrSettleWindow: rdata_d = settle_window_q;
      AddrSettleBand:   rdata_d = {12'd0, settle_band_q};
      AddrH1Floor:      rdata_d = {11'd0, h1_floor_q};
      AddrBoostMargin:  rdata_d = {11'd0, boost_margin_q};
      AddrOffsetTimeout: rdata_d = offset_timeout_q;
      AddrOffsetRatio:  rdata_d = {8'd0, offset_ratio_q};
      AddrOffsetPasses: rdata_d = {11'd0, offset_fine_q, offset_passes_q};
      default:          rdata_d = '0;
    endcase
  end

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      rdata_q <= '0;
    end else begin
      rdata_q <= rdata_d;
    end
  end

  // Outputs
  assign reg_rdata_o         = rdata_q;
  assign start_o             = start_q;
  assign retrain_o           = retrain_q;
  assign loopback_o          = loopback_q;
  assign override_o          = override_q;
  assign prbs_errors_clear_o = write_prbs_errors;
  assign boost_o             = boost_q;
  assign h1_o                = h1_q;
  assign level_o             = level_q;
  assign trim_even_o         = trim_even_q;
  assign trim_odd_o          = trim_odd_q;
  assign trim_err_o          = trim_err_q;
  assign settle_clocks_o     = settle_clocks_q;
  assign cal_timeout_o       = cal_timeout_q;
  assign adapt_timeout_o     = adapt_timeout_q;
  assign prbs_timeout_o      = prbs_timeout_q;
  assign prbs_bits_o         = prbs_bits_q;
  assign cal_wait_o          = cal_wait_q;
  assign cal_window_o        = cal_window_q;
  assign level_shift_o       = lms_shift_q[3:0];
  assign h1_shift_o          = lms_shift_q[7:4];
  assign boost_shift_o       = lms_shift_q[11:8];
  assign settle_window_o     = settle_window_q;
  assign settle_band_o       = settle_band_q;
  assign h1_floor_o          = h1_floor_q;
  assign boost_margin_o      = boost_margin_q;
  assign offset_timeout_o    = offset_timeout_q;
  assign offset_ratio_o      = offset_ratio_q;
  assign offset_passes_o     = offset_passes_q;
  assign offset_fine_o       = offset_fine_q;

endmodule
