`default_nettype none

module dly_limiter (
  input  logic       clk_word,
  input  logic       rst_n,
  input  logic [6:0] target,
  output logic [6:0] dly
);

  // every source of the deskew code passes here. Increases are taken at
  // once, a decrease is one code a word clock.
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      dly <= 7'd127;
    else if (target > dly)
      dly <= target;
    else if (target < dly)
      dly <= dly - 7'd1;

endmodule
