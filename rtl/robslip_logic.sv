`default_nettype none

module robslip_logic #(
  parameter int LANES = 8
) (
  input  logic                clk_hw,
  input  logic [LANES*8-1:0]  tree_q,
  input  logic                clk_cfg,
  input  logic                rst_n,
  input  logic                cfg_write,
  input  logic [3:0]          cfg_addr,
  input  logic [15:0]         cfg_wdata,
  input  logic                clk_tx,
  input  logic                present,
  output logic [15:0]         rdata,
  output logic [LANES*16-1:0] tx_word,
  output logic                skp,
  output logic [6:0]          dly,
  output logic [7:0]          en,
  output logic [LANES*16-1:0] word,
  output logic                word_clk,
  output logic                up,
  output logic                fail
);

  import robslip_pkg::*;

  // resets
  logic rst_hw_n;
  logic rst_cfg_n;
  logic rst_tx_n;

  sync_reset reset_hw  (.clk(clk_hw),  .rst_n(rst_n), .rst_sync_n(rst_hw_n));
  sync_reset reset_cfg (.clk(clk_cfg), .rst_n(rst_n), .rst_sync_n(rst_cfg_n));
  sync_reset reset_tx  (.clk(clk_tx),  .rst_n(rst_n), .rst_sync_n(rst_tx_n));

  // clk_cfg: registers and sequencer
  logic        train;
  logic        clear_errors;
  logic [1:0]  pattern;
  logic        timer_enable;
  logic        override_enable;
  logic [6:0]  override_code;
  logic [15:0] timer_period;
  logic [2:0]  select_lane;
  logic [2:0]  select_group;
  logic        clock_present;
  logic        clock_absent;
  logic        train_toggle;
  logic        train_ack;
  logic        retrain_due;
  logic        deskew_timeout_seen;
  logic        align_timeout_seen;
  logic        clear_lost;
  logic        clock_lost;
  logic        lost;
  logic [2:0]  seq_state;
  logic [15:0] retries;
  logic [15:0] status;

  // hw status as seen on clk_cfg
  logic        cfg_epoch;
  phase_t      cfg_phase;
  logic [6:0]  cfg_dly;
  logic [1:0]  cfg_slips;
  logic        cfg_half;
  logic [6:0]  cfg_run_low;
  logic [6:0]  cfg_run_high;
  logic [15:0] cfg_deskew_time;
  logic [7:0]  cfg_align_time;
  logic [15:0] cfg_errors;
  logic [LANES*2-1:0] cfg_lane_status;
  logic [LANES*2-1:0] cfg_lane_slip;
  logic [15:0] cfg_lane_errors;
  logic [15:0] cfg_mask;
  logic [7:0]  cfg_fails;

  assign status = {6'd0, lost, seq_state, align_timeout_seen, deskew_timeout_seen,
                   retrain_due, clock_present, fail, up};

  regs regs (
    .clk_cfg         (clk_cfg),
    .rst_n           (rst_cfg_n),
    .cfg_write       (cfg_write),
    .cfg_addr        (cfg_addr),
    .cfg_wdata       (cfg_wdata),
    .rdata           (rdata),
    .status          (status),
    .codes           ({4'd0, cfg_lane_slip[1], cfg_half, cfg_lane_slip[1:0] != 2'd0, cfg_slips,
                       cfg_dly}),
    .errors          (cfg_errors),
    .retries         (retries),
    .run             ({1'b0, cfg_run_high, 1'b0, cfg_run_low}),
    .deskew_time     (cfg_deskew_time),
    .align_time      ({8'd0, cfg_align_time}),
    .lane_status     (16'(cfg_lane_status)),
    .lane_slips      (16'(cfg_lane_slip)),
    .lane_errors     (cfg_lane_errors),
    .mask            (cfg_mask),
    .fails           (cfg_fails),
    .train           (train),
    .clear_errors    (clear_errors),
    .pattern         (pattern),
    .timer_enable    (timer_enable),
    .override_enable (override_enable),
    .en              (en),
    .override_code   (override_code),
    .timer_period    (timer_period),
    .select_lane     (select_lane),
    .select_group    (select_group)
  );

  seq seq (
    .clk_cfg             (clk_cfg),
    .rst_n               (rst_cfg_n),
    .clock_present       (clock_present),
    .clock_absent        (clock_absent),
    .clock_lost          (clock_lost),
    .train               (train),
    .train_ack           (train_ack),
    .hw_epoch            (cfg_epoch),
    .hw_phase            (cfg_phase),
    .timer_enable        (timer_enable),
    .timer_period        (timer_period),
    .train_toggle        (train_toggle),
    .up                  (up),
    .fail                (fail),
    .retrain_due         (retrain_due),
    .deskew_timeout_seen (deskew_timeout_seen),
    .align_timeout_seen  (align_timeout_seen),
    .clear_lost          (clear_lost),
    .lost                (lost),
    .state               (seq_state),
    .retries             (retries)
  );

  // clock-present detector
  logic [3:0] heartbeat_count;
  logic       heartbeat_cfg;

  always_ff @(posedge clk_hw or negedge rst_hw_n)
    if (!rst_hw_n)
      heartbeat_count <= '0;
    else
      heartbeat_count <= heartbeat_count + 4'd1;

  sync_level heartbeat_sync (
    .clk   (clk_cfg),
    .rst_n (rst_cfg_n),
    .d     (heartbeat_count[3]),
    .q     (heartbeat_cfg)
  );

  clock_monitor clock_monitor (
    .clk       (clk_cfg),
    .rst_n     (rst_cfg_n),
    .heartbeat (heartbeat_cfg),
    .present   (clock_present),
    .absent    (clock_absent)
  );

  // clock-lost flag. present can be low for only a few nanoseconds after
  // the forwarded clock stops, so its fall sets this flop asynchronously,
  // and clk_cfg clears it once present is high again.
  logic lost_raw;

  always_ff @(posedge clk_cfg or negedge present)
    if (!present)
      lost_raw <= 1'b1;
    else if (clear_lost)
      lost_raw <= 1'b0;

  sync_level lost_sync (
    .clk   (clk_cfg),
    .rst_n (rst_cfg_n),
    .d     (lost_raw),
    .q     (clock_lost)
  );

  // clk_hw: word assembly. clk_word, a divider register's output through
  // a clock buffer, clocks the training logic below, synchronous to clk_hw.
  logic [LANES*2-1:0]  slip;
  logic                half;
  logic                half_hw;
  logic                word_edge;
  logic [LANES*8-1:0]  tree_slipped;
  logic                word_clk_root;
  logic                word_clk_copy;
  logic                clk_word;

  // word_valid serves replays of rx_word alone
  /* verilator lint_off UNUSEDSIGNAL */
  logic                word_valid;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [LANES*16-1:0] word_slow;

  // slip and half come from the word clock, whose tree is far deeper than
  // clk_hw's, so their clk_hw registers load only on the edge that raises
  // word_clk and the paths get two clk_hw cycles (flow/robslip_logic.sdc)
  always_ff @(posedge clk_hw or negedge rst_hw_n)
    if (!rst_hw_n)
      half_hw <= 1'b0;
    else if (word_edge)
      half_hw <= half;

  slip_select #(.LANES(LANES)) slip_select (
    .clk_hw   (clk_hw),
    .rst_n    (rst_hw_n),
    .load     (word_edge),
    .tree_q   (tree_q),
    .slip     (slip),
    .tree_out (tree_slipped)
  );

  rx_word #(.LANES(LANES)) rx_word (
    .clk_hw        (clk_hw),
    .rst_n         (rst_hw_n),
    .tree_q        (tree_slipped),
    .swap          ('0),
    .half          (half_hw),
    .word          (word),
    .word_clk      (word_clk_copy),
    .word_clk_root (word_clk_root),
    .word_valid    (word_valid),
    .word_edge     (word_edge)
  );

  // the word_clk port is a clock of its own in the flow, declared on this
  // kept buffer's output, since code_latch is clocked from the port
  clock_buffer word_port_buffer (
    .clk_in  (word_clk_copy),
    .clk_out (word_clk)
  );

  clock_buffer word_clock_buffer (
    .clk_in  (word_clk_root),
    .clk_out (clk_word)
  );

  // the training logic takes the word from a copy made one clk_hw cycle
  // after each load, which is stable for 4 ns on both sides of word_clk's
  // rising edge
  always_ff @(posedge clk_hw or negedge rst_hw_n)
    if (!rst_hw_n)
      word_slow <= '0;
    else
      word_slow <= word;

  // clk_cfg to the word clock
  logic       train_level;
  logic       clear_word;
  logic       word_override_enable;
  logic [6:0] word_override_code;
  logic [2:0] word_select_lane;
  logic [2:0] word_select_group;

  sync_level train_sync (
    .clk   (clk_word),
    .rst_n (rst_hw_n),
    .d     (train_toggle),
    .q     (train_level)
  );

  sync_pulse clear_sync (
    .clk_source   (clk_cfg),
    .rst_source_n (rst_cfg_n),
    .pulse_in     (clear_errors),
    .clk_dest     (clk_word),
    .rst_dest_n   (rst_hw_n),
    .pulse_out    (clear_word)
  );

  // the lane select rides on the override handshake, whose data the
  // constraints already cover
  sync_handshake #(.WIDTH(14), .RESET_VALUE(14'h007F)) override_sync (
    .clk_source   (clk_cfg),
    .rst_source_n (rst_cfg_n),
    .data_in      ({select_group, select_lane, override_enable, override_code}),
    .clk_dest     (clk_word),
    .rst_dest_n   (rst_hw_n),
    .data_out     ({word_select_group, word_select_lane, word_override_enable, word_override_code})
  );

  // word clock: training phase
  logic   epoch;
  phase_t phase;
  logic   deskew_start;
  logic   deskew_done;
  logic   align_start;
  logic   aligned;
  logic   lane_up;

  always_ff @(posedge clk_word or negedge rst_hw_n)
    if (!rst_hw_n) begin
      epoch        <= 1'b0;
      deskew_start <= 1'b0;
      align_start  <= 1'b0;
      phase        <= PHASE_IDLE;
    end else begin
      epoch        <= train_level;
      deskew_start <= train_level != epoch;
      align_start  <= 1'b0;

      // phase leaves up with the new epoch, since the status handshake
      // can carry the two from one sample
      if (train_level != epoch || deskew_start) begin
        phase <= PHASE_DESKEW;
      end else if (phase == PHASE_DESKEW && deskew_done) begin
        phase       <= PHASE_ALIGN;
        align_start <= 1'b1;
      end else if (phase == PHASE_ALIGN && aligned && !align_start) begin
        phase <= PHASE_UP;
      end
    end

  assign lane_up = phase == PHASE_UP;

  // word clock: deskew, alignment and the PRBS checkers
  logic [LANES*16-1:0] hits;
  logic [LANES*16-1:0] need;
  logic [LANES-1:0]    same;
  logic [LANES-1:0]    member;
  logic [LANES*2-1:0]  lane_status;
  logic [15:0]         mask_word;
  logic [7:0]          selected_fails;
  logic [1:0]          slips;
  logic [6:0]          dly_target;
  logic [6:0]          dly_word;
  logic                skp_word;
  logic                skp_next;
  logic [6:0]          run_low;
  logic [6:0]          run_high;
  logic [15:0]         deskew_time;
  logic [7:0]          align_time;
  logic [LANES*16-1:0] lane_errors;
  logic [15:0]         errors;
  logic [15:0]         selected_errors;

  for (genvar lane = 0; lane < LANES; lane++) begin : lanes
    rotation_match rotation_match (
      .clk_word (clk_word),
      .rst_n    (rst_hw_n),
      .word     (word_slow[lane*16 +: 16]),
      .slip     (slip[lane*2 +: 2]),
      .hits     (hits[lane*16 +: 16]),
      .need     (need[lane*16 +: 16]),
      .same     (same[lane])
    );

    prbs_checker prbs_checker (
      .clk_word (clk_word),
      .rst_n    (rst_hw_n),
      .enable   (lane_up),
      .clear    (clear_word),
      .word     (word_slow[lane*16 +: 16]),
      .errors   (lane_errors[lane*16 +: 16])
    );
  end

  assign errors = lane_errors[15:0];

  always_ff @(posedge clk_word or negedge rst_hw_n)
    if (!rst_hw_n)
      selected_errors <= '0;
    else if (32'(word_select_lane) < LANES)
      selected_errors <= lane_errors[32'(word_select_lane) * 16 +: 16];
    else
      selected_errors <= '0;

  deskew #(.LANES(LANES)) deskew (
    .clk_word        (clk_word),
    .rst_n           (rst_hw_n),
    .start           (deskew_start),
    .word            (word_slow),
    .hits            (hits),
    .override_enable (word_override_enable),
    .override_code   (word_override_code),
    .dly             (dly_word),
    .select_lane     (word_select_lane),
    .mask_group      (word_select_group),
    .target          (dly_target),
    .done            (deskew_done),
    .run_low         (run_low),
    .run_high        (run_high),
    .deskew_time     (deskew_time),
    .member          (member),
    .lane_status     (lane_status),
    .mask_word       (mask_word),
    .selected_fails  (selected_fails)
  );

  dly_limiter dly_limiter (
    .clk_word (clk_word),
    .rst_n    (rst_hw_n),
    .target   (dly_target),
    .dly      (dly_word)
  );

  // dly and skp leave from copies on the word_clk port's clock, which
  // code_latch and skip_sel take, because the word clock's own tree over
  // every lane's training logic is far later. The copies load the same
  // values at the port's edge, a few nanoseconds before the word clock's.
  dly_limiter dly_port_limiter (
    .clk_word (word_clk),
    .rst_n    (rst_hw_n),
    .target   (dly_target),
    .dly      (dly)
  );

  always_ff @(posedge word_clk or negedge rst_hw_n)
    if (!rst_hw_n)
      skp <= 1'b0;
    else
      skp <= skp_next;

  align #(.LANES(LANES)) align (
    .clk_word   (clk_word),
    .rst_n      (rst_hw_n),
    .start      (align_start),
    .stop       (deskew_start),
    .hits       (hits),
    .need       (need),
    .same       (same),
    .member     (member),
    .slip       (slip),
    .half       (half),
    .skp        (skp_word),
    .skp_next   (skp_next),
    .slips      (slips),
    .aligned    (aligned),
    .align_time (align_time)
  );

  // word clock to clk_cfg
  sync_level train_ack_sync (
    .clk   (clk_cfg),
    .rst_n (rst_cfg_n),
    .d     (epoch),
    .q     (train_ack)
  );

  localparam int STATUS_BITS = 107 + 4 * LANES;

  sync_handshake #(.WIDTH(STATUS_BITS), .RESET_VALUE({3'b000, 7'd127, (STATUS_BITS - 10)'(0)})) status_sync (
    .clk_source   (clk_word),
    .rst_source_n (rst_hw_n),
    .data_in      ({epoch, phase, dly_word, slips, half, run_low, run_high, deskew_time, align_time,
                    errors, slip, lane_status, selected_errors, mask_word, selected_fails}),
    .clk_dest     (clk_cfg),
    .rst_dest_n   (rst_cfg_n),
    .data_out     ({cfg_epoch, cfg_phase, cfg_dly, cfg_slips, cfg_half, cfg_run_low, cfg_run_high,
                    cfg_deskew_time, cfg_align_time, cfg_errors, cfg_lane_slip, cfg_lane_status,
                    cfg_lane_errors, cfg_mask, cfg_fails})
  );

  // clk_cfg to clk_tx
  logic [1:0] tx_pattern_select;

  sync_handshake #(.WIDTH(2)) pattern_sync (
    .clk_source   (clk_cfg),
    .rst_source_n (rst_cfg_n),
    .data_in      (pattern),
    .clk_dest     (clk_tx),
    .rst_dest_n   (rst_tx_n),
    .data_out     (tx_pattern_select)
  );

  tx_pattern #(.LANES(LANES)) tx_pattern (
    .clk_tx  (clk_tx),
    .rst_n   (rst_tx_n),
    .pattern (tx_pattern_select),
    .tx_word (tx_word)
  );

`ifndef SYNTHESIS
  // the port copies equal the word clock's registers between edges
  always @(negedge clk_word or negedge rst_hw_n)
    if (rst_hw_n)
      assert (dly == dly_word && skp == skp_word)
        else $error("port copies dly %0d, skp %0d against %0d, %0d", dly, skp, dly_word, skp_word);

  // a decrease of dly by more than one code per word clock (two clk_hw
  // cycles) shortens a clock phase in the deskew line
  logic [6:0] dly_last;
  logic       dly_decreased;

  always_ff @(posedge clk_hw or negedge rst_hw_n)
    if (!rst_hw_n) begin
      dly_last      <= 7'd127;
      dly_decreased <= 1'b0;
    end else begin
      dly_last      <= dly;
      dly_decreased <= dly < dly_last;
    end

  always @(posedge clk_hw or negedge rst_hw_n)
    if (rst_hw_n)
      assert (dly >= dly_last || (dly == dly_last - 7'd1 && !dly_decreased))
        else $error("dly fell from %0d to %0d within one word clock", dly_last, dly);
`endif

endmodule
