// DFE summer

module rx_summer_m
  import rx_model_pkg::*;
#(
  parameter int unsigned Phase = 0
) (
  input  logic clk_i,
  input  int   sample_i,
  input  real  first_edge_i,
  input  logic cal_i,
  input  real  in_i,
  input  real  tap_i,
  output real  level_o,
  output real  out_o
);

  // u = vsat tanh((gain x + offset) / vsat) - tap, with x = cal_leak in while cal is asserted
  // and in plus the CTLE's own offset otherwise
  real input_v;
  real target;
  real target_q;
  real level_q;
  real lag;
  real since;
  real swing;
  real bump;

  assign input_v = cal_i ? cal_leak * in_i : in_i + ctle_offset;
  assign target  = summer_vsat[Phase] * $tanh((summer_gain * input_v + summer_offset[Phase]) / summer_vsat[Phase])
                   - tap_i;

  // One output pole, exact for a target that is linear between samples:
  // out[n] = u[n] + (out[n-1] - u[n-1]) e^(-dt/tau) - (u[n] - u[n-1]) (tau/dt) (1 - e^(-dt/tau))
  assign level_o = target + (level_q - target_q) * summer_decay - (target - target_q) * summer_ramp;

  // Kickback of the slicers on this summer, sin^2 over its width from each slicer clock crossing
  // plus its delay. The slicers decide on level_o, because their threshold tables were taken
  // behind the summer's own load resistance and already hold their kickback.
  assign lag   = sample_i * Dt - first_edge_i - kickback_delay;
  assign since = lag - 2 * Ui * $floor(lag / (2 * Ui));
  assign swing = since > 0.0 && since < kickback_width ? $sin(Pi * since / kickback_width) : 0.0;
  assign bump  = swing * swing;
  assign out_o = level_o * (1.0 - kickback_share[Phase] * bump);

  always_ff @(posedge clk_i) begin
    level_q  <= level_o;
    target_q <= target;
  end

  initial begin
    level_q  = 0.0;
    target_q = 0.0;
  end

endmodule
