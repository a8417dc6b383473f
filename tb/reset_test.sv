// rx_ctrl reset test

`timescale 1ps / 1ps

module reset_test;

  localparam int HalfPeriod   = 667;
  localparam int ResetClocks  = 6;
  localparam int ReleaseClocks = 6;

  logic        clk = 1'b0;
  logic        rst_n = 1'b0;
  logic [7:0]  word = 'x;
  logic [3:0]  err = 'x;
  logic        reg_we = 'x;
  logic [4:0]  reg_addr = 'x;
  logic [15:0] reg_wdata = 'x;
  logic [15:0] reg_rdata;
  logic [3:0]  boost;
  logic [4:0]  h1;
  logic [6:0]  thr_even, thr_odd, thr_err, level;
  logic        cal;
  logic        done;
  logic        fail;
  logic [2:0]  fail_state;
  logic [15:0] prbs_errors;
  logic [15:0] rx_word;

  rx_ctrl dut (
    .clk_i         (clk),
    .rst_ni        (rst_n),
    .word_i        (word),
    .err_i         (err),
    .reg_we_i      (reg_we),
    .reg_addr_i    (reg_addr),
    .reg_wdata_i   (reg_wdata),
    .reg_rdata_o   (reg_rdata),
    .boost_o       (boost),
    .h1_o          (h1),
    .thr_even_o    (thr_even),
    .thr_odd_o     (thr_odd),
    .thr_err_o     (thr_err),
    .level_o       (level),
    .cal_o         (cal),
    .done_o        (done),
    .fail_o        (fail),
    .fail_state_o  (fail_state),
    .prbs_errors_o (prbs_errors),
    .rx_word_o     (rx_word)
  );

  always #HalfPeriod clk = ~clk;

  // Every output bit, 98 in all
  logic [97:0] outputs;
  assign outputs = {reg_rdata, boost, h1, thr_even, thr_odd, thr_err, level, cal, done, fail,
                    fail_state, prbs_errors, rx_word};

  function automatic int count_unknown(input logic [97:0] value);
    int count;
    count = 0;
    for (int i = 0; i < 98; i++) begin
      if (value[i] === 1'bx || value[i] === 1'bz) count++;
    end
    return count;
  endfunction

  initial begin
    // Hold reset with every other input unknown
    $display("reset held for %0d clocks with unknown inputs", ResetClocks);
    repeat (ResetClocks) @(posedge clk);
    $display("unknown outputs in reset = %0d", count_unknown(outputs));

    // Release, then drive known inputs
    @(negedge clk);
    rst_n = 1'b1;
    #1;
    word      = 8'h5A;
    err       = 4'h3;
    reg_we    = 1'b0;
    reg_addr  = 5'h01;
    reg_wdata = 16'h0000;
    $display("reset released, inputs known");

    repeat (ReleaseClocks) @(posedge clk);
    #1;
    $display("unknown_outputs = %0d", count_unknown(outputs));
    $finish;
  end

endmodule
