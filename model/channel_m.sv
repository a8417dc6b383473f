// Channel

module channel_m
  import rx_model_pkg::*;
(
  input  logic clk_i,
  input  int   sample_i,
  input  logic enable_i,
  input  real  x_i,
  output real  y_o
);

  // y[n] = sum_m h[m] x[n - D - m], taken in step form over the changes of x:
  //   y[n] = sum_a s[a] dx[n - D - a] + s[N - 1] x[n - D - N + 1],  s[a] = h[0] + ... + h[a]
  // The transmitter holds each level exactly between its edges, so few changes lie inside the
  // window and the sum costs far less than the taps.
  localparam int Depth = 8192;
  localparam int Mask  = Depth - 1;

  real history_q [Depth];
  int  change_sample_q [Depth];
  real change_step_q [Depth];
  int  stored_q;
  int  oldest_q;
  int  arrived_q;
  real x_q;
  real tail_q;

  assign y_o = channel_lead * x_i + tail_q;

  always_ff @(posedge clk_i) begin
    automatic int  n        = sample_i;
    automatic int  latest   = n + 1 - channel_shift;
    automatic int  earliest = latest - channel_span + 2;
    automatic int  hold     = latest - channel_span + 1;
    automatic int  oldest   = oldest_q;
    automatic int  arrived  = arrived_q;
    automatic real sum      = 0.0;

    if (enable_i) begin
      // Take in the changes that reach the output by sample n + 1, drop those past the window
      while (arrived < stored_q && change_sample_q[arrived & Mask] <= latest) arrived++;
      while (oldest < arrived && change_sample_q[oldest & Mask] < earliest) oldest++;
      for (int change = oldest; change < arrived; change++) begin
        sum += channel_step[latest - change_sample_q[change & Mask]] * change_step_q[change & Mask];
      end

      // Add this sample's own change, which a channel of one sample delay needs at once
      if (channel_shift == 1 && channel_span > 1 && x_i != x_q) sum += channel_step[0] * (x_i - x_q);

      // Add the settled part of the input behind the window
      if (channel_span > 0 && hold >= 0) begin
        sum += channel_step[channel_span - 1] * (hold == n ? x_i : history_q[hold & Mask]);
      end

      tail_q              <= sum;
      history_q[n & Mask] <= x_i;
      x_q                 <= x_i;
      oldest_q            <= oldest;
      arrived_q           <= arrived;
      if (x_i != x_q) begin
        change_sample_q[stored_q & Mask] <= n;
        change_step_q[stored_q & Mask]   <= x_i - x_q;
        stored_q                         <= stored_q + 1;
      end
    end
  end

  initial begin
    stored_q  = 0;
    oldest_q  = 0;
    arrived_q = 0;
    x_q       = 0.0;
    tail_q    = 0.0;
    foreach (history_q[index]) history_q[index] = 0.0;
    foreach (change_sample_q[index]) change_sample_q[index] = 0;
    foreach (change_step_q[index]) change_step_q[index] = 0.0;
  end

endmodule
