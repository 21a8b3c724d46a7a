`default_nettype none

// the flow replaces this with a kept clock-buffer cell (flow/clock_buffer.v),
// the source pin of the divided clock
module clock_buffer (
  input  logic clk_in,
  output logic clk_out
);

  assign clk_out = clk_in;

endmodule
