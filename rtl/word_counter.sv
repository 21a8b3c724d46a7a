`default_nettype none

module word_counter #(
  parameter int STEP_BITS = 1
) (
  input  logic                 clk,
  input  logic                 rst_n,
  input  logic                 clear,
  input  logic                 enable,
  input  logic [STEP_BITS-1:0] step,
  output logic [15:0]          count
);

  logic [8:0] low_sum;
  logic [7:0] high_plus_one;
  logic       high_full;

  // only the low byte is summed in the cycle. The high byte comes from a
  // register computed the cycle before, never stale because a step of at
  // most 16 cannot carry out of the low byte in two cycles running.
  assign low_sum = {1'b0, count[7:0]} + 9'(step);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      high_plus_one <= 8'd1;
      high_full     <= 1'b0;
      count         <= '0;
    end else begin
      high_plus_one <= count[15:8] + 8'd1;
      high_full     <= &count[15:8];

      if (clear)
        count <= '0;
      else if (enable) begin
        if (!low_sum[8])
          count[7:0] <= low_sum[7:0];
        else if (high_full)
          count <= 16'hFFFF;
        else
          count <= {high_plus_one, low_sum[7:0]};
      end
    end

endmodule
