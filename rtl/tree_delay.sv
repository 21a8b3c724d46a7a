`default_nettype none

module tree_delay #(
  parameter int LANES = 1
) (
  input  logic               clk_hw,
  input  logic               rst_n,
  input  logic [LANES*8-1:0] tree_q,
  input  logic [LANES-1:0]   delay,
  output logic [LANES*8-1:0] tree_out
);

  logic [LANES-1:0] held;

  // a lane's second held bit, ahead of the swap in rx_word, for a slip of 2 UI
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    assign tree_out[lane*8 +: 8] = delay[lane] ? {tree_q[lane*8 +: 7], held[lane]} : tree_q[lane*8 +: 8];

    always_ff @(posedge clk_hw or negedge rst_n)
      if (!rst_n)
        held[lane] <= 1'b0;
      else
        held[lane] <= tree_q[lane*8 + 7];
  end

endmodule
