`default_nettype none

module sync_pulse (
  input  logic clk_source,
  input  logic rst_source_n,
  input  logic pulse_in,
  input  logic clk_dest,
  input  logic rst_dest_n,
  output logic pulse_out
);

  logic toggle;
  logic toggle_dest;
  logic toggle_seen;

  // pulses closer together than about three destination cycles can merge
  always_ff @(posedge clk_source or negedge rst_source_n)
    if (!rst_source_n)
      toggle <= 1'b0;
    else if (pulse_in)
      toggle <= !toggle;

  sync_level toggle_sync (
    .clk   (clk_dest),
    .rst_n (rst_dest_n),
    .d     (toggle),
    .q     (toggle_dest)
  );

  always_ff @(posedge clk_dest or negedge rst_dest_n)
    if (!rst_dest_n)
      toggle_seen <= 1'b0;
    else
      toggle_seen <= toggle_dest;

  assign pulse_out = toggle_dest ^ toggle_seen;

endmodule
