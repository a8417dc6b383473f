// PRBS-7 generator

module rx_ctrl_prbs_gen (
  input  logic        clk_i,
  input  logic        rst_ni,
  output logic [15:0] word_o
);

  // First sixteen bits from seed 0x7F, earliest at bit 0
  localparam logic [15:0] FirstWord = 16'h207F;

  logic [15:0] word_d, word_q;

  rx_ctrl_prbs_step u_step (
    .history_i (word_q[15:9]),
    .word_o    (word_d)
  );

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      word_q <= FirstWord;
    end else begin
      word_q <= word_d;
    end
  end

  assign word_o = word_q;

endmodule
