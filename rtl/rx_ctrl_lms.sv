// Sign-sign LMS adaptation

module rx_ctrl_lms (
  input  logic        clk_i,
  input  logic        rst_ni,

  input  logic        enable_i,
  input  logic        restart_i,
  input  logic [2:0]  hold_i,          // overridden codes: boost, h1, level
  input  logic [3:0]  level_shift_i,
  input  logic [3:0]  h1_shift_i,
  input  logic [3:0]  boost_shift_i,
  input  logic [15:0] settle_window_i,
  input  logic [3:0]  settle_band_i,
  input  logic [4:0]  h1_floor_i,
  input  logic [4:0]  boost_margin_i,

  input  logic [15:0] word_i,
  input  logic [7:0]  err_i,

  input  logic [3:0]  boost_i,
  input  logic [4:0]  h1_i,
  input  logic [6:0]  level_i,
  output logic        boost_we_o,
  output logic [3:0]  boost_o,
  output logic        h1_we_o,
  output logic [4:0]  h1_o,
  output logic        level_we_o,
  output logic [6:0]  level_o,

  output logic        settled_o
);

  logic [1:0]  history_q;
  logic [17:0] bits;
  logic [4:0]  level_sum, h1_sum, boost_sum;
  logic        window_end;
  logic [15:0] window_q;
  logic [2:0]  code_settled;
  logic        settled_q;
  logic        h1_step_down;
  logic [4:0]  h1_floor;
  logic        backoff;
  logic        boost_up_ok;
  logic        boost_up;
  logic        up_seen_q;
  logic [4:0]  up_h1_q, up_limit_q;

  // Word with the last two bits of the previous word below it, bit k at bits[k + 2]
  assign bits = {word_i, history_q[1:0]};

  // Sign products of the even bits whose decision is a one
  always_comb begin
    level_sum = '0;
    h1_sum    = '0;
    boost_sum = '0;
    for (int j = 0; j < 8; j++) begin
      if (bits[2 * j + 2]) begin
        level_sum = err_i[j] ? level_sum + 5'd1 : level_sum - 5'd1;
        h1_sum    = (err_i[j] == bits[2 * j + 1]) ? h1_sum + 5'd1 : h1_sum - 5'd1;
        boost_sum = (err_i[j] == bits[2 * j]) ? boost_sum + 5'd1 : boost_sum - 5'd1;
      end
    end
  end

  // Previous word
  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      history_q <= '0;
    end else begin
      history_q <= word_i[15:14];
    end
  end

  // Settle window
  assign window_end = (window_q + 16'd1 >= settle_window_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      window_q  <= '0;
      settled_q <= 1'b0;
    end else if (!enable_i || restart_i) begin
      window_q  <= '0;
      settled_q <= 1'b0;
    end else if (window_end) begin
      window_q  <= '0;
      settled_q <= &code_settled;
    end else begin
      window_q  <= window_q + 16'd1;
    end
  end

  assign settled_o = settled_q;

  // The tap cannot go negative, so the CTLE must leave it a positive h1. When the h1 loop asks
  // for less tap at its floor the CTLE code steps down instead, and the CTLE code may step up
  // only while the tap is more than a margin above its floor, so that the two loops do not
  // chase each other round a limit cycle. Without both loops the tap may reach zero.
  assign h1_floor = (hold_i[0] || hold_i[1]) ? 5'd0 : h1_floor_i;
  assign backoff  = h1_step_down && (h1_i <= h1_floor) && enable_i && !restart_i &&
                    !hold_i[1] && !hold_i[0];
  assign boost_up_ok = (({1'b0, h1_i} > {1'b0, h1_floor} + {1'b0, boost_margin_i}) && (h1_i > up_limit_q)) ||
                       hold_i[1];

  // Where one boost code moves the best h1 by more than the margin, a step up drives h1 to its
  // floor and the back-off steps boost down again. Once a step up has ended in a back-off, the
  // next one waits for more tap than that step started from, so the cycle dies out.
  assign boost_up = boost_we_o && (boost_o > boost_i);

  always_ff @(posedge clk_i or negedge rst_ni) begin
    if (!rst_ni) begin
      up_seen_q  <= 1'b0;
      up_h1_q    <= '0;
      up_limit_q <= '0;
    end else if (!enable_i || restart_i) begin
      up_seen_q  <= 1'b0;
      up_h1_q    <= '0;
      up_limit_q <= '0;
    end else if (boost_up) begin
      up_seen_q <= 1'b1;
      up_h1_q   <= h1_i;
    end else if (backoff && up_seen_q) begin
      up_seen_q <= 1'b0;
      if (up_h1_q > up_limit_q) up_limit_q <= up_h1_q;
    end
  end

  // One loop per code, each with its own accumulator
  for (genvar c = 0; c < 3; c++) begin : g_loop
    localparam int unsigned Width = (c == 0) ? 4 : (c == 1) ? 5 : 7;

    logic [Width-1:0] code;
    logic [4:0]       sum;
    logic [3:0]       shift;
    logic [16:0]      acc_d, acc_q;
    logic [16:0]      limit;
    logic             step_up, step_down;
    logic [Width-1:0] min_q, max_q;
    logic [16:0]      request_q;
    logic [16:0]      request_abs;
    logic [Width-1:0] spread;
    logic             enabled;
    logic             code_we;
    logic [Width-1:0] code_next;
    logic [Width-1:0] floor;
    logic             move_up, move_down;
    logic             raise;

    if (c == 0) begin : g_boost
      assign code  = boost_i;
      assign sum   = boost_sum;
      assign shift = boost_shift_i;
    end else if (c == 1) begin : g_h1
      assign code  = h1_i;
      assign sum   = h1_sum;
      assign shift = h1_shift_i;
    end else begin : g_level
      assign code  = level_i;
      assign sum   = level_sum;
      assign shift = level_shift_i;
    end

    assign enabled = enable_i && !restart_i && !hold_i[c];

    // Accumulator steps the code when it reaches plus or minus the limit
    assign limit     = 17'd1 << shift;
    assign acc_d     = acc_q + {{12{sum[4]}}, sum};
    assign step_up   = !acc_d[16] && (acc_d >= limit);
    assign step_down = acc_d[16] && (-acc_d >= limit);
    if (c == 1) begin : g_h1_down
      assign h1_step_down = enabled && step_down;
    end

    // Moves of this code, the CTLE's back-off included
    if (c == 0) begin : g_boost_move
      assign move_up   = step_up && boost_up_ok && !backoff;
      assign move_down = (step_down && enabled) || (backoff && !step_up);
    end else if (c == 1) begin : g_h1_move
      assign move_up   = step_up;
      assign move_down = step_down && !backoff;
    end else begin : g_level_move
      assign move_up   = step_up;
      assign move_down = step_down;
    end

    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        acc_q <= '0;
      end else if (!enabled) begin
        acc_q <= '0;
      end else if (step_up || step_down) begin
        acc_q <= '0;
      end else begin
        acc_q <= acc_d;
      end
    end

    // Code range and requested steps over the window, blocked steps included
    always_ff @(posedge clk_i or negedge rst_ni) begin
      if (!rst_ni) begin
        min_q     <= '1;
        max_q     <= '0;
        request_q <= '0;
      end else if (!enabled || window_end) begin
        min_q     <= code;
        max_q     <= code;
        request_q <= '0;
      end else begin
        if (code < min_q) min_q <= code;
        if (code > max_q) max_q <= code;
        if (move_up) request_q <= request_q + 17'd1;
        if (move_down) request_q <= request_q - 17'd1;
      end
    end

    assign request_abs = request_q[16] ? -request_q : request_q;
    assign spread      = max_q - min_q;

    // A code pinned at a rail keeps requesting steps, so it never counts as settled
    assign code_settled[c] = hold_i[c] ||
                             ((spread <= Width'(settle_band_i)) &&
                              (request_abs <= {13'd0, settle_band_i}));

    // Code update, held at the rails and h1 at its floor
    if (c == 1) begin : g_h1_floor
      assign floor = h1_floor;
    end else begin : g_no_floor
      assign floor = '0;
    end
    // A tap below its floor is raised to it, so that the CTLE backs off rather than the tap
    // resting on zero where the two loops stop pulling against each other
    if (c == 1) begin : g_h1_raise
      assign raise = enabled && (code < floor);
    end else begin : g_no_raise
      assign raise = 1'b0;
    end
    assign code_we   = enabled && (raise || (move_up && code != '1) || (move_down && code > floor));
    assign code_next = raise ? floor : move_up ? code + Width'(1) : code - Width'(1);

    if (c == 0) begin : g_boost_out
      assign boost_we_o = code_we;
      assign boost_o    = code_next;
    end else if (c == 1) begin : g_h1_out
      assign h1_we_o = code_we;
      assign h1_o    = code_next;
    end else begin : g_level_out
      assign level_we_o = code_we;
      assign level_o    = code_next;
    end
  end

endmodule
