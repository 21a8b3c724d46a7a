`default_nettype none

module deskew (
  input  logic        clk_word,
  input  logic        rst_n,
  input  logic        start,
  input  logic [15:0] word,
  input  logic        found,
  input  logic        override_enable,
  input  logic [6:0]  override_code,
  input  logic [6:0]  dly,
  output logic [6:0]  target,
  output logic        done,
  output logic [6:0]  run_low,
  output logic [6:0]  run_high,
  output logic [15:0] deskew_time
);

  // a new code reaches dly one word clock later, and a word enters here one
  // word clock after it is loaded. The settle word (tag 0) is the second word
  // loaded after dly changes, so the first word checked was sampled at least
  // 12 ns after the change, which leaves room for the slicer and tree
  // latency. Each code holds for 9 words, so the code steps at tag 6.
  localparam logic [3:0] LAST_TAG = 4'd8;
  localparam logic [3:0] STEP_TAG = 4'd6;
  localparam logic [3:0] JUMP_TAG = 4'd7;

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
  logic [15:0] first_word;
  logic        same;
  logic        check;
  logic        check_first;
  logic        check_last;
  logic [6:0]  check_code;
  logic        code_pass;

  // result of one code, then the run that it ends
  logic       judge_1;
  logic       judge_2;
  logic       judge_3;
  logic       judge_4;
  logic [6:0] result_code;
  logic [6:0] last_code;
  logic       in_run;
  logic [6:0] run_top;
  logic [15:0] run_word;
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

  // within 2 codes either way
  function automatic logic near(input logic [7:0] difference);
    return difference <= 8'd2 || difference >= 8'd254;
  endfunction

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
      first_word      <= '0;
      same            <= 1'b0;
      check           <= 1'b0;
      check_first     <= 1'b0;
      check_last      <= 1'b0;
      check_code      <= '0;
      code_pass       <= 1'b0;
      judge_1         <= 1'b0;
      judge_2         <= 1'b0;
      judge_3         <= 1'b0;
      judge_4         <= 1'b0;
      result_code     <= '0;
      last_code       <= '0;
      in_run          <= 1'b0;
      run_top         <= '0;
      run_word        <= '0;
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
    end else begin
      // entry of a word: tag 0 settles, tags 1 to 8 are checked
      tag         <= tag == LAST_TAG ? 4'd0 : tag + 4'd1;
      same        <= word == first_word;
      check       <= collecting && tag != 4'd0;
      check_first <= tag == 4'd1;
      check_last  <= tag == LAST_TAG;
      check_code  <= window_code;
      if (tag == 4'd1)
        first_word <= word;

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

      // a code passes when its 8 words are one rotation of the training word
      judge_1 <= check && check_last;
      if (check) begin
        code_pass   <= found && (check_first || (code_pass && same));
        result_code <= check_code;
      end

      // codes arrive from 127 down, so a run ends at the first failing
      // code below it, at code 0, or where the rotation changes. With an eye
      // nearly a UI wide, a code on the crossings can still pass the training
      // word, and only the change of rotation separates the runs either side.
      judge_2 <= judge_1;
      if (judge_1) begin
        if (code_pass && in_run && first_word != run_word) begin
          finish      <= 1'b1;
          finish_end  <= result_code == 7'd0;
          finish_low  <= last_code;
          finish_high <= run_top;
          run_top     <= result_code;
          run_word    <= first_word;
        end else begin
          finish      <= code_pass ? result_code == 7'd0 : in_run;
          finish_end  <= result_code == 7'd0;
          finish_low  <= code_pass ? 7'd0 : last_code;
          finish_high <= in_run ? run_top : 7'd0;
          if (code_pass && !in_run) begin
            run_top  <= result_code;
            run_word <= first_word;
          end
        end
        in_run    <= code_pass;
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
        agree <= choice_valid && previous_valid && near(low_difference) && near(high_difference);

      if (choose[6] && state == DECIDE) begin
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
