// Channel

module channel_m
  import rx_model_pkg::*;
(
  input  logic clk_i,
  input  int   sample_i,
  input  logic enable_i,
  input  int   passes_i,
  input  real  x_i,
  output real  y_o
);

  // y[n] = sum_m h[m] x[n - D - m], taken in step form over the changes of x:
  //   y[n] = sum_a s[a] dx[n - D - a] + s[N - 1] x[n - D - N + 1],  s[a] = h[0] + ... + h[a]
  // The transmitter holds each level exactly between its edges, so few changes lie inside the
  // window and the sum costs far less than the taps. h is the channel passed passes_i times,
  // as rx_model_pkg::build_channel forms it, which the bench calls before the clock starts.
  // The history reaches back over the longest delay and span of MaxPasses passes.
  localparam int Depth = 65536;
  localparam int Mask  = Depth - 1;

  real history_q [Depth];
  int  change_sample_q [Depth];
  real change_step_q [Depth];
  int  stored_q;
  int  oldest_q;
  int  arrived_q;
  real x_q;
  real tail_q;

  // Before the bench sets its pass count the channel reads as one pass. A disabled channel
  // reads 0 but keeps its history, so that it is whole when enabled.
  int pass;
  assign pass = (passes_i >= 1 && passes_i <= MaxPasses) ? passes_i - 1 : 0;
  assign y_o  = enable_i ? channel_lead[pass] * x_i + tail_q : 0.0;

  always_ff @(posedge clk_i) begin
    automatic int  n        = sample_i;
    automatic int  shift    = channel_shift[pass];
    automatic int  span     = channel_span[pass];
    automatic int  latest   = n + 1 - shift;
    automatic int  earliest = latest - span + 2;
    automatic int  hold     = latest - span + 1;
    automatic int  oldest   = oldest_q;
    automatic int  arrived  = arrived_q;
    automatic real sum      = 0.0;

    if (!channel_built[pass] || passes_i != pass + 1) begin
      $fatal(1, "channel_m: the channel of %0d passes was not built", passes_i);
    end

    // Take in the changes that reach the output by sample n + 1, drop those past the window
    while (arrived < stored_q && change_sample_q[arrived & Mask] <= latest) arrived++;
    while (oldest < arrived && change_sample_q[oldest & Mask] < earliest) oldest++;

    if (enable_i) begin
      for (int change = oldest; change < arrived; change++) begin
        sum += channel_step[pass][latest - change_sample_q[change & Mask]] * change_step_q[change & Mask];
      end

      // Add this sample's own change, which a channel of one sample delay needs at once
      if (shift == 1 && span > 1 && x_i != x_q) sum += channel_step[pass][0] * (x_i - x_q);

      // Add the settled part of the input behind the window
      if (span > 0 && hold >= 0) begin
        sum += channel_step[pass][span - 1] * (hold == n ? x_i : history_q[hold & Mask]);
      end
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
