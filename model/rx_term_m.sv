// Termination

module rx_term_m
  import rx_model_pkg::*;
(
  input  logic clk_i,
  input  real  pad_i,
  output real  in_o
);

  // in[n] = sum_k g[k] pad[n - k]
  localparam int Depth = MaxTerm;
  localparam int Mask  = Depth - 1;

  real history_q [2 * Depth];
  int  head_q;
  real tail_q;

  // Sum in four chains, which keeps the adder pipeline full
  function automatic real dot(int first, int base);
    real sum0 = 0.0;
    real sum1 = 0.0;
    real sum2 = 0.0;
    real sum3 = 0.0;
    int  k = first;
    for (; k + 3 < term_count; k += 4) begin
      sum0 += term_taps[k] * history_q[base + k];
      sum1 += term_taps[k + 1] * history_q[base + k + 1];
      sum2 += term_taps[k + 2] * history_q[base + k + 2];
      sum3 += term_taps[k + 3] * history_q[base + k + 3];
    end
    for (; k < term_count; k++) sum0 += term_taps[k] * history_q[base + k];
    return (sum0 + sum1) + (sum2 + sum3);
  endfunction

  // Sum the terms of in[n + 1] known at the end of sample n
  function automatic real tail(real x);
    return (term_count > 1 ? term_taps[1] * x : 0.0) + dot(2, head_q - 2);
  endfunction

  assign in_o = term_taps[0] * pad_i + tail_q;

  always_ff @(posedge clk_i) begin
    tail_q                                   <= tail(pad_i);
    history_q[(head_q - 1) & Mask]           <= pad_i;
    history_q[((head_q - 1) & Mask) + Depth] <= pad_i;
    head_q                                   <= (head_q - 1) & Mask;
  end

  initial begin
    head_q = 0;
    tail_q = 0.0;
    foreach (history_q[index]) history_q[index] = 0.0;
  end

endmodule
