// Path offset measurement

module rx_ctrl_offset (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        enable_i,
  input  logic        restart_i,
  input  logic [7:0]  wait_i,
  input  logic [7:0]  window_i,
  input  logic [7:0]  ratio_i,      // trim codes per level code, four fraction bits
  input  logic [3:0]  passes_i,
  input  logic        fine_i,       // the last pass reads each level on the error trim

  input  logic [15:0] word_i,
  input  logic [7:0]  err_i,

  input  logic [6:0]  trim_even_i,
  input  logic [6:0]  trim_odd_i,
  input  logic [6:0]  trim_err_i,
  output logic        trim_we_o,
  output logic [6:0]  trim_even_o,
  output logic [6:0]  trim_odd_o,
  output logic [6:0]  trim_err_o,

  output logic [6:0]  probe_o,      // level code on the pin while enabled
  output logic        probing_trim_o, // error trim code on the pin while set
  output logic [6:0]  probe_trim_o,
  output logic        level_we_o,
  output logic [6:0]  level_o,
  output logic        done_o
);

  // The output flop and the word capture sit between a level step and the counted words. The
  // count starts as late as in the calibration.
  localparam int unsigned CaptureLatency = 3;

  // The threshold DACs need seven word clocks after a step (design review, finding 15), so a
  // smaller wait setting is raised to that
  localparam logic [7:0] WaitFloor = 8'd7;

  typedef enum logic [2:0] {
    StepOnes   = 3'd0,
    StepZeros  = 3'd1,
    StepScale  = 3'd2,
    StepMove   = 3'd3,
    StepFinal  = 3'd4,
    StepDone   = 3'd5,
    StepRail   = 3'd6
  } step_e;

  step_e              step_q;
  logic [3:0]         pass_q;
  logic [8:0]         phase_q;
  logic               history_q;
  logic [16:0]        bits;
  logic               counting_q;
  logic [7:0]         wait_used;
  logic               measured;

  logic [6:0]         code_q;
  logic [2:0]         bit_q;
  logic               pair_q;
  logic               fine_q;
  logic               fine_pass;
  logic [6:0]         held;
  logic [7:0]         fine_ones_q, fine_zeros_q;
  logic               fine_used_q;
  logic signed [9:0]  fine_sum;
  logic signed [11:0] diff_q;
  logic signed [11:0] diff_total;
  logic signed [11:0] above_q;
  logic signed [4:0]  diff_now;
  logic               above;
  logic [6:0]         found;
  logic               rail;
  logic [12:0]        above_mag, below_mag;
  logic [12:0]        above_triple, below_triple;
  logic [7:0]         half_code;
  logic [7:0]         ones_q, zeros_q;
  logic signed [9:0]  midpoint;
  logic signed [17:0] scaled_q;
  logic signed [11:0] move;
  logic signed [12:0] total;
  logic signed [8:0]  total_d, total_q;
  logic [6:0]         base_even_q, base_odd_q, base_err_q;

  // Steps that search a level, or the error trim on a held level
  function automatic logic searching(step_e step);
    return step == StepOnes || step == StepZeros || step == StepFinal;
  endfunction

  // Word with the last bit of the previous word below it, bit k at bits[k + 1]
  assign bits = {word_i, history_q};

  // Bits of one side. The measurements take a one or a zero only after a bit of its own value,
  // because a tap residual splits each side in two, and the 50 % point of a split side can rest
  // anywhere in its gap. The last search takes every one, as the level loop does.
  always_comb begin
    diff_now = '0;
    for (int j = 0; j < 8; j++) begin
      if (step_q == StepFinal ? bits[2 * j + 1] :
          (bits[2 * j + 1] == (step_q == StepOnes)) && (bits[2 * j] == bits[2 * j + 1])) begin
        diff_now = err_i[j] ? diff_now + 5'sd1 : diff_now - 5'sd1;
      end
    end
  end

  // Previous word
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= 1'b0;
    end else begin
      history_q <= word_i[15];
    end
  end

  // Wait after every level step, then count over the window
  assign wait_used = (wait_i < WaitFloor) ? WaitFloor : wait_i;

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      phase_q    <= '0;
      counting_q <= 1'b0;
    end else if (!enable_i || restart_i || measured || !searching(step_q)) begin
      phase_q    <= '0;
      counting_q <= 1'b0;
    end else if (!counting_q && phase_q + 9'd1 >= {1'b0, wait_used} + 9'(CaptureLatency)) begin
      phase_q    <= '0;
      counting_q <= 1'b1;
    end else begin
      phase_q    <= phase_q + 9'd1;
    end
  end

  assign measured   = counting_q && (phase_q + 9'd1 >= {1'b0, window_i});
  assign diff_total = diff_q + 12'(diff_now);
  assign above      = diff_total > 12'sd0;

  // Search result: the highest code read as above, or a rail when none is or the top one is
  assign found = pair_q ? code_q - 7'd1 : above ? code_q : code_q & ~7'd1;
  assign rail  = pair_q ? 1'b0 : (above ? (code_q == 7'd127) : (found == 7'd0 && above_q <= 12'sd0));

  // Crossing in half codes from the pair around it, at a quarter of a code from either code.
  // The code above is the one just read; should it read as above after all, the crossing is
  // taken at that code.
  assign above_mag    = {1'b0, above_q};
  assign below_mag    = above ? '0 : {1'b0, -diff_total};
  assign above_triple = {above_q, 1'b0} + above_mag;
  assign below_triple = {below_mag[11:0], 1'b0} + below_mag;

  always_comb begin
    if (above_triple < below_mag) begin
      half_code = {found, 1'b0};
    end else if (above_mag > below_triple) begin
      half_code = {found, 1'b0} + 8'd2;
    end else begin
      half_code = {found, 1'b0} + 8'd1;
    end
  end

  // Midpoint of the two levels in half codes from zero level, four per level code
  assign midpoint = 10'($signed({2'b00, ones_q}) + $signed({2'b00, zeros_q})) - 10'sd256;

  // The last pass holds a level code beside each crossing and reads the rest on the error
  // slicer's own trim, in half trim codes. It holds the code above the crossing when the error
  // trim sits in its upper half, so that the search moves that trim towards mid-scale and
  // keeps a level step of room before its rail.
  assign fine_pass = fine_i && (pass_q + 4'd1 >= passes_i) && (step_q != StepFinal);
  assign held      = found + {6'd0, trim_err_i[6]};

  // Midpoint of the two trim readings from the error trim, in quarter trim codes. The readings
  // are registered first and summed here, because summing them as they are read put an adder
  // behind the count compare and missed the word clock by 160 ps at the slow corner.
  assign fine_sum = fine_used_q ? 10'($signed({2'b00, fine_ones_q}) + $signed({2'b00, fine_zeros_q})
                                     - $signed({1'b0, trim_err_i, 2'b00})) : '0;

  // Trim step, scaled by the ratio and rounded, four fraction bits and two of the midpoint
  assign move = 12'((scaled_q + 18'sd32) >>> 6);

  // Moves add up from the trims at the start of the step, so that a trim held at a rail by one
  // pass is not walked off it by the small corrections of the next
  assign total   = 13'(total_q) + 13'(move);
  assign total_d = (total > 13'sd255) ? 9'sd255 : (total < -13'sd255) ? -9'sd255 : total[8:0];

  function automatic logic [6:0] moved(logic [6:0] trim, logic signed [8:0] step);
    logic signed [9:0] sum;
    sum = $signed({3'd0, trim}) + 10'(step);
    if (sum < 10'sd0) return 7'd0;
    if (sum > 10'sd127) return 7'd127;
    return sum[6:0];
  endfunction

  // Search and step sequence
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      step_q   <= StepOnes;
      pass_q   <= '0;
      code_q   <= 7'd64;
      bit_q    <= 3'd6;
      pair_q   <= 1'b0;
      fine_q   <= 1'b0;
      fine_ones_q  <= '0;
      fine_zeros_q <= '0;
      fine_used_q  <= 1'b0;
      diff_q   <= '0;
      above_q  <= '0;
      ones_q   <= '0;
      zeros_q  <= '0;
      scaled_q <= '0;
      total_q  <= '0;
      base_even_q <= 7'd64;
      base_odd_q  <= 7'd64;
      base_err_q  <= 7'd64;
    end else if (!enable_i || restart_i) begin
      total_q  <= '0;
      base_even_q <= trim_even_i;
      base_odd_q  <= trim_odd_i;
      base_err_q  <= trim_err_i;
      step_q   <= StepOnes;
      if (passes_i == 4'd0) step_q <= StepFinal;
      pass_q   <= '0;
      code_q   <= 7'd64;
      bit_q    <= 3'd6;
      pair_q   <= 1'b0;
      fine_q   <= 1'b0;
      fine_used_q <= 1'b0;
      diff_q   <= '0;
      above_q  <= '0;
    end else begin
      if (counting_q) begin
        diff_q <= measured ? '0 : diff_total;
      end

      unique case (step_q)
        StepOnes, StepZeros, StepFinal: begin
          if (measured) begin
            if (!pair_q && bit_q != 3'd0) begin
              // Binary search, more errors above than below keeps the bit
              if (above) above_q <= diff_total;
              code_q <= (above ? code_q : code_q & ~(7'd1 << bit_q)) | (7'd1 << (bit_q - 3'd1));
              bit_q  <= bit_q - 3'd1;
            end else if (rail) begin
              // A level beyond the DAC's reach waits here for the sequencer's time-out
              step_q <= StepRail;
            end else if (!pair_q && above) begin
              // The code above this one is still to be read
              above_q <= diff_total;
              pair_q  <= 1'b1;
              code_q  <= code_q + 7'd1;
            end else begin
              if (fine_pass && !fine_q) begin
                // Hold a code of the pair and search the trim from mid-scale
                if (step_q == StepZeros) zeros_q <= {held, 1'b0};
                else ones_q <= {held, 1'b0};
                fine_q <= 1'b1;
              end else begin
                if (fine_q) begin
                  if (step_q == StepZeros) fine_zeros_q <= half_code;
                  else fine_ones_q <= half_code;
                  fine_used_q <= 1'b1;
                end else if (step_q == StepZeros) begin
                  zeros_q <= half_code;
                end else begin
                  ones_q <= half_code;
                end
                fine_q <= 1'b0;
                if (step_q == StepZeros) step_q <= StepScale;
                else if (step_q == StepOnes) step_q <= StepZeros;
                else step_q <= StepDone;
              end
              code_q  <= 7'd64;
              bit_q   <= 3'd6;
              pair_q  <= 1'b0;
              above_q <= '0;
            end
          end
        end

        StepScale: begin
          // The trim readings' sum counts a quarter trim code, 16 units of the scaled step
          scaled_q <= 18'(midpoint) * $signed({10'd0, ratio_i}) + 18'($signed({fine_sum, 4'd0}));
          step_q   <= StepMove;
        end

        StepMove: begin
          total_q <= total_d;
          fine_used_q <= 1'b0;
          pass_q  <= pass_q + 4'd1;
          if (pass_q + 4'd1 >= passes_i) step_q <= StepFinal;
          else step_q <= StepOnes;
        end

        StepDone, StepRail: ;
        default: step_q <= StepOnes;
      endcase
    end
  end

  // Every trim moves by the same step, the error slicer's too, so that it stays centred
  assign trim_we_o   = enable_i && !restart_i && (step_q == StepMove);
  assign trim_even_o = moved(base_even_q, total_d);
  assign trim_odd_o  = moved(base_odd_q, total_d);
  assign trim_err_o  = moved(base_err_q, total_d);

  // The level of the ones, rounded to a code, once the last search has ended
  assign level_we_o = enable_i && !restart_i && (step_q == StepDone);
  assign level_o    = ones_q[7:1] + {6'd0, ones_q[0]};
  assign probe_o    = !fine_q ? code_q : (step_q == StepZeros) ? zeros_q[7:1] : ones_q[7:1];
  assign probing_trim_o = enable_i && fine_q;
  assign probe_trim_o   = code_q;
  assign done_o     = (step_q == StepDone);

endmodule
