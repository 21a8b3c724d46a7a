`default_nettype none

module align (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        start,
  input  logic        stop,
  input  logic [15:0] hits,
  output logic        swap,
  output logic        half,
  output logic        skp,
  output logic [1:0]  slips,
  output logic        aligned,
  output logic [7:0]  align_time
);

  import robslip_pkg::*;

  // hits here belong to the word loaded two word clocks before, and swap
  // and half reach rx_word one clk_hw cycle late. After a change of swap or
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

  state_t      state;
  logic [15:0] last_hits;
  logic [1:0]  slips_left;
  logic [2:0]  wait_count;
  logic [1:0]  clean_count;

  // corrections for the rotation in hits
  logic [3:0]  plan;
  logic        plan_swap;
  logic [1:0]  plan_slips;
  logic        plan_half;
  logic        repeated;

  always_comb begin
    plan = '0;
    for (int r = 0; r < 16; r++)
      if (hits[r])
        plan = plan | (swap ? correction(r, 1'b1) : correction(r, 1'b0));
  end

  assign {plan_half, plan_slips, plan_swap} = plan;
  assign repeated = |(hits & last_hits);
  assign aligned  = state == DONE;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      state       <= IDLE;
      swap        <= 1'b0;
      half        <= 1'b0;
      skp         <= 1'b0;
      slips       <= '0;
      last_hits   <= '0;
      slips_left  <= '0;
      wait_count  <= '0;
      clean_count <= '0;
      align_time  <= '0;
    end else if (stop) begin
      state <= IDLE;
    end else if (start) begin
      state      <= MATCH;
      last_hits  <= '0;
      align_time <= '0;
    end else if (state != IDLE && state != DONE) begin
      if (align_time != 8'hFF)
        align_time <= align_time + 8'd1;

      case (state)
        // the same rotation on two words running
        MATCH:
          if (repeated) begin
            swap        <= swap ^ plan_swap;
            half        <= half ^ plan_half;
            clean_count <= '0;
            if (plan_slips != 2'd0) begin
              skp        <= !skp;
              slips      <= slips + 2'd1;
              slips_left <= plan_slips - 2'd1;
              wait_count <= plan_slips == 2'd1 ? LAST_WAIT : TOGGLE_WAIT;
              state      <= SLIP;
            end else begin
              wait_count <= plan_swap || plan_half ? CHANGE_WAIT : 3'd0;
              state      <= CONFIRM;
            end
          end else begin
            last_hits <= hits;
          end

        // one toggle at a time, 3 word clocks apart
        SLIP:
          if (wait_count != 3'd1) begin
            wait_count <= wait_count - 3'd1;
          end else if (slips_left != 2'd0) begin
            skp        <= !skp;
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
          end else if (hits[0]) begin
            clean_count <= clean_count + 2'd1;
            if (clean_count == 2'd3)
              state <= DONE;
          end else begin
            last_hits <= hits;
            state     <= MATCH;
          end

        default: ;
      endcase
    end

endmodule
