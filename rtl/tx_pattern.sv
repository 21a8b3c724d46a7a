`default_nettype none

module tx_pattern #(
  parameter int LANES = 1
) (
  input  logic                clk_tx,
  input  logic                rst_n,
  input  logic [1:0]          pattern,
  output logic [LANES*16-1:0] tx_word
);

  import robslip_pkg::*;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [15:0] prbs_bits;

    prbs_generator #(.SEED(prbs_seed(lane))) generator (
      .clk     (clk_tx),
      .rst_n   (rst_n),
      .advance (pattern == 2'd1),
      .bits    (prbs_bits)
    );

    // pattern 3 is unused and sends zeros like 2
    always_ff @(posedge clk_tx or negedge rst_n)
      if (!rst_n)
        tx_word[lane*16 +: 16] <= TRAINING_WORD;
      else
        case (pattern)
          2'd0:    tx_word[lane*16 +: 16] <= TRAINING_WORD;
          2'd1:    tx_word[lane*16 +: 16] <= prbs_bits;
          default: tx_word[lane*16 +: 16] <= '0;
        endcase
  end

endmodule
