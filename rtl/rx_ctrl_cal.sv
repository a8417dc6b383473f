// Slicer offset calibration

module rx_ctrl_cal (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        enable_i,
  input  logic        restart_i,
  input  logic [2:0]  skip_i,       // overridden trims: even, odd, error
  input  logic [7:0]  wait_i,
  input  logic [7:0]  window_i,

  input  logic [15:0] word_i,
  input  logic [7:0]  err_i,

  output logic [6:0]  trim_even_o,
  output logic [6:0]  trim_odd_o,
  output logic [6:0]  trim_err_o,
  output logic        done_o
);

  // The trim flop, the output flop and the word capture sit between a code change and the
  // counted words, so they are added to the wait to make it count at the pins.
  localparam int unsigned CaptureLatency = 3;

  typedef enum logic [1:0] {
    SearchSar   = 2'd0,
    SearchLow   = 2'd1,
    SearchHigh  = 2'd2,
    SearchDone  = 2'd3
  } search_e;

  logic [8:0]  phase_q;
  logic        counting_q;
  logic        measured;
  logic [23:0] samples;
  logic [11:0] half;
  logic [2:0]  slicer_done;

  // Decisions of each slicer
  for (genvar j = 0; j < 8; j++) begin : g_samples
    assign samples[j]      = word_i[2 * j];
    assign samples[8 + j]  = word_i[2 * j + 1];
    assign samples[16 + j] = err_i[j];
  end

  // Shared wait and count timing
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q    <= '0;
      counting_q <= 1'b0;
    end else if (!enable_i || restart_i || measured) begin
      phase_q    <= '0;
      counting_q <= 1'b0;
    end else if (!counting_q && phase_q + 9'd1 >= {1'b0, wait_i} + 9'(CaptureLatency)) begin
      phase_q    <= '0;
      counting_q <= 1'b1;
    end else begin
      phase_q    <= phase_q + 9'd1;
    end
  end

  assign measured = counting_q && (phase_q + 9'd1 >= {1'b0, window_i});
  assign half     = {2'b00, window_i, 2'b00};

  // One search per slicer, all three in step
  for (genvar s = 0; s < 3; s++) begin : g_slicer
    search_e     search_q;
    logic [2:0]  bit_q;
    logic [6:0]  code_q;
    logic [6:0]  low_q;
    logic [11:0] ones_q;
    logic [11:0] ones_low_q;
    logic        climbed_q;
    logic [11:0] ones_total;
    logic [3:0]  ones_now;
    logic        above;
    logic [11:0] margin_low;
    logic [11:0] margin_high;

    always_comb begin
      ones_now = '0;
      for (int j = 0; j < 8; j++) begin
        ones_now = ones_now + {3'b000, samples[8 * s + j]};
      end
    end

    assign ones_total  = ones_q + {8'h00, ones_now};
    assign above       = ones_total > half;
    assign margin_low  = ones_low_q - half;
    assign margin_high = half - ones_total;

    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        search_q   <= SearchSar;
        bit_q      <= 3'd6;
        code_q     <= 7'd64;
        low_q      <= '0;
        ones_q     <= '0;
        ones_low_q <= '0;
        climbed_q  <= 1'b0;
      end else if (!enable_i || restart_i) begin
        if (skip_i[s]) begin
          search_q <= SearchDone;
        end else begin
          search_q <= SearchSar;
        end
        bit_q      <= 3'd6;
        code_q     <= 7'd64;
        low_q      <= '0;
        ones_q     <= '0;
        ones_low_q <= '0;
        climbed_q  <= 1'b0;
      end else if (counting_q) begin
        ones_q <= measured ? '0 : ones_total;
        if (measured) begin
          unique case (search_q)
            // Binary search, more ones than zeros keeps the bit
            SearchSar: begin
              if (bit_q == 3'd0) begin
                search_q <= SearchLow;
                code_q   <= above ? code_q : code_q & ~7'd1;
                low_q    <= above ? code_q : code_q & ~7'd1;
              end else begin
                code_q <= (above ? code_q : code_q & ~(7'd1 << bit_q)) | (7'd1 << (bit_q - 3'd1));
                bit_q  <= bit_q - 3'd1;
              end
            end

            // Lower code of the pair. A slicer whose offset is beyond the trim range stays
            // here at a rail, and the sequencer's time-out ends the calibration.
            SearchLow: begin
              if (above && low_q != 7'd127) begin
                search_q   <= SearchHigh;
                code_q     <= low_q + 7'd1;
                ones_low_q <= ones_total;
              end else if (!above && climbed_q) begin
                // A code read as above just after its DAC stepped up can read as not above
                // once settled. The pair below was measured on the way up, so the walk ends
                // there rather than stepping back down, which could repeat until the time-out.
                search_q <= SearchDone;
                code_q   <= (margin_high < margin_low) ? code_q : low_q - 7'd1;
              end else if (!above && low_q != 7'd0) begin
                low_q  <= low_q - 7'd1;
                code_q <= low_q - 7'd1;
              end
            end

            // Upper code of the pair, keep the one nearer the 50 % point
            SearchHigh: begin
              if (!above) begin
                search_q <= SearchDone;
                code_q   <= (margin_high < margin_low) ? code_q : low_q;
              end else begin
                search_q  <= SearchLow;
                low_q     <= code_q;
                climbed_q <= 1'b1;
              end
            end

            SearchDone: ;
            default: search_q <= SearchSar;
          endcase
        end
      end
    end

    assign slicer_done[s] = (search_q == SearchDone);

    if (s == 0) begin : g_even
      assign trim_even_o = code_q;
    end else if (s == 1) begin : g_odd
      assign trim_odd_o = code_q;
    end else begin : g_err
      assign trim_err_o = code_q;
    end
  end

  assign done_o = &slicer_done;

endmodule
