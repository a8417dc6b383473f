// h1 tap DAC

module rx_h1dac_m
  import rx_model_pkg::*;
(
  input  logic       clk_i,
  input  int         sample_i,
  input  logic [4:0] code_i,
  input  logic       even_q_i,
  input  logic       even_pending_i,
  input  real        even_due_i,
  input  int         even_due_sample_i,
  input  logic       odd_q_i,
  input  logic       odd_pending_i,
  input  real        odd_due_i,
  input  int         odd_due_sample_i,
  output real        tap_even_o,
  output real        tap_odd_o
);

  // tap(t) = T + (tap(t0) - T) e^(-(t - t0)/tap_tau), T = h1[code] d', d' = +1 for a one, from the
  // instant t0 at which the decision changed; the even summer takes the odd decision and the odd
  // summer the even one
  real tap_even_q;
  real tap_odd_q;
  logic started_q;

  function automatic real sign(logic decision);
    return decision ? 1.0 : -1.0;
  endfunction

  function automatic real settle(real elapsed);
    return tap_tau > 0.0 ? $exp(-elapsed / tap_tau) : 0.0;
  endfunction

  // Advance one sample; a decision that changes inside the sample is applied at its own instant
  function automatic real advance(real tap, real h1, logic q, logic pending, real due, int due_sample);
    real old_target = h1 * sign(q);
    real new_target = h1 * sign(pending);
    real middle;
    real fraction;
    if (due_sample == sample_i + 1) begin
      fraction = position(due) - sample_i;
      middle   = old_target + (tap - old_target) * settle(fraction * Dt);
      return new_target + (middle - new_target) * settle((1.0 - fraction) * Dt);
    end
    return old_target + (tap - old_target) * tap_decay;
  endfunction

  assign tap_even_o = tap_even_q;
  assign tap_odd_o  = tap_odd_q;

  always_ff @(posedge clk_i) begin
    if (!started_q) begin
      tap_even_q <= h1_v[0][code_i] * sign(odd_q_i);
      tap_odd_q  <= h1_v[1][code_i] * sign(even_q_i);
      started_q  <= 1'b1;
    end else begin
      tap_even_q <= advance(tap_even_q, h1_v[0][code_i], odd_q_i, odd_pending_i, odd_due_i, odd_due_sample_i);
      tap_odd_q  <= advance(tap_odd_q, h1_v[1][code_i], even_q_i, even_pending_i, even_due_i, even_due_sample_i);
    end
  end

  initial begin
    started_q  = 1'b0;
    tap_even_q = 0.0;
    tap_odd_q  = 0.0;
  end

endmodule
