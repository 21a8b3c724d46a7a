`default_nettype none

module deskew #(
  parameter int LANES = 1
) (
  input  logic                clk_word,
  input  logic                rst_n,
  input  logic                start,
  input  logic [LANES*16-1:0] word,
  input  logic [LANES*16-1:0] hits,
  input  logic                override_enable,
  input  logic [6:0]          override_code,
  input  logic [6:0]          dly,
  input  logic [2:0]          select_lane,
  input  logic [2:0]          mask_group,
  output logic [6:0]          target,
  output logic                done,
  output logic [6:0]          run_low,
  output logic [6:0]          run_high,
  output logic [15:0]         deskew_time,
  output logic [LANES-1:0]    member,
  output logic [LANES*2-1:0]  lane_status,
  output logic [15:0]         mask_word,
  output logic [7:0]          selected_fails
);

  // a new code reaches dly one word clock later, and a word enters here one
  // word clock after it is loaded. The settle word (tag 0) is the second word
  // loaded after dly changes, so the first word checked was sampled at least
  // 12 ns after the change, which leaves room for the slicer and tree
  // latency. Each code holds for 9 words, so the code steps at tag 6.
  localparam logic [3:0] LAST_TAG = 4'd8;
  localparam logic [3:0] STEP_TAG = 4'd6;
  localparam logic [3:0] JUMP_TAG = 4'd7;

  // skew budget: the spread of eight lanes' skews that the timing budget
  // takes from the common run, about 19 ps, in codes of the smallest mean
  // step (945 ps over 127 codes at fast, 7.4 ps), rounded up
  localparam logic [7:0] SKEW_CODES = 8'd3;

  localparam logic [1:0] LANE_IN     = 2'd0;
  localparam logic [1:0] LANE_FAILS  = 2'd1;
  localparam logic [1:0] LANE_NARROW = 2'd2;
  localparam logic [1:0] LANE_NEVER  = 2'd3;

  typedef enum logic [2:0] {
    IDLE,
    SWEEP,
    DECIDE,
    CENTRE,
    SETTLE,
    DONE
  } state_t;

  state_t     state;
  logic [6:0] code;
  logic [3:0] tag;
  logic       collecting;
  logic [6:0] window_code;
  logic [1:0] settle_count;

  assign target = override_enable ? override_code : code;
  assign done   = state == DONE;

  // words of a dwell, checked the word clock after they enter
  logic        check;
  logic        check_first;
  logic        check_last;
  logic [6:0]  check_code;
  logic        resweep;

  // each lane's result for a code, and the common one over the lanes in
  logic [LANES-1:0]     code_pass;
  logic [LANES-1:0]     change;
  logic                 common_pass;
  logic                 common_change;
  logic [LANES*8-1:0]   lane_widest;
  logic [LANES*8-1:0]   lane_fails;
  logic [LANES-1:0]     lane_passed;

  // common passes of this sweep shift in as those of the last sweep shift
  // out, code by code, so mask holds code k at bit k after a whole sweep.
  // A code lies inside the last sweep's common run less 2 codes at each
  // end when it and its two neighbours on either side passed there.
  logic [127:0]         mask;
  logic                 mask_valid;
  logic [1:0]           mask_above;
  logic                 in_common;

  // result of one code, then the run that it ends
  logic       judge_1;
  logic       judge_2;
  logic       judge_3;
  logic       judge_4;
  logic [6:0] result_code;
  logic [6:0] last_code;
  logic       in_run;
  logic [6:0] run_top;
  logic       finish;
  logic       finish_end;
  logic [6:0] finish_low;
  logic [6:0] finish_high;
  logic [7:0] finish_width;
  logic       qualifies;
  logic       wider;

  // runs of this sweep: lowest complete run within 2 codes of the widest,
  // and the runs at either end
  logic       complete_valid;
  logic [6:0] complete_low;
  logic [6:0] complete_high;
  logic [7:0] widest;
  logic [7:0] widest_less_two;
  logic [7:0] widest_plus_three;
  logic       top_valid;
  logic [6:0] top_low;
  logic [7:0] top_width;
  logic       bottom_valid;
  logic [6:0] bottom_high;
  logic [7:0] bottom_width;

  // choice at the end of a sweep, one step a word clock
  logic [6:0] choose;
  logic       top_wins;
  logic       bottom_wins;
  logic [7:0] bottom_plus_two;
  logic       bottom_first;
  logic       choice_valid;
  logic [6:0] choice_low;
  logic [6:0] choice_high;
  logic [7:0] low_difference;
  logic [7:0] high_difference;
  logic [6:0] choice_centre;
  logic       agree;
  logic       previous_valid;
  logic [6:0] previous_low;
  logic [6:0] previous_high;
  logic [6:0] centre;

  // lanes left out at the end of a sweep
  logic [7:0]         widest_low;
  logic [7:0]         widest_high;
  logic [7:0]         widest_lane;
  logic [LANES*2-1:0] flags;
  logic [LANES-1:0]   member_next;
  logic               members_same;
  logic               members_kept;

  // within 2 codes either way
  function automatic logic near(input logic [7:0] difference);
    return difference <= 8'd2 || difference >= 8'd254;
  endfunction

  // widest of four lanes' widest runs from lane first on, as a tree
  function automatic logic [7:0] widest_of(input logic [LANES*8-1:0] widths, input int first);
    logic [7:0] level [4];
    for (int k = 0; k < 4; k++)
      level[k] = first + k < LANES ? widths[(first + k)*8 +: 8] : 8'd0;
    for (int stride = 1; stride < 4; stride = stride * 2)
      for (int k = 0; k < 4; k = k + 2 * stride)
        if (level[k + stride] > level[k])
          level[k] = level[k + stride];
    return level[0];
  endfunction

  // a flagged lane stays out for the rest of the training, unless no lane
  // would be left
  function automatic logic [LANES-1:0] next_members(input logic [LANES*2-1:0] lane_flags,
                                                    input logic [LANES-1:0] members);
    logic [LANES-1:0] clean;
    for (int lane = 0; lane < LANES; lane++)
      clean[lane] = lane_flags[lane*2 +: 2] == LANE_IN;
    return (clean & members) != '0 ? clean & members : members;
  endfunction

  assign common_pass   = &(code_pass | ~member);
  assign common_change = |(change & member);
  assign resweep       = choose[6] && state == DECIDE && !agree;

  // each lane's runs in this sweep: the widest, its fails inside the last
  // sweep's common run, and whether any code passed
  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    logic [15:0]  lane_word;
    logic [15:0]  lane_hits;
    logic [15:0]  first_word;
    logic         same;
    logic [15:0]  code_hits;
    logic         lane_in_run;
    logic [15:0]  run_hits;
    logic [7:0]   length;
    logic [7:0]   widest_run;
    logic [7:0]   fails;
    logic         passed;

    assign lane_word    = word[lane*16 +: 16];
    assign lane_hits    = hits[lane*16 +: 16];
    assign change[lane] = code_pass[lane] && lane_in_run && code_hits != run_hits;

    assign lane_widest[lane*8 +: 8] = widest_run;
    assign lane_fails[lane*8 +: 8]  = fails;
    assign lane_passed[lane]        = passed;

    always_ff @(posedge clk_word or negedge rst_n)
      if (!rst_n) begin
        first_word      <= '0;
        same            <= 1'b0;
        code_pass[lane] <= 1'b0;
        code_hits       <= '0;
        lane_in_run     <= 1'b0;
        run_hits        <= '0;
        length          <= '0;
        widest_run      <= '0;
        fails           <= '0;
        passed          <= 1'b0;
      end else if (start) begin
        lane_in_run <= 1'b0;
        widest_run  <= '0;
        fails       <= '0;
        passed      <= 1'b0;
      end else begin
        same <= lane_word == first_word;
        if (tag == 4'd1)
          first_word <= lane_word;

        // a code passes when its 8 words are one rotation of the training word
        if (check) begin
          code_pass[lane] <= lane_hits != '0 && (check_first || (code_pass[lane] && same));
          if (check_first)
            code_hits <= lane_hits;
        end

        if (resweep) begin
          lane_in_run <= 1'b0;
          widest_run  <= '0;
          fails       <= '0;
          passed      <= 1'b0;
        end else begin
          if (judge_1) begin
            lane_in_run <= code_pass[lane];
            if (!code_pass[lane] && in_common && fails != 8'hFF)
              fails <= fails + 8'd1;
            if (code_pass[lane]) begin
              passed <= 1'b1;
              if (!lane_in_run || change[lane]) begin
                run_hits <= code_hits;
                length   <= 8'd1;
              end else begin
                length <= length + 8'd1;
              end
            end
          end

          if (judge_2 && lane_in_run && length > widest_run)
            widest_run <= length;
        end
      end
  end

  // the mask around the code being judged: mask[127] holds the last
  // sweep's pass of this code, mask[126:125] the two codes below it, and
  // mask_above the two codes above it, which shifted out before
  assign in_common = mask_valid && mask[127] && mask[126] && mask[125] && mask_above == 2'b11
                  && result_code >= 7'd2;

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      mask       <= '0;
      mask_valid <= 1'b0;
      mask_above <= '0;
    end else if (start) begin
      mask_valid <= 1'b0;
      mask_above <= '0;
    end else if (judge_1 && !resweep) begin
      mask       <= {mask[126:0], common_pass};
      mask_above <= result_code == 7'd0 ? 2'b00 : {mask_above[0], mask[127]};
      if (result_code == 7'd0)
        mask_valid <= 1'b1;
    end

  // one group of 16 codes of the mask, and one lane's fails, for the
  // register port
  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      mask_word      <= '0;
      selected_fails <= '0;
    end else begin
      mask_word <= mask[32'(mask_group) * 16 +: 16];
      if (32'(select_lane) < LANES)
        selected_fails <= lane_fails[32'(select_lane) * 8 +: 8];
      else
        selected_fails <= '0;
    end

  word_counter #(.STEP_BITS(1)) time_counter (
    .clk    (clk_word),
    .rst_n  (rst_n),
    .clear  (start),
    .enable (state != IDLE && state != DONE),
    .step   (1'b1),
    .count  (deskew_time)
  );

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      widest_less_two   <= '0;
      widest_plus_three <= 8'd3;
    end else begin
      widest_less_two   <= widest >= 8'd2 ? widest - 8'd2 : 8'd0;
      widest_plus_three <= widest + 8'd3;
    end

  always_ff @(posedge clk_word or negedge rst_n)
    if (!rst_n) begin
      state           <= IDLE;
      code            <= 7'd127;
      tag             <= JUMP_TAG;
      collecting      <= 1'b0;
      window_code     <= '0;
      settle_count    <= '0;
      check           <= 1'b0;
      check_first     <= 1'b0;
      check_last      <= 1'b0;
      check_code      <= '0;
      judge_1         <= 1'b0;
      judge_2         <= 1'b0;
      judge_3         <= 1'b0;
      judge_4         <= 1'b0;
      result_code     <= '0;
      last_code       <= '0;
      in_run          <= 1'b0;
      run_top         <= '0;
      finish          <= 1'b0;
      finish_end      <= 1'b0;
      finish_low      <= '0;
      finish_high     <= '0;
      finish_width    <= '0;
      qualifies       <= 1'b0;
      wider           <= 1'b0;
      complete_valid  <= 1'b0;
      complete_low    <= '0;
      complete_high   <= '0;
      widest          <= '0;
      top_valid       <= 1'b0;
      top_low         <= '0;
      top_width       <= '0;
      bottom_valid    <= 1'b0;
      bottom_high     <= '0;
      bottom_width    <= '0;
      choose          <= '0;
      top_wins        <= 1'b0;
      bottom_wins     <= 1'b0;
      bottom_plus_two <= '0;
      bottom_first    <= 1'b0;
      choice_valid    <= 1'b0;
      choice_low      <= '0;
      choice_high     <= '0;
      low_difference  <= '0;
      high_difference <= '0;
      choice_centre   <= '0;
      agree           <= 1'b0;
      previous_valid  <= 1'b0;
      previous_low    <= '0;
      previous_high   <= '0;
      centre          <= '0;
      run_low         <= '0;
      run_high        <= '0;
      widest_low      <= '0;
      widest_high     <= '0;
      widest_lane     <= '0;
      flags           <= '0;
      member_next     <= '1;
      members_same    <= 1'b1;
      members_kept    <= 1'b0;
      member          <= '1;
      lane_status     <= '0;
    end else if (start) begin
      if (override_enable)
        state <= SETTLE;
      else
        state <= SWEEP;
      code           <= 7'd127;
      tag            <= JUMP_TAG;
      collecting     <= 1'b0;
      settle_count   <= '0;
      check          <= 1'b0;
      judge_1        <= 1'b0;
      judge_2        <= 1'b0;
      judge_3        <= 1'b0;
      judge_4        <= 1'b0;
      choose         <= '0;
      in_run         <= 1'b0;
      complete_valid <= 1'b0;
      widest         <= '0;
      top_valid      <= 1'b0;
      bottom_valid   <= 1'b0;
      previous_valid <= 1'b0;
      members_kept   <= 1'b0;
      member         <= '1;
      lane_status    <= '0;
    end else begin
      // entry of a word: tag 0 settles, tags 1 to 8 are checked
      tag         <= tag == LAST_TAG ? 4'd0 : tag + 4'd1;
      check       <= collecting && tag != 4'd0;
      check_first <= tag == 4'd1;
      check_last  <= tag == LAST_TAG;
      check_code  <= window_code;

      if (state == SWEEP) begin
        if (tag == 4'd0) begin
          collecting  <= 1'b1;
          window_code <= code;
        end
        if (collecting && tag == STEP_TAG && code != 7'd0)
          code <= code - 7'd1;
        if (collecting && tag == LAST_TAG && code == 7'd0 && window_code == 7'd0) begin
          collecting <= 1'b0;
          state      <= DECIDE;
        end
      end

      judge_1 <= check && check_last;
      if (check)
        result_code <= check_code;

      // codes arrive from 127 down, so a run ends at the first failing
      // code below it, at code 0, or where the rotation changes. With an eye
      // nearly a UI wide, a code on the crossings can still pass the training
      // word, and only the change of rotation separates the runs either side.
      judge_2 <= judge_1;
      if (judge_1) begin
        if (common_pass && in_run && common_change) begin
          finish      <= 1'b1;
          finish_end  <= result_code == 7'd0;
          finish_low  <= last_code;
          finish_high <= run_top;
          run_top     <= result_code;
        end else begin
          finish      <= common_pass ? result_code == 7'd0 : in_run;
          finish_end  <= result_code == 7'd0;
          finish_low  <= common_pass ? 7'd0 : last_code;
          finish_high <= in_run ? run_top : 7'd0;
          if (common_pass && !in_run)
            run_top <= result_code;
        end
        in_run    <= common_pass;
        last_code <= result_code;
      end

      judge_3 <= judge_2;
      if (judge_2)
        finish_width <= {1'b0, finish_high} - {1'b0, finish_low} + 8'd1;

      // runs come from high codes to low, so a complete run within 2 codes
      // of the widest so far is the lowest such run yet
      judge_4 <= judge_3;
      if (judge_3) begin
        qualifies <= !complete_valid || finish_width >= widest_less_two;
        wider     <= finish_width > widest;
      end

      if (judge_4 && finish) begin
        if (finish_low == 7'd0) begin
          bottom_valid <= 1'b1;
          bottom_high  <= finish_high;
          bottom_width <= finish_width;
        end else if (finish_high == 7'd127) begin
          top_valid <= 1'b1;
          top_low   <= finish_low;
          top_width <= finish_width;
        end else if (qualifies) begin
          complete_valid <= 1'b1;
          complete_low   <= finish_low;
          complete_high  <= finish_high;
          if (wider)
            widest <= finish_width;
        end
      end

      // end of a sweep; step 0 lets the widest margins settle
      choose <= {choose[5:0], judge_4 && finish_end};

      // a lane that fails inside the last common run, is narrow or never
      // passes is left out of the next sweep. The widest lane is found over
      // two steps.
      if (choose[0]) begin
        widest_low  <= widest_of(lane_widest, 0);
        widest_high <= widest_of(lane_widest, 4);
      end
      if (choose[1])
        widest_lane <= widest_high > widest_low ? widest_high : widest_low;

      // a lane keeps the judgement that left it out
      if (choose[2])
        for (int lane = 0; lane < LANES; lane++)
          if (!member[lane])
            flags[lane*2 +: 2] <= lane_status[lane*2 +: 2];
          else if (!lane_passed[lane])
            flags[lane*2 +: 2] <= LANE_NEVER;
          else if (lane_fails[lane*8 +: 8] != 8'd0)
            flags[lane*2 +: 2] <= LANE_FAILS;
          else if (lane_widest[lane*8 +: 8] + SKEW_CODES < widest_lane)
            flags[lane*2 +: 2] <= LANE_NARROW;
          else
            flags[lane*2 +: 2] <= LANE_IN;

      // the two sweeps' masks must come from the same lanes, and none may
      // be left out after this one
      if (choose[3]) begin
        member_next  <= next_members(flags, member);
        members_same <= next_members(flags, member) == member && members_kept;
      end

      if (choose[1]) begin
        // a run at either end wins only when no complete run comes within 2 codes of it
        top_wins        <= top_valid && (!complete_valid || top_width >= widest_plus_three);
        bottom_wins     <= bottom_valid && (!complete_valid || bottom_width >= widest_plus_three);
        bottom_plus_two <= bottom_width + 8'd2;
      end

      if (choose[2])
        bottom_first <= bottom_wins && (!top_wins || bottom_plus_two >= top_width);

      if (choose[3]) begin
        choice_valid <= 1'b1;
        if (bottom_first) begin
          choice_low  <= 7'd0;
          choice_high <= bottom_high;
        end else if (top_wins) begin
          choice_low  <= top_low;
          choice_high <= 7'd127;
        end else begin
          choice_valid <= complete_valid;
          choice_low   <= complete_low;
          choice_high  <= complete_high;
        end
      end

      if (choose[4]) begin
        low_difference  <= {1'b0, choice_low} - {1'b0, previous_low};
        high_difference <= {1'b0, choice_high} - {1'b0, previous_high};
        choice_centre   <= 7'(({1'b0, choice_low} + {1'b0, choice_high}) >> 1);
      end

      // two sweeps running must agree within 2 codes at both edges
      if (choose[5])
        agree <= choice_valid && previous_valid && near(low_difference) && near(high_difference)
                 && members_same;

      if (choose[6] && state == DECIDE) begin
        lane_status  <= flags;
        member       <= member_next;
        members_kept <= member_next == member;
        if (agree) begin
          run_low  <= choice_low;
          run_high <= choice_high;
          centre   <= choice_centre;
          state    <= CENTRE;
        end else begin
          // sweep again; the jump back to 127 is an increase
          previous_valid <= choice_valid;
          previous_low   <= choice_low;
          previous_high  <= choice_high;
          code           <= 7'd127;
          tag            <= JUMP_TAG;
          in_run         <= 1'b0;
          complete_valid <= 1'b0;
          widest         <= '0;
          top_valid      <= 1'b0;
          bottom_valid   <= 1'b0;
          state          <= SWEEP;
        end
      end

      if (state == CENTRE) begin
        if (code != centre)
          code <= code + 7'd1;
        else
          state <= SETTLE;
      end

      // an override set while training takes over from the sweep
      if (override_enable && (state == SWEEP || state == DECIDE || state == CENTRE)) begin
        settle_count <= '0;
        state        <= SETTLE;
      end

      // two more words, so that align starts on words taken at this code
      if (state == SETTLE) begin
        if (dly != target)
          settle_count <= '0;
        else if (settle_count != 2'd2)
          settle_count <= settle_count + 2'd1;
        else
          state <= DONE;
      end
    end

endmodule
