// Demultiplexer 1:4

module rx_dmx4_m (
  input  logic       clk_i,
  input  logic       ck3_rise_i,
  input  logic       ck3_fall_i,
  input  logic       ck1p5_rise_i,
  input  logic       ck1p5_fall_i,
  input  logic       d_i,
  output logic [3:0] q_o
);

  logic first_early;
  logic first_late;

  // First stage at 3 GHz, first_early holds the earlier bit of each pair
  rx_dmx2_m u_first (
    .clk_i,
    .rise_i (ck3_rise_i),
    .fall_i (ck3_fall_i),
    .d_i,
    .q0_o   (first_early),
    .q1_o   (first_late)
  );

  // Second stage at 1.5 GHz
  rx_dmx2_m u_early (
    .clk_i,
    .rise_i (ck1p5_rise_i),
    .fall_i (ck1p5_fall_i),
    .d_i    (first_early),
    .q0_o   (q_o[0]),
    .q1_o   (q_o[2])
  );

  rx_dmx2_m u_late (
    .clk_i,
    .rise_i (ck1p5_rise_i),
    .fall_i (ck1p5_fall_i),
    .d_i    (first_late),
    .q0_o   (q_o[1]),
    .q1_o   (q_o[3])
  );

endmodule
