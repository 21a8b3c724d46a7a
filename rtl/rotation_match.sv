`default_nettype none

module rotation_match (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic [15:0] word,
  input  logic [1:0]  slip,
  output logic [15:0] hits,
  output logic [15:0] need,
  output logic        same
);

  import robslip_pkg::*;

  logic [15:0] matched;

  assign matched = rotation_hits(word);

  // the boundary move that this word needs and whether it repeats the last
  // word's rotation are registered with its hits, which keeps them off the
  // alignment's longest paths
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      hits <= '0;
      need <= '0;
      same <= 1'b0;
    end else begin
      hits <= matched;
      need <= needed(matched, slip);
      same <= (matched & hits) != '0;
    end

endmodule
