// StrongARM slicer

module rx_slicer_m
  import rx_model_pkg::*;
#(
  parameter int Slicer = SlicerEven
) (
  input  logic clk_i,
  input  int   sample_i,
  input  real  first_instant_i,
  input  real  in_i,
  input  real  thr_i,
  output logic q_o,
  output logic pending_o,
  output real  due_o,
  output int   due_sample_o,
  output logic sampled_o,
  output real  instant_o,
  output real  level_o
);

  // decision = v(t_s) - offset - thr > 0, v linear between samples; q follows at t_s + clk_to_q
  real in_q;
  int  count_q;
  real instant;
  int  instant_sample;
  real level;

  assign instant        = first_instant_i + count_q * 2 * Ui;
  assign instant_sample = holder(instant);
  assign level          = in_q + (in_i - in_q) * (position(instant) - (instant_sample - 1));

  always_ff @(posedge clk_i) begin
    in_q      <= in_i;
    sampled_o <= 1'b0;

    // Move the output in its due sample
    if (due_sample_o == sample_i + 1) q_o <= pending_o;

    // Decide at an instant inside this sample; instants before the first sample are skipped
    if (instant_sample <= sample_i) begin
      if (instant_sample == sample_i && sample_i > 0) begin
        pending_o    <= level - offset_v[Slicer] - thr_i > 0.0;
        due_o        <= instant + clk_to_q[Slicer];
        due_sample_o <= holder(instant + clk_to_q[Slicer]);
        sampled_o    <= 1'b1;
        instant_o    <= instant;
        level_o      <= level;
      end
      count_q <= count_q + 1;
    end
  end

  initial begin
    in_q         = 0.0;
    count_q      = 0;
    q_o          = 1'b0;
    pending_o    = 1'b0;
    due_o        = -1.0;
    due_sample_o = -1;
    sampled_o    = 1'b0;
    instant_o    = 0.0;
    level_o      = 0.0;
  end

endmodule
