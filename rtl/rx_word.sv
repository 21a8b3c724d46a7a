`default_nettype none

module rx_word (
  input  logic        clk_hw,
  input  logic        rst_n,
  input  logic [7:0]  tree_q,
  input  logic        swap,
  input  logic        half,
  output logic [15:0] word,
  output logic        word_clk,
  output logic        word_clk_root,
  output logic        word_valid
);

  logic       held;
  logic [7:0] group;
  logic [7:0] group_last;
  logic       beat;
  logic       half_applied;
  logic       primed;
  logic       hold_beat;

  // swap delays the stream by one bit
  assign group = swap ? {tree_q[6:0], held} : tree_q;

  // a change of half holds the beat for one cycle, so the word pairs move
  // 8 UI later and a word_clk phase is stretched, never shortened
  assign hold_beat = !beat && (half != half_applied);

  always_ff @(posedge clk_hw or negedge rst_n)
    if (!rst_n) begin
      held         <= 1'b0;
      group_last   <= '0;
      beat         <= 1'b0;
      half_applied <= 1'b0;
      primed       <= 1'b0;
      word         <= '0;
      word_clk     <= 1'b0;
      word_clk_root <= 1'b0;
      word_valid   <= 1'b0;
    end else begin
      held       <= tree_q[7];
      group_last <= group;
      if (beat)
        primed <= 1'b1;

      if (hold_beat)
        half_applied <= half;
      else
        beat <= !beat;

      // word and the rising edge of word_clk change together
      if (beat)
        word <= {group, group_last};
      word_clk   <= beat;
      word_valid <= beat && primed;

      // divider for the training logic's clock. word_clk is its copy for
      // the port, which must not load the clock net
      word_clk_root <= beat;
    end

endmodule
