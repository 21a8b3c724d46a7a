// the flow's view of rtl/clock_buffer.sv: a kept clock-buffer cell, the source pin of word_clk
module clock_buffer (
  input  wire clk_in,
  output wire clk_out
);

  sky130_fd_sc_hd__clkbuf_4 buffer (.A(clk_in), .X(clk_out));

endmodule
