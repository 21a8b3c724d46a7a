`default_nettype none

module slip_select #(
  parameter int LANES = 1
) (
  input  logic               clk_hw,
  input  logic               rst_n,
  input  logic               load,
  input  logic [LANES*8-1:0] tree_q,
  input  logic [LANES*2-1:0] slip,
  output logic [LANES*8-1:0] tree_out
);

  // a slip of 1 sends {q6..q0, last q7}, and a slip of 2 {q5..q0, last q7, last q6}
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [2:0] select;
    logic [1:0] held;
    logic [7:0] q;

    assign q = tree_q[lane*8 +: 8];
    assign tree_out[lane*8 +: 8] = ({8{select[0]}} & q)
                                 | ({8{select[1]}} & {q[6:0], held[1]})
                                 | ({8{select[2]}} & {q[5:0], held});

    // select loads only on the clk_hw edge that raises word_clk, which
    // gives the slip from the word clock two clk_hw cycles to arrive
    always_ff @(posedge clk_hw or negedge rst_n)
      if (!rst_n) begin
        select <= 3'b001;
        held   <= '0;
      end else begin
        held <= q[7:6];
        if (load)
          select <= {slip[lane*2 +: 2] == 2'd2, slip[lane*2 +: 2] == 2'd1, slip[lane*2 +: 2] == 2'd0};
      end
  end

endmodule
