// DFE summer

module rx_summer_m
  import rx_model_pkg::*;
#(
  parameter int unsigned Phase = 0
) (
  input  logic clk_i,
  input  logic cal_i,
  input  real  in_i,
  input  real  tap_i,
  output real  out_o
);

  // u = vsat tanh((gain x + offset) / vsat) - tap, with x = cal_leak in while cal is asserted
  // and in plus the CTLE's own offset otherwise
  real input_v;
  real target;
  real target_q;
  real out_q;

  assign input_v = cal_i ? cal_leak * in_i : in_i + ctle_offset;
  assign target  = summer_vsat * $tanh((summer_gain * input_v + summer_offset[Phase]) / summer_vsat) - tap_i;

  // One output pole, exact for a target that is linear between samples:
  // out[n] = u[n] + (out[n-1] - u[n-1]) e^(-dt/tau) - (u[n] - u[n-1]) (tau/dt) (1 - e^(-dt/tau))
  assign out_o = target + (out_q - target_q) * summer_decay - (target - target_q) * summer_ramp;

  always_ff @(posedge clk_i) begin
    out_q    <= out_o;
    target_q <= target;
  end

  initial begin
    out_q    = 0.0;
    target_q = 0.0;
  end

endmodule
