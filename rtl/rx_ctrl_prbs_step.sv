// PRBS-7 word step

module rx_ctrl_prbs_step (
  input  logic [6:0]  history_i,   // last seven bits, oldest at bit 0
  output logic [15:0] word_o       // next sixteen bits, earliest at bit 0
);

  logic [22:0] stream;

  // x^7 + x^6 + 1, b(n) = b(n-7) xor b(n-6)
  always_comb begin
    stream = {16'h0000, history_i};
    for (int n = 7; n < 23; n++) begin
      stream[n] = stream[n - 7] ^ stream[n - 6];
    end
  end

  assign word_o = stream[22:7];

endmodule
