`default_nettype none

package robslip_pkg;

  // serial order, bit 0 first: 0001000101101111
  localparam logic [15:0] TRAINING_WORD = 16'hF688;

  // result[i] = word[(i + r) mod 16]
  function automatic logic [15:0] rotate(input logic [15:0] word, input logic [3:0] r);
    logic [15:0] result;
    for (int i = 0; i < 16; i++)
      result[i] = word[4'(i + 32'(r))];
    return result;
  endfunction

  // one bit a rotation r of the training word equal to word; at most one is set
  function automatic logic [15:0] rotation_hits(input logic [15:0] word);
    logic [15:0] hits;
    for (int r = 0; r < 16; r++)
      hits[r] = word == rotate(TRAINING_WORD, 4'(r));
    return hits;
  endfunction

  // corrections for a word at rotation r, as {half change, slips, swap
  // change}. Each moves the word boundary later in the stream: a slip by 2
  // bits, a change of half by 8, a change of swap from 1 to 0 by 1 and from
  // 0 to 1 by -1. The boundary must move by -r mod 16.
  function automatic logic [3:0] correction(input int r, input logic swap);
    int distance;
    int remaining;
    distance  = (16 - r) % 16;
    remaining = distance;
    if (distance % 2 == 1)
      remaining = swap ? distance - 1 : (distance + 1) % 16;
    return {remaining >= 8, 2'((remaining / 2) % 4), distance % 2 == 1};
  endfunction

  // hw training phase, reported to the sequencer
  typedef enum logic [1:0] {
    PHASE_IDLE   = 2'd0,
    PHASE_DESKEW = 2'd1,
    PHASE_ALIGN  = 2'd2,
    PHASE_UP     = 2'd3
  } phase_t;

endpackage
