`timescale 1ns / 1ps

module reset_test #(
  parameter int LANES = 8
);

  import robslip_pkg::*;

  logic                clk_hw = 1'b0;
  logic                clk_cfg = 1'b0;
  logic                clk_tx = 1'b0;
  logic                rst_n = 1'b1;
  logic [LANES*8-1:0]  tree_q = 'x;
  logic                cfg_write = 1'bx;
  logic [3:0]          cfg_addr = 'x;
  logic [15:0]         cfg_wdata = 'x;
  logic                present = 1'bx;

  logic [15:0]         rdata;
  logic [LANES*16-1:0] tx_word;
  logic                skp;
  logic [6:0]          dly;
  logic [7:0]          en;
  logic [LANES*16-1:0] word;
  logic                word_clk;
  logic                up;
  logic                fail;

  robslip_logic #(.LANES(LANES)) dut (.*);

  localparam int OUTPUT_BITS = 35 + 32 * LANES;

  logic [OUTPUT_BITS-1:0] outputs;
  logic [OUTPUT_BITS-1:0] expected;
  logic [OUTPUT_BITS-1:0] unknown = '0;
  logic [OUTPUT_BITS-1:0] wrong = '0;

  assign outputs = {word, word_clk, skp, dly, en, tx_word, rdata, up, fail};

  // reset values: dly 127, six driver legs, the training word on every
  // lane, and every other bit 0
  assign expected = {{LANES{16'h0000}}, 1'b0, 1'b0, 7'd127, 8'b0011_1111, {LANES{TRAINING_WORD}},
                     16'h0000, 1'b0, 1'b0};

  function automatic string bit_name(input int index);
    string names[9] = '{"fail", "up", "rdata", "tx_word", "en", "dly", "skp", "word_clk", "word"};
    int    widths[9] = '{1, 1, 16, 16 * LANES, 8, 7, 1, 1, 16 * LANES};
    int    low = 0;
    for (int k = 0; k < 9; k++) begin
      if (index < low + widths[k])
        return $sformatf("%s[%0d]", names[k], index - low);
      low += widths[k];
    end
    return "?";
  endfunction

  task automatic check(input string when);
    for (int i = 0; i < OUTPUT_BITS; i++)
      if ($isunknown(outputs[i])) begin
        if (!unknown[i])
          $display("unknown %s %s", bit_name(i), when);
        unknown[i] = 1'b1;
      end else if (outputs[i] !== expected[i]) begin
        if (!wrong[i])
          $display("wrong %s %s: %b, reset value %b", bit_name(i), when, outputs[i], expected[i]);
        wrong[i] = 1'b1;
      end
  endtask

  // clocks run only while enabled
  logic running = 1'b0;

  always #2.0 if (running) clk_hw = !clk_hw;
  always #5.0 if (running) clk_cfg = !clk_cfg;
  always #4.0 if (running) clk_tx = !clk_tx;

  always @(negedge clk_hw)
    if (running)
      for (int lane = 0; lane < LANES; lane++)
        tree_q[lane*8 +: 8] = 8'($urandom);

  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_cfg);
    cfg_write = 1'b1;
    cfg_addr  = address;
    cfg_wdata = data;
    @(negedge clk_cfg);
    cfg_write = 1'b0;
  endtask

  int seed = 17;

  initial begin
    void'($urandom(seed));

    // no clock has ever run, inputs unknown
    #5.3 rst_n = 1'b0;
    #1.0 check("in reset, no clock");

    // release with clocks, then reset again while they run
    cfg_write = 1'b0;
    cfg_addr  = 4'd1;
    cfg_wdata = '0;
    tree_q    = '0;
    present   = 1'b1;
    running   = 1'b1;
    #50.7 rst_n = 1'b1;
    #300;
    write(4'd0, 16'h001A);
    write(4'd5, 16'h00F0);
    write(4'd6, 16'h0011);
    write(4'd7, 16'h0003);
    write(4'd13, 16'h0035);
    cfg_addr = 4'd2;
    #2000.9 rst_n = 1'b0;
    #0.5 check("just after reset fell, clocks running");
    #200 check("in reset, clocks running");

    // release, stop every clock, then reset
    #10.3 rst_n = 1'b1;
    #1000 running = 1'b0;
    tree_q    = 'x;
    present   = 1'b0;
    cfg_write = 1'bx;
    cfg_addr  = 'x;
    cfg_wdata = 'x;
    #100.2 rst_n = 1'b0;
    #0.5 check("in reset, clocks stopped");

    $display("reset_unknown_bits = %0d", $countones(unknown));
    $display("reset_wrong_bits = %0d", $countones(wrong));
    $display("reset_checked_bits = %0d", $bits(outputs));
    if (unknown != '0 || wrong != '0)
      $fatal(1, "output bits unknown or away from their reset values in reset");
    $finish(0);
  end

endmodule
