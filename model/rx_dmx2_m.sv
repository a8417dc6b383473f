// Demultiplexer 1:2

module rx_dmx2_m (
  input  logic clk_i,
  input  logic rise_i,
  input  logic fall_i,
  input  logic d_i,
  output logic q0_o,
  output logic q1_o
);

  // Take the earlier bit on the falling edge, update both outputs on the rising edge
  logic early_q;

  always_ff @(posedge clk_i) begin
    if (fall_i) early_q <= d_i;
    if (rise_i) begin
      q0_o <= early_q;
      q1_o <= d_i;
    end
  end

  initial begin
    early_q = 1'b0;
    q0_o    = 1'b0;
    q1_o    = 1'b0;
  end

endmodule
