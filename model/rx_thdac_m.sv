// Threshold DAC

module rx_thdac_m
  import rx_model_pkg::*;
#(
  parameter int Slicer = SlicerEven,
  parameter bit Level  = 1'b0
) (
  input  logic       clk_i,
  input  logic [6:0] code_i,
  input  logic [4:0] h1_i,
  output real        thr_o
);

  // thr[n] = T + (thr[n-1] - T) e^(-dt/thdac_tau), T = thr_v[h1][code], or level_err_v[h1][code]
  // for the error slicer's level DAC; the tables hold it at the summer common mode of that h1 code
  real  thr_q;
  real  target;
  logic started_q;

  assign target = Level ? level_err_v[int'(h1_i) * ThrCodes + int'(code_i)]
                        : thr_v[Slicer][int'(h1_i) * ThrCodes + int'(code_i)];
  assign thr_o  = thr_q;

  // Start settled, as the deck's operating point does
  always_ff @(posedge clk_i) begin
    thr_q     <= started_q ? target + (thr_q - target) * thdac_decay : target;
    started_q <= 1'b1;
  end

  initial begin
    started_q = 1'b0;
    thr_q     = 0.0;
  end

endmodule
