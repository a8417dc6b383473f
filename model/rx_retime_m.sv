// Retiming flip-flop

module rx_retime_m (
  input  logic clk_i,
  input  logic ck_i,
  input  logic d_i,
  output logic q_o
);

  always_ff @(posedge clk_i) begin
    if (ck_i) q_o <= d_i;
  end

  initial q_o = 1'b0;

endmodule
