`default_nettype none

module prbs_checker (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        enable,
  input  logic        clear,
  input  logic [15:0] word,
  output logic [15:0] errors
);

  logic [6:0]  history;
  logic [22:0] stream;
  logic [15:0] wrong;
  logic        wrong_valid;
  logic [4:0]  count;
  logic        count_valid;

  assign stream = {word, history};

  // summed as a tree, which is shallower than a chain of 16 adds
  function automatic logic [4:0] ones(input logic [15:0] bits);
    logic [1:0] pair [8];
    logic [2:0] quad [4];
    logic [3:0] octet [2];
    for (int i = 0; i < 8; i++)
      pair[i] = 2'(bits[2*i]) + 2'(bits[2*i+1]);
    for (int i = 0; i < 4; i++)
      quad[i] = 3'(pair[2*i]) + 3'(pair[2*i+1]);
    for (int i = 0; i < 2; i++)
      octet[i] = 4'(quad[2*i]) + 4'(quad[2*i+1]);
    return 5'(octet[0]) + 5'(octet[1]);
  endfunction

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      history     <= '0;
      wrong       <= '0;
      wrong_valid <= 1'b0;
      count       <= '0;
      count_valid <= 1'b0;
    end else begin
      // each bit against the bits 6 and 7 before it, so no seed or alignment
      // is needed. One wrong bit on the line counts three times.
      history <= word[15:9];
      for (int i = 0; i < 16; i++)
        wrong[i] <= word[i] ^ stream[i + 1] ^ stream[i];
      wrong_valid <= enable;

      count       <= ones(wrong);
      count_valid <= wrong_valid;
    end

  word_counter #(.STEP_BITS(5)) error_counter (
    .clk    (clk_word),
    .rst_n  (rst_n),
    .clear  (clear),
    .enable (count_valid),
    .step   (count),
    .count  (errors)
  );

endmodule
