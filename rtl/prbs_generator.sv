`default_nettype none

module prbs_generator #(
  parameter logic [6:0] SEED = 7'h7F
) (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        advance,
  output logic [15:0] bits
);

  logic [6:0]  state;
  logic [6:0]  state_after;
  logic [22:0] sequence_bits;

  // x^7 + x^6 + 1, Fibonacci form: each new bit is state[6] ^ state[5],
  // shifted in at state[0]. Oldest first here, so
  // sequence_bits[n] = sequence_bits[n-6] ^ sequence_bits[n-7].
  for (genvar k = 0; k < 7; k++) begin : past
    assign sequence_bits[k] = state[6 - k];
    assign state_after[k]   = sequence_bits[22 - k];
  end

  for (genvar i = 0; i < 16; i++) begin : next
    assign sequence_bits[7 + i] = sequence_bits[i + 1] ^ sequence_bits[i];
  end

  assign bits = sequence_bits[22:7];

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      state <= SEED;
    else if (advance)
      state <= state_after;

endmodule
