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

  // boundary moves that a lane at these hits needs with its slip at 0: move
  // k is needed when the rotation is (-k - slip) mod 16, written as a fixed
  // rotation for each slip so that no variable shifter forms
  function automatic logic [15:0] needed(input logic [15:0] lane_hits, input logic [1:0] lane_slip);
    logic [15:0] moves;
    for (int k = 0; k < 16; k++)
      moves[k] = (lane_slip == 2'd0 && lane_hits[(16 - k) % 16])
                 || (lane_slip == 2'd1 && lane_hits[(31 - k) % 16])
                 || (lane_slip == 2'd2 && lane_hits[(30 - k) % 16]);
    return moves;
  endfunction

  // PRBS7 state of lane k: lane 0 starts from 7'h7F and lane k where lane
  // 0's sequence is 16 k bits on, so each lane sends lane 0's next word
  function automatic logic [6:0] prbs_seed(input int lane);
    logic [6:0] state;
    state = 7'h7F;
    for (int step = 0; step < 16 * lane; step++)
      state = {state[5:0], state[6] ^ state[5]};
    return state;
  endfunction

  // hw training phase, reported to the sequencer
  typedef enum logic [1:0] {
    PHASE_IDLE   = 2'd0,
    PHASE_DESKEW = 2'd1,
    PHASE_ALIGN  = 2'd2,
    PHASE_UP     = 2'd3
  } phase_t;

endpackage
