`default_nettype none

module clock_monitor #(
  parameter int ABSENT_CYCLES   = 64,
  parameter int PRESENT_CHANGES = 4
) (
  input  logic clk,
  input  logic rst_n,
  input  logic heartbeat,
  output logic present,
  output logic absent
);

  localparam int QUIET_BITS  = $clog2(ABSENT_CYCLES + 1);
  localparam int CHANGE_BITS = $clog2(PRESENT_CHANGES + 1);

  logic                   heartbeat_last;
  logic [QUIET_BITS-1:0]  quiet;
  logic [CHANGE_BITS-1:0] changes;
  logic                   change;

  assign change  = heartbeat != heartbeat_last;
  assign absent  = quiet == QUIET_BITS'(ABSENT_CYCLES);
  assign present = changes == CHANGE_BITS'(PRESENT_CHANGES) && !absent;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      heartbeat_last <= 1'b0;
      quiet          <= '0;
      changes        <= '0;
    end else begin
      heartbeat_last <= heartbeat;
      if (change) begin
        quiet <= '0;
        if (changes != CHANGE_BITS'(PRESENT_CHANGES))
          changes <= changes + 1'b1;
      end else if (!absent) begin
        quiet <= quiet + 1'b1;
      end else begin
        changes <= '0;
      end
    end

endmodule
