// Receiver lane

module rx_lane_m
  import rx_model_pkg::*;
(
  input  logic       clk_i,
  input  int         sample_i,
  input  real        phase_i,
  input  real        pad_i,
  input  logic       rst_i,
  input  logic       cal_i,
  input  logic [3:0] boost_i,
  input  logic [4:0] h1_i,
  input  logic [6:0] thr_even_i,
  input  logic [6:0] thr_odd_i,
  input  logic [6:0] thr_err_i,
  input  logic [6:0] level_i,
  output logic [7:0] word_o,
  output logic [3:0] err_o,
  output logic       ck1p5_o,
  output logic       ck750_o
);

  real  in_v;
  real  mid_v;
  real  ctle_v;
  real  sum_even_v;
  real  sum_odd_v;
  real  level_even_v;
  real  level_odd_v;
  real  tap_even_v;
  real  tap_odd_v;
  real  thr_even_v;
  real  thr_odd_v;
  real  thr_err_v;
  real  trim_err_v;
  real  level_v;
  real  cke_first;
  real  cko_first;
  logic cke;
  logic cko;
  logic ck3_rise;
  logic ck3_fall;
  logic ck1p5_rise;
  logic ck1p5_fall;

  logic d_even, d_odd, d_err;
  logic pending_even, pending_odd;
  real  due_even, due_odd;
  int   due_sample_even, due_sample_odd;
  logic r_even, r_err;
  logic [3:0] word_even;
  logic [3:0] word_odd;

  // Termination and two CTLE stages on one boost code
  rx_term_m u_term (
    .clk_i,
    .pad_i,
    .in_o (in_v)
  );

  rx_ctle_m #(.Stage(0)) u_ctle1 (
    .clk_i,
    .boost_i,
    .in_i  (in_v),
    .out_o (mid_v)
  );

  rx_ctle_m #(.Stage(1)) u_ctle2 (
    .clk_i,
    .boost_i,
    .in_i  (mid_v),
    .out_o (ctle_v)
  );

  // Summers, each fed back by the other phase's decision and kicked back by its own slicers
  rx_summer_m #(.Phase(0)) u_sum_even (
    .clk_i,
    .sample_i,
    .first_edge_i (cke_first),
    .cal_i,
    .in_i         (ctle_v),
    .tap_i        (tap_even_v),
    .level_o      (level_even_v),
    .out_o        (sum_even_v)
  );

  rx_summer_m #(.Phase(1)) u_sum_odd (
    .clk_i,
    .sample_i,
    .first_edge_i (cko_first),
    .cal_i,
    .in_i         (ctle_v),
    .tap_i        (tap_odd_v),
    .level_o      (level_odd_v),
    .out_o        (sum_odd_v)
  );

  rx_h1dac_m u_h1dac (
    .clk_i,
    .sample_i,
    .code_i            (h1_i),
    .even_q_i          (d_even),
    .even_pending_i    (pending_even),
    .even_due_i        (due_even),
    .even_due_sample_i (due_sample_even),
    .odd_q_i           (d_odd),
    .odd_pending_i     (pending_odd),
    .odd_due_i         (due_odd),
    .odd_due_sample_i  (due_sample_odd),
    .tap_even_o        (tap_even_v),
    .tap_odd_o         (tap_odd_v)
  );

  // Threshold DACs, a trim on every slicer and the level on the error slicer's second pair
  rx_thdac_m #(.Slicer(SlicerEven)) u_thdac_even (
    .clk_i,
    .code_i (thr_even_i),
    .h1_i,
    .thr_o  (thr_even_v)
  );

  rx_thdac_m #(.Slicer(SlicerOdd)) u_thdac_odd (
    .clk_i,
    .code_i (thr_odd_i),
    .h1_i,
    .thr_o  (thr_odd_v)
  );

  rx_thdac_m #(.Slicer(SlicerErr)) u_thdac_err (
    .clk_i,
    .code_i (thr_err_i),
    .h1_i,
    .thr_o  (trim_err_v)
  );

  rx_thdac_m #(.Slicer(SlicerErr), .Level(1'b1)) u_thdac_level (
    .clk_i,
    .code_i (level_i),
    .h1_i,
    .thr_o  (level_v)
  );

  assign thr_err_v = trim_err_v + level_v;

  // Slicers
  rx_slicer_m #(.Slicer(SlicerEven)) u_slc_even (
    .clk_i,
    .sample_i,
    .first_instant_i (cke_first + aperture),
    .in_i            (level_even_v),
    .thr_i           (thr_even_v),
    .q_o             (d_even),
    .pending_o       (pending_even),
    .due_o           (due_even),
    .due_sample_o    (due_sample_even),
    .sampled_o       (),
    .instant_o       (),
    .level_o         ()
  );

  rx_slicer_m #(.Slicer(SlicerOdd)) u_slc_odd (
    .clk_i,
    .sample_i,
    .first_instant_i (cko_first + aperture),
    .in_i            (level_odd_v),
    .thr_i           (thr_odd_v),
    .q_o             (d_odd),
    .pending_o       (pending_odd),
    .due_o           (due_odd),
    .due_sample_o    (due_sample_odd),
    .sampled_o       (),
    .instant_o       (),
    .level_o         ()
  );

  rx_slicer_m #(.Slicer(SlicerErr)) u_slc_err (
    .clk_i,
    .sample_i,
    .first_instant_i (cke_first + aperture),
    .in_i            (level_even_v),
    .thr_i           (thr_err_v),
    .q_o             (d_err),
    .pending_o       (),
    .due_o           (),
    .due_sample_o    (),
    .sampled_o       (),
    .instant_o       (),
    .level_o         ()
  );

  // Clocks
  rx_ckbuf_m u_ckbuf (
    .clk_i,
    .sample_i,
    .phase_i,
    .cke_first_o (cke_first),
    .cko_first_o (cko_first),
    .cke_o       (cke),
    .cko_o       (cko)
  );

  rx_div_m u_div (
    .clk_i,
    .ck_i         (cke),
    .rst_i,
    .ck3_o        (),
    .ck1p5_o,
    .ck750_o,
    .ck3_rise_o   (ck3_rise),
    .ck3_fall_o   (ck3_fall),
    .ck1p5_rise_o (ck1p5_rise),
    .ck1p5_fall_o (ck1p5_fall)
  );

  // Even and error decisions moved to the odd clock
  rx_retime_m u_ret_even (
    .clk_i,
    .ck_i (cko),
    .d_i  (d_even),
    .q_o  (r_even)
  );

  rx_retime_m u_ret_err (
    .clk_i,
    .ck_i (cko),
    .d_i  (d_err),
    .q_o  (r_err)
  );

  // Demultiplexers to 1.5 GHz words, word[0] is the earliest bit
  rx_dmx4_m u_dmx_even (
    .clk_i,
    .ck3_rise_i   (ck3_rise),
    .ck3_fall_i   (ck3_fall),
    .ck1p5_rise_i (ck1p5_rise),
    .ck1p5_fall_i (ck1p5_fall),
    .d_i          (r_even),
    .q_o          (word_even)
  );

  rx_dmx4_m u_dmx_odd (
    .clk_i,
    .ck3_rise_i   (ck3_rise),
    .ck3_fall_i   (ck3_fall),
    .ck1p5_rise_i (ck1p5_rise),
    .ck1p5_fall_i (ck1p5_fall),
    .d_i          (d_odd),
    .q_o          (word_odd)
  );

  rx_dmx4_m u_dmx_err (
    .clk_i,
    .ck3_rise_i   (ck3_rise),
    .ck3_fall_i   (ck3_fall),
    .ck1p5_rise_i (ck1p5_rise),
    .ck1p5_fall_i (ck1p5_fall),
    .d_i          (r_err),
    .q_o          (err_o)
  );

  assign word_o = {word_odd[3], word_even[3], word_odd[2], word_even[2],
                   word_odd[1], word_even[1], word_odd[0], word_even[0]};

endmodule
