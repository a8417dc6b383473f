// Clock divider

module rx_div_m (
  input  logic clk_i,
  input  logic ck_i,
  input  logic rst_i,
  output logic ck3_o,
  output logic ck1p5_o,
  output logic ck750_o,
  output logic ck3_rise_o,
  output logic ck3_fall_o,
  output logic ck1p5_rise_o,
  output logic ck1p5_fall_o
);

  // ck3 toggles on each rising ck, ck1p5 on each falling ck3, ck750 on each falling ck1p5.
  // The edge outputs mark the sample at whose end that edge takes place.
  logic ck3_toggle;

  assign ck3_toggle   = ck_i && !rst_i;
  assign ck3_fall_o   = ck3_toggle && ck3_o;
  assign ck3_rise_o   = ck3_toggle && !ck3_o;
  assign ck1p5_fall_o = ck3_fall_o && ck1p5_o;
  assign ck1p5_rise_o = ck3_fall_o && !ck1p5_o;

  // Rest every stage high in reset
  always_ff @(posedge clk_i) begin
    if (rst_i) begin
      ck3_o   <= 1'b1;
      ck1p5_o <= 1'b1;
      ck750_o <= 1'b1;
    end else begin
      if (ck3_toggle) ck3_o <= !ck3_o;
      if (ck3_fall_o) ck1p5_o <= !ck1p5_o;
      if (ck1p5_fall_o) ck750_o <= !ck750_o;
    end
  end

  initial begin
    ck3_o   = 1'b1;
    ck1p5_o = 1'b1;
    ck750_o = 1'b1;
  end

endmodule
