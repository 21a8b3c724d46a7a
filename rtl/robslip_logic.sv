`default_nettype none

module robslip_logic (
  input  logic        clk_hw,
  input  logic [7:0]  tree_q,
  input  logic        clk_cfg,
  input  logic        rst_n,
  input  logic        cfg_write,
  input  logic [3:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  input  logic        clk_tx,
  output logic [15:0] rdata,
  output logic [15:0] tx_word,
  output logic        skp,
  output logic [6:0]  dly,
  output logic [7:0]  en,
  output logic [15:0] word,
  output logic        word_clk,
  output logic        up,
  output logic        fail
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
  logic        clock_present;
  logic        clock_absent;
  logic        train_toggle;
  logic        train_ack;
  logic        retrain_due;
  logic        deskew_timeout_seen;
  logic        align_timeout_seen;
  logic [2:0]  seq_state;
  logic [15:0] retries;
  logic [15:0] status;

  // hw status as seen on clk_cfg
  logic        cfg_epoch;
  phase_t      cfg_phase;
  logic [6:0]  cfg_dly;
  logic [1:0]  cfg_slips;
  logic        cfg_swap;
  logic        cfg_half;
  logic [6:0]  cfg_run_low;
  logic [6:0]  cfg_run_high;
  logic [15:0] cfg_deskew_time;
  logic [7:0]  cfg_align_time;
  logic [15:0] cfg_errors;

  assign status = {7'd0, seq_state, align_timeout_seen, deskew_timeout_seen,
                   retrain_due, clock_present, fail, up};

  regs regs (
    .clk_cfg         (clk_cfg),
    .rst_n           (rst_cfg_n),
    .cfg_write       (cfg_write),
    .cfg_addr        (cfg_addr),
    .cfg_wdata       (cfg_wdata),
    .rdata           (rdata),
    .status          (status),
    .codes           ({5'd0, cfg_half, cfg_swap, cfg_slips, cfg_dly}),
    .errors          (cfg_errors),
    .retries         (retries),
    .run             ({1'b0, cfg_run_high, 1'b0, cfg_run_low}),
    .deskew_time     (cfg_deskew_time),
    .align_time      ({8'd0, cfg_align_time}),
    .train           (train),
    .clear_errors    (clear_errors),
    .pattern         (pattern),
    .timer_enable    (timer_enable),
    .override_enable (override_enable),
    .en              (en),
    .override_code   (override_code),
    .timer_period    (timer_period)
  );

  seq seq (
    .clk_cfg             (clk_cfg),
    .rst_n               (rst_cfg_n),
    .clock_present       (clock_present),
    .clock_absent        (clock_absent),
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

  // clk_hw: word assembly. clk_word, a divider register's output through
  // a clock buffer, clocks the training logic below, synchronous to clk_hw.
  logic        swap;
  logic        half;
  logic        swap_hw;
  logic        half_hw;
  logic        word_clk_root;
  logic        clk_word;

  // word_valid serves replays of rx_word alone
  /* verilator lint_off UNUSEDSIGNAL */
  logic        word_valid;
  /* verilator lint_on UNUSEDSIGNAL */
  logic [15:0] word_slow;

  // retimed to clk_hw, so that no path runs from the later word clock
  // into the word register within one clk_hw cycle
  always_ff @(posedge clk_hw or negedge rst_hw_n)
    if (!rst_hw_n) begin
      swap_hw <= 1'b0;
      half_hw <= 1'b0;
    end else begin
      swap_hw <= swap;
      half_hw <= half;
    end

  rx_word rx_word (
    .clk_hw        (clk_hw),
    .rst_n         (rst_hw_n),
    .tree_q        (tree_q),
    .swap          (swap_hw),
    .half          (half_hw),
    .word          (word),
    .word_clk      (word_clk),
    .word_clk_root (word_clk_root),
    .word_valid    (word_valid)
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

  sync_handshake #(.WIDTH(8), .RESET_VALUE(8'h7F)) override_sync (
    .clk_source   (clk_cfg),
    .rst_source_n (rst_cfg_n),
    .data_in      ({override_enable, override_code}),
    .clk_dest     (clk_word),
    .rst_dest_n   (rst_hw_n),
    .data_out     ({word_override_enable, word_override_code})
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
      if (deskew_start) begin
        phase <= PHASE_DESKEW;
      end else if (phase == PHASE_DESKEW && deskew_done) begin
        phase       <= PHASE_ALIGN;
        align_start <= 1'b1;
      end else if (phase == PHASE_ALIGN && aligned && !align_start) begin
        phase <= PHASE_UP;
      end
    end

  assign lane_up = phase == PHASE_UP;

  // word clock: deskew, alignment and the PRBS checker
  logic [15:0] hits;
  logic        found;
  logic [1:0]  slips;
  logic [6:0]  dly_target;
  logic [6:0]  run_low;
  logic [6:0]  run_high;
  logic [15:0] deskew_time;
  logic [7:0]  align_time;
  logic [15:0] errors;

  rotation_match rotation_match (
    .clk_word (clk_word),
    .rst_n    (rst_hw_n),
    .word     (word_slow),
    .hits     (hits),
    .found    (found)
  );

  deskew deskew (
    .clk_word        (clk_word),
    .rst_n           (rst_hw_n),
    .start           (deskew_start),
    .word            (word_slow),
    .found           (found),
    .override_enable (word_override_enable),
    .override_code   (word_override_code),
    .dly             (dly),
    .target          (dly_target),
    .done            (deskew_done),
    .run_low         (run_low),
    .run_high        (run_high),
    .deskew_time     (deskew_time)
  );

  dly_limiter dly_limiter (
    .clk_word (clk_word),
    .rst_n    (rst_hw_n),
    .target   (dly_target),
    .dly      (dly)
  );

  align align (
    .clk_word   (clk_word),
    .rst_n      (rst_hw_n),
    .start      (align_start),
    .stop       (deskew_start),
    .hits       (hits),
    .swap       (swap),
    .half       (half),
    .skp        (skp),
    .slips      (slips),
    .aligned    (aligned),
    .align_time (align_time)
  );

  prbs_checker prbs_checker (
    .clk_word (clk_word),
    .rst_n    (rst_hw_n),
    .enable   (lane_up),
    .clear    (clear_word),
    .word     (word_slow),
    .errors   (errors)
  );

  // word clock to clk_cfg
  sync_level train_ack_sync (
    .clk   (clk_cfg),
    .rst_n (rst_cfg_n),
    .d     (epoch),
    .q     (train_ack)
  );

  sync_handshake #(.WIDTH(68), .RESET_VALUE({3'b000, 7'd127, 58'd0})) status_sync (
    .clk_source   (clk_word),
    .rst_source_n (rst_hw_n),
    .data_in      ({epoch, phase, dly, slips, swap, half, run_low, run_high,
                    deskew_time, align_time, errors}),
    .clk_dest     (clk_cfg),
    .rst_dest_n   (rst_cfg_n),
    .data_out     ({cfg_epoch, cfg_phase, cfg_dly, cfg_slips, cfg_swap, cfg_half,
                    cfg_run_low, cfg_run_high, cfg_deskew_time, cfg_align_time, cfg_errors})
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

  tx_pattern tx_pattern (
    .clk_tx  (clk_tx),
    .rst_n   (rst_tx_n),
    .pattern (tx_pattern_select),
    .tx_word (tx_word)
  );

`ifndef SYNTHESIS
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
