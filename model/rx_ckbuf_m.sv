// Clock buffer

module rx_ckbuf_m
  import rx_model_pkg::*;
(
  input  logic clk_i,
  input  int   sample_i,
  input  real  phase_i,
  output real  cke_first_o,
  output real  cko_first_o,
  output logic cke_o,
  output logic cko_o
);

  // t_cke = phase + 7.5 ps + clock_to_cke + 2k UI, t_cko = phase + UI + 7.5 ps + clock_to_cko + 2k UI
  assign cke_first_o = phase_i + ClockHalfEdge + clock_to_cke;
  assign cko_first_o = phase_i + Ui + ClockHalfEdge + clock_to_cko;

  // Mark each rising crossing in the sample that holds it
  int cke_count_q;
  int cko_count_q;
  int cke_sample;
  int cko_sample;

  assign cke_sample = holder(cke_first_o + cke_count_q * 2 * Ui);
  assign cko_sample = holder(cko_first_o + cko_count_q * 2 * Ui);

  always_ff @(posedge clk_i) begin
    cke_o <= cke_sample == sample_i + 1;
    cko_o <= cko_sample == sample_i + 1;
    if (cke_sample <= sample_i + 1) cke_count_q <= cke_count_q + 1;
    if (cko_sample <= sample_i + 1) cko_count_q <= cko_count_q + 1;
  end

  initial begin
    cke_count_q = 0;
    cko_count_q = 0;
    cke_o       = 1'b0;
    cko_o       = 1'b0;
  end

endmodule
