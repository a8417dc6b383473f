// PRBS-7 checker

module rx_ctrl_prbs_check (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        clear_i,
  input  logic        run_i,
  input  logic        count_clear_i,
  input  logic [15:0] check_bits_i,
  input  logic [15:0] word_i,

  output logic        locked_o,
  output logic        finished_o,
  output logic [15:0] errors_o
);

  // Clean words needed after seeding, and the ones they must hold (64 or 65 of 128 bits)
  localparam int unsigned LockWords = 8;
  localparam logic [7:0]  OnesMin   = 8'd56;
  localparam logic [7:0]  OnesMax   = 8'd72;

  typedef enum logic [1:0] {
    CheckSeed   = 2'd0,
    CheckVerify = 2'd1,
    CheckLocked = 2'd2
  } check_e;

  check_e      check_q;
  logic [6:0]  history_q;
  logic [15:0] expected;
  logic [15:0] mismatch;
  logic [4:0]  word_ones;
  logic [4:0]  word_errors;
  logic [3:0]  words_q;
  logic [7:0]  ones_q;
  logic [7:0]  ones_next;
  logic [16:0] bits_q;
  logic [15:0] errors_q;
  logic [16:0] errors_next;

  rx_ctrl_prbs_step u_step (
    .history_i (history_q),
    .word_o    (expected)
  );

  assign mismatch = expected ^ word_i;

  // Ones and errors in this word
  always_comb begin
    word_ones   = '0;
    word_errors = '0;
    for (int i = 0; i < 16; i++) begin
      word_ones   = word_ones + {4'd0, word_i[i]};
      word_errors = word_errors + {4'd0, mismatch[i]};
    end
  end

  assign ones_next   = ones_q + {3'd0, word_ones};
  assign errors_next = {1'b0, errors_q} + {12'd0, word_errors};

  // Seed, verify, then run on its own history so that one flipped bit counts once
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      check_q   <= CheckSeed;
      history_q <= '0;
      words_q   <= '0;
      ones_q    <= '0;
      bits_q    <= '0;
    end else if (clear_i) begin
      check_q   <= CheckSeed;
      history_q <= '0;
      words_q   <= '0;
      ones_q    <= '0;
      bits_q    <= '0;
    end else if (run_i) begin
      unique case (check_q)
        // The all-zero state is no PRBS-7 state
        CheckSeed: begin
          history_q <= word_i[15:9];
          words_q   <= '0;
          ones_q    <= '0;
          if (word_i[15:9] != 7'd0) begin
            check_q <= CheckVerify;
          end
        end

        CheckVerify: begin
          history_q <= word_i[15:9];
          words_q   <= words_q + 4'd1;
          ones_q    <= ones_next;
          if (mismatch != '0) begin
            check_q <= CheckSeed;
          end else if (words_q == 4'(LockWords - 1)) begin
            if (ones_next >= OnesMin && ones_next <= OnesMax) begin
              check_q <= CheckLocked;
            end else begin
              check_q <= CheckSeed;
            end
          end
        end

        CheckLocked: begin
          history_q <= expected[15:9];
          if (bits_q < {1'b0, check_bits_i}) begin
            bits_q <= bits_q + 17'd16;
          end
        end

        default: check_q <= CheckSeed;
      endcase
    end
  end

  // Error count, saturating
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      errors_q <= '0;
    end else if (clear_i || count_clear_i) begin
      errors_q <= '0;
    end else if (run_i && check_q == CheckLocked) begin
      errors_q <= errors_next[16] ? '1 : errors_next[15:0];
    end
  end

  assign locked_o   = (check_q == CheckLocked);
  assign finished_o = locked_o && (bits_q >= {1'b0, check_bits_i});
  assign errors_o   = errors_q;

endmodule
