`default_nettype none

module rotation_match (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [15:0] word,
  output logic [15:0] hits
);

  import robslip_pkg::*;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      hits <= '0;
    else
      hits <= rotation_hits(word);

endmodule
