// CTLE stage

module rx_ctle_m
  import rx_model_pkg::*;
#(
  parameter int Stage = 0
) (
  input  logic       clk_i,
  input  logic [3:0] boost_i,
  input  real        in_i,
  output real        out_o
);

  // Degenerated pair: s = vsat tanh(u / vsat), u = in - v, v[n] = a v[n - 1] + (1 - a) g s[n],
  // then out[n] = sum_m c[boost][m] x[n - m] of its drive x = s + v, which is in itself while
  // the pair is linear
  localparam int Depth = MaxCtle;
  localparam int Mask  = Depth - 1;

  real history_q [2 * Depth];
  int  head_q;
  real tail_q;
  real state_q;
  real inner_q;
  real vsat;
  real decay;
  real share;
  real inner;
  real current;
  real state;
  real drive;
  int  code_base;

  // Sum in four chains, which keeps the adder pipeline full
  function automatic real dot(int first, int base);
    real sum0 = 0.0;
    real sum1 = 0.0;
    real sum2 = 0.0;
    real sum3 = 0.0;
    int  m = first;
    for (; m + 3 < ctle_count; m += 4) begin
      sum0 += ctle_taps[Stage][code_base + m] * history_q[base + m];
      sum1 += ctle_taps[Stage][code_base + m + 1] * history_q[base + m + 1];
      sum2 += ctle_taps[Stage][code_base + m + 2] * history_q[base + m + 2];
      sum3 += ctle_taps[Stage][code_base + m + 3] * history_q[base + m + 3];
    end
    for (; m < ctle_count; m++) sum0 += ctle_taps[Stage][code_base + m] * history_q[base + m];
    return (sum0 + sum1) + (sum2 + sum3);
  endfunction

  // Sum the terms of out[n + 1] known at the end of sample n
  function automatic real tail(real x);
    return (ctle_count > 1 ? ctle_taps[Stage][code_base + 1] * x : 0.0) + dot(2, head_q - 2);
  endfunction

  assign code_base = int'(boost_i) * ctle_count;
  assign vsat      = ctle_vsat[Stage][boost_i];
  assign decay     = ctle_degen_decay[Stage][boost_i];
  assign share     = (1.0 - decay) * ctle_degen_gain[Stage];

  // Solve the pair in this sample, starting from the last sample's input
  always_comb begin
    inner   = pair_input(in_i - decay * state_q, share, vsat, inner_q);
    current = vsat * $tanh(inner / vsat);
    state   = decay * state_q + share * current;
    drive   = current + state;
  end

  assign out_o = ctle_taps[Stage][code_base] * drive + tail_q;

  always_ff @(posedge clk_i) begin
    tail_q                                   <= tail(drive);
    history_q[(head_q - 1) & Mask]           <= drive;
    history_q[((head_q - 1) & Mask) + Depth] <= drive;
    head_q                                   <= (head_q - 1) & Mask;
    state_q                                  <= state;
    inner_q                                  <= inner;
  end

  initial begin
    head_q  = 0;
    tail_q  = 0.0;
    state_q = 0.0;
    inner_q = 0.0;
    foreach (history_q[index]) history_q[index] = 0.0;
  end

endmodule
