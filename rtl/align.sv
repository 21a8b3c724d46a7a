`default_nettype none

module align #(
  parameter int LANES = 1
) (
  input  logic                clk_word,
  input  logic                rst_n,
  input  logic                start,
  input  logic                stop,
  input  logic [LANES*16-1:0] hits,
  input  logic [LANES*16-1:0] need,
  input  logic [LANES-1:0]    same,
  input  logic [LANES-1:0]    member,
  output logic [LANES*2-1:0]  slip,
  output logic                half,
  output logic                skp,
  output logic                skp_next,
  output logic [1:0]          slips,
  output logic                aligned,
  output logic [7:0]          align_time
);

  // hits here belong to the word loaded two word clocks before, and slip
  // and half reach rx_word one clk_hw cycle late. After a change of slip or
  // half the next three words are dropped. After the last skp toggle five
  // are dropped, so the first word checked was sampled at least 3.5 word
  // clocks after the toggle.
  localparam logic [2:0] TOGGLE_WAIT = 3'd3;
  localparam logic [2:0] LAST_WAIT   = 3'd5;
  localparam logic [2:0] CHANGE_WAIT = 3'd3;

  typedef enum logic [2:0] {
    IDLE,
    MATCH,
    SLIP,
    CONFIRM,
    DONE
  } state_t;

  state_t              state;
  logic                fresh;
  logic [1:0]          slips_left;
  logic [2:0]          wait_count;
  logic [1:0]          clean_count;

  // boundary moves. A slip (skp toggle) moves every lane's word boundary 2
  // bits later in the stream and a change of half 8 bits later, and a
  // lane's own slip of 0 to 2 bits moves it back. need holds one bit for
  // each lane, the move that the lane needs with its slip at 0, from
  // rotation_match.
  logic [15:0]         occupied;
  logic [7:0]          base_fits;
  logic [3:0]          base;
  logic [1:0]          fitted_slip;
  logic                plan_valid;
  logic                plan_half;
  logic [1:0]          plan_slips;
  logic [LANES*2-1:0]  plan_slip;

  // the plan from the last word, which is the word matched in MATCH when
  // the same rotation repeats, held a word clock to split the long path
  // from hits to the slips
  logic                held_valid;
  logic                held_half;
  logic [1:0]          held_slips;
  logic [LANES*2-1:0]  held_slip;
  logic                repeated;
  logic                clean;

  // the move b and the width - 1 moves below it, modulo 16
  function automatic logic [15:0] below(input int b, input int width);
    logic [15:0] mask;
    mask = '0;
    for (int k = 0; k < width; k++)
      mask[(b - k + 16) % 16] = 1'b1;
    return mask;
  endfunction

  // a lane's slip for the shared move b
  function automatic logic [1:0] slip_for(input logic [15:0] lane_need, input int b);
    if (lane_need[b])
      return 2'd0;
    if (lane_need[(b + 15) % 16])
      return 2'd1;
    return 2'd2;
  endfunction

  // the shared move is the even one that leaves every lane in a slip of 0,
  // 1 or 2. It comes from the earliest lane, the one whose word starts at
  // the earliest bit of the stream, and is at most one bit after its need.
  always_comb begin
    occupied = '0;
    for (int lane = 0; lane < LANES; lane++)
      if (member[lane])
        occupied = occupied | need[lane*16 +: 16];

    for (int b = 0; b < 8; b++)
      base_fits[b] = (occupied & ~below(2*b, 3)) == '0 && (occupied & below(2*b, 2)) != '0;

    base = '0;
    for (int b = 0; b < 8; b++)
      if (base_fits[b])
        base = 4'(2*b);
    plan_valid = base_fits != '0;
    plan_half  = base >= 4'd8;
    plan_slips = 2'(base >> 1);

    // at most one move fits, so each lane's slip is an AND-OR over the
    // moves rather than a mux on base, which would lengthen the path
    fitted_slip = '0;
    for (int lane = 0; lane < LANES; lane++) begin
      fitted_slip = '0;
      for (int b = 0; b < 8; b++)
        if (base_fits[b])
          fitted_slip = fitted_slip | slip_for(need[lane*16 +: 16], 2*b);
      plan_slip[lane*2 +: 2] = member[lane] ? fitted_slip : slip[lane*2 +: 2];
    end
  end

  // every lane in: the same rotation on two words running, and the
  // training word itself. The first word after the start has no word
  // before it.
  always_comb begin
    repeated = !fresh;
    clean    = 1'b1;
    for (int lane = 0; lane < LANES; lane++)
      if (member[lane]) begin
        repeated = repeated && same[lane];
        clean    = clean && hits[lane*16];
      end
  end

  assign aligned = state == DONE;

  // skp's next value also loads a copy on the word_clk port's clock
  logic toggle;

  assign toggle   = !stop && !start
                    && ((state == MATCH && repeated && held_valid && held_slips != 2'd0)
                        || (state == SLIP && wait_count == 3'd1 && slips_left != 2'd0));
  assign skp_next = skp ^ toggle;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n)
      skp <= 1'b0;
    else
      skp <= skp_next;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      held_valid  <= 1'b0;
      held_half   <= 1'b0;
      held_slips  <= '0;
      held_slip   <= '0;
    end else begin
      held_valid  <= plan_valid;
      held_half   <= plan_half;
      held_slips  <= plan_slips;
      held_slip   <= plan_slip;
    end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      slip        <= '0;
      half        <= 1'b0;
      slips       <= '0;
      fresh       <= 1'b1;
      slips_left  <= '0;
      wait_count  <= '0;
      clean_count <= '0;
      align_time  <= '0;
    end else if (stop) begin
      state <= IDLE;
    end else if (start) begin
      state      <= MATCH;
      fresh      <= 1'b1;
      align_time <= '0;
    end else if (state != IDLE && state != DONE) begin
      if (align_time != 8'hFF)
        align_time <= align_time + 8'd1;

      case (state)
        // the same rotation on two words running, with the lanes close
        // enough for one shared move
        MATCH:
          if (repeated && held_valid) begin
            slip        <= held_slip;
            half        <= half ^ held_half;
            clean_count <= '0;
            if (held_slips != 2'd0) begin
              slips      <= slips + 2'd1;
              slips_left <= held_slips - 2'd1;
              wait_count <= held_slips == 2'd1 ? LAST_WAIT : TOGGLE_WAIT;
              state      <= SLIP;
            end else begin
              wait_count <= held_slip != slip || held_half ? CHANGE_WAIT : 3'd0;
              state      <= CONFIRM;
            end
          end else begin
            fresh <= 1'b0;
          end

        // one toggle at a time, 3 word clocks apart
        SLIP:
          if (wait_count != 3'd1) begin
            wait_count <= wait_count - 3'd1;
          end else if (slips_left != 2'd0) begin
            slips      <= slips + 2'd1;
            slips_left <= slips_left - 2'd1;
            wait_count <= slips_left == 2'd1 ? LAST_WAIT : TOGGLE_WAIT;
          end else begin
            wait_count <= '0;
            state      <= CONFIRM;
          end

        // four words equal to the training word
        CONFIRM:
          if (wait_count != 3'd0) begin
            wait_count <= wait_count - 3'd1;
          end else if (clean) begin
            clean_count <= clean_count + 2'd1;
            if (clean_count == 2'd3)
              state <= DONE;
          end else begin
            fresh <= 1'b0;
            state <= MATCH;
          end

        default: ;
      endcase
    end

endmodule
