// Training sequencer

module rx_ctrl_seq (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        start_i,
  input  logic        retrain_i,
  input  logic [15:0] settle_clocks_i,
  input  logic [15:0] cal_timeout_i,
  input  logic [15:0] adapt_timeout_i,
  input  logic [15:0] offset_timeout_i,
  input  logic [15:0] prbs_timeout_i,

  input  logic        cal_done_i,
  input  logic        adapt_settled_i,
  input  logic        offset_done_i,
  input  logic        prbs_finished_i,
  input  logic        prbs_clean_i,

  output logic [2:0]  state_o,
  output logic        restart_o,
  output logic        cal_o,
  output logic        adapt_o,
  output logic        offset_o,
  output logic        prbs_clear_o,
  output logic        prbs_run_o,
  output logic        done_o,
  output logic        fail_o,
  output logic [2:0]  fail_state_o,
  output logic [15:0] train_clocks_o
);

  typedef enum logic [2:0] {
    StReset  = 3'd0,
    StCal    = 3'd1,
    StAdapt  = 3'd2,
    StPrbs   = 3'd3,
    StDone   = 3'd4,
    StFail   = 3'd5,
    StOffset = 3'd6
  } state_e;

  state_e      state_d, state_q;
  logic [2:0]  fail_state_d, fail_state_q;
  logic [15:0] timer_d, timer_q;
  logic [15:0] train_d, train_q;
  logic        restart, first_q;

  // Next state
  always_comb begin
    state_d      = state_q;
    fail_state_d = fail_state_q;

    // Sub-block status is stale in the first clock of a state, so it is ignored there
    unique case (state_q)
      StReset: begin
        if (timer_q >= settle_clocks_i) begin
          state_d = StCal;
        end
      end
      StCal: begin
        if (cal_done_i && !first_q) begin
          state_d = StAdapt;
        end else if (timer_q >= cal_timeout_i) begin
          state_d      = StFail;
          fail_state_d = StCal;
        end
      end
      StAdapt: begin
        if (adapt_settled_i && !first_q) begin
          state_d = StOffset;
        end else if (timer_q >= adapt_timeout_i) begin
          state_d      = StFail;
          fail_state_d = StAdapt;
        end
      end
      StOffset: begin
        if (offset_done_i && !first_q) begin
          state_d = StPrbs;
        end else if (timer_q >= offset_timeout_i) begin
          state_d      = StFail;
          fail_state_d = StOffset;
        end
      end
      StPrbs: begin
        if (prbs_finished_i && !first_q) begin
          if (prbs_clean_i) begin
            state_d = StDone;
          end else begin
            state_d      = StFail;
            fail_state_d = StPrbs;
          end
        end else if (timer_q >= prbs_timeout_i) begin
          state_d      = StFail;
          fail_state_d = StPrbs;
        end
      end
      StDone, StFail: ;
      default: state_d = StReset;
    endcase

    if (retrain_i) begin
      state_d      = StCal;
      fail_state_d = StReset;
    end
    if (!start_i) begin
      state_d      = StReset;
      fail_state_d = StReset;
    end
  end

  assign restart = (state_d != state_q) || retrain_i || !start_i;

  // Clocks in the current state
  always_comb begin
    timer_d = timer_q;
    if (restart) begin
      timer_d = '0;
    end else if (timer_q != '1) begin
      timer_d = timer_q + 16'd1;
    end
  end

  // Clocks from the start of training to done
  always_comb begin
    train_d = train_q;
    if (!start_i || retrain_i) begin
      train_d = '0;
    end else if (state_d == StFail) begin
      // Read as all ones after a failure, so that it is never taken for a training time
      train_d = '1;
    end else if (state_q != StDone && train_q != '1) begin
      train_d = train_q + 16'd1;
    end
  end

  // State flops
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      state_q      <= StReset;
      fail_state_q <= StReset;
      timer_q      <= '0;
      train_q      <= '0;
      first_q      <= 1'b1;
    end else begin
      state_q      <= state_d;
      fail_state_q <= fail_state_d;
      timer_q      <= timer_d;
      train_q      <= train_d;
      first_q      <= restart;
    end
  end

  // Decode
  assign state_o        = state_q;
  assign restart_o      = first_q;
  assign cal_o          = (state_q == StCal);
  assign adapt_o        = (state_q == StAdapt);
  assign offset_o       = (state_q == StOffset);
  assign prbs_clear_o   = (state_q == StReset) || (state_q == StCal) || (state_q == StAdapt) ||
                          (state_q == StOffset);
  assign prbs_run_o     = (state_q == StPrbs) || (state_q == StDone);
  assign done_o         = (state_q == StDone);
  assign fail_o         = (state_q == StFail);
  assign fail_state_o   = fail_state_q;
  assign train_clocks_o = train_q;

endmodule
