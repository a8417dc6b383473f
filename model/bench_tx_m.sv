// Bench transmitter

module bench_tx_m
  import rx_model_pkg::*;
(
  input  logic clk_i,
  input  int   sample_i,
  input  real  swing_i,
  input  logic bit_i,
  output logic advance_o,
  output real  source_o
);

  localparam int  StartSamples = 2 * SamplesPerUi;
  localparam real Edge         = 25e-12;
  localparam real HalfEdge     = Edge / 2;

  // Differential levels of the previous and current bit; zero until the pattern starts
  real previous_q;
  real current_q;
  real next_level;
  int  since_start;
  int  in_bit;

  assign next_level  = bit_i ? swing_i : -swing_i;
  assign since_start = sample_i - StartSamples;
  assign in_bit      = ((since_start % SamplesPerUi) + SamplesPerUi) % SamplesPerUi;
  assign advance_o   = since_start + 1 >= 0 && (since_start + 1) % SamplesPerUi == 0;

  // v = L[k-1] + (L[k] - L[k-1]) (t - t_k + Edge/2) / Edge within Edge/2 of each boundary t_k,
  // as the deck's PWL places it, and L[k] elsewhere
  always_comb begin
    if (since_start >= 0 && in_bit * Dt < HalfEdge) begin
      source_o = previous_q + (current_q - previous_q) * (in_bit * Dt + HalfEdge) / Edge;
    end else if (since_start >= -2 && (SamplesPerUi - in_bit) * Dt < HalfEdge) begin
      source_o = current_q + (next_level - current_q) * (HalfEdge - (SamplesPerUi - in_bit) * Dt) / Edge;
    end else begin
      source_o = current_q;
    end
  end

  // Shift the bit window
  always_ff @(posedge clk_i) begin
    if (advance_o) begin
      previous_q <= current_q;
      current_q  <= next_level;
    end
  end

  initial begin
    previous_q = 0.0;
    current_q  = 0.0;
  end

endmodule
