`default_nettype none

module rx_word #(
  parameter int LANES = 1
) (
  input  logic                clk_hw,
  input  logic                rst_n,
  input  logic [LANES*8-1:0]  tree_q,
  input  logic [LANES-1:0]    swap,
  input  logic                half,
  output logic [LANES*16-1:0] word,
  output logic                word_clk,
  output logic                word_clk_root,
  output logic                word_valid,
  output logic                word_edge
);

  logic [LANES-1:0]   held;
  logic [LANES*8-1:0] group;
  logic [LANES*8-1:0] group_last;
  logic               beat;
  logic               half_applied;
  logic               primed;
  logic               hold_beat;

  // swap delays a lane's stream by one bit
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    assign group[lane*8 +: 8] = swap[lane] ? {tree_q[lane*8 +: 7], held[lane]} : tree_q[lane*8 +: 8];
  end

  // a change of half holds the beat for one cycle, so the word pairs move
  // 8 UI later and a word_clk phase is stretched, never shortened
  assign hold_beat = !beat && (half != half_applied);

  // high in the clk_hw cycle that ends with word_clk's rising edge, in
  // either half-word phase
  assign word_edge = beat;

  always_ff @(posedge clk_hw or negedge rst_n)
    if (!rst_n) begin
      held          <= '0;
      group_last    <= '0;
      beat          <= 1'b0;
      half_applied  <= 1'b0;
      primed        <= 1'b0;
      word          <= '0;
      word_clk      <= 1'b0;
      word_clk_root <= 1'b0;
      word_valid    <= 1'b0;
    end else begin
      for (int lane = 0; lane < LANES; lane++)
        held[lane] <= tree_q[lane*8 + 7];
      group_last <= group;
      if (beat)
        primed <= 1'b1;

      if (hold_beat)
        half_applied <= half;
      else
        beat <= !beat;

      // word and the rising edge of word_clk change together
      if (beat)
        for (int lane = 0; lane < LANES; lane++)
          word[lane*16 +: 16] <= {group[lane*8 +: 8], group_last[lane*8 +: 8]};
      word_clk   <= beat;
      word_valid <= beat && primed;

      // divider for the training logic's clock. word_clk is its copy for
      // the port, which must not load the clock net
      word_clk_root <= beat;
    end

endmodule
