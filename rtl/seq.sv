`default_nettype none

module seq #(
  // 40 us and 2 us of clk_cfg at 100 MHz
  parameter int DESKEW_TIMEOUT = 4000,
  parameter int ALIGN_TIMEOUT  = 200
) (
  input  logic        clk_cfg,
  input  logic        rst_n,
  input  logic        clock_present,
  input  logic        clock_absent,
  input  logic        clock_lost,
  input  logic        train,
  input  logic        train_ack,
  input  logic        hw_epoch,
  input  logic [1:0]  hw_phase,
  input  logic        timer_enable,
  input  logic [15:0] timer_period,
  output logic        train_toggle,
  output logic        up,
  output logic        fail,
  output logic        retrain_due,
  output logic        deskew_timeout_seen,
  output logic        align_timeout_seen,
  output logic        clear_lost,
  output logic        lost,
  output logic [2:0]  state,
  output logic [15:0] retries
);

  import robslip_pkg::*;

  localparam int TIMER_BITS = $clog2(DESKEW_TIMEOUT + 1);

  localparam logic [2:0] RESET      = 3'd0;
  localparam logic [2:0] WAIT_CLOCK = 3'd1;
  localparam logic [2:0] DESKEW     = 3'd2;
  localparam logic [2:0] ALIGN      = 3'd3;
  localparam logic [2:0] UP         = 3'd4;
  localparam logic [2:0] DOWN       = 3'd5;

  logic [TIMER_BITS-1:0] timer;
  logic                  pending;
  logic                  current;
  logic                  deskew_expired;
  logic                  align_expired;

  // a toggle not yet taken on the word clock is not repeated, because a
  // second toggle would cancel it. Status from before the last toggle is
  // ignored.
  assign pending        = train_ack != train_toggle;
  assign current        = hw_epoch == train_toggle;
  assign deskew_expired = timer >= TIMER_BITS'(DESKEW_TIMEOUT);
  assign align_expired  = timer >= TIMER_BITS'(ALIGN_TIMEOUT);

  // clock-lost flag. clock_lost still shows an old loss for three cycles
  // after the raw flop is cleared, the time of its synchroniser, so it is
  // ignored for that long.
  logic [1:0] lost_blank;
  logic       lost_seen;
  logic       restart;

  assign lost_seen = clock_lost && lost_blank == 2'd0;

  always_ff @(posedge clk_cfg or negedge rst_n)
    if (!rst_n) begin
      lost_blank <= 2'd3;
      lost       <= 1'b0;
    end else begin
      if (restart) begin
        lost_blank <= 2'd3;
        lost       <= 1'b0;
      end else begin
        if (lost_blank != 2'd0)
          lost_blank <= lost_blank - 2'd1;
        if (lost_seen)
          lost <= 1'b1;
      end
    end

  assign clear_lost = restart || state == RESET;

  // retrain-due timer, units of 1024 cycles
  logic [9:0]  prescale;
  logic [15:0] periods;
  logic        timer_running;

  assign timer_running = state == UP && timer_enable && timer_period != 16'd0;

  always_ff @(posedge clk_cfg or negedge rst_n)
    if (!rst_n) begin
      prescale    <= '0;
      periods     <= '0;
      retrain_due <= 1'b0;
    end else begin
      if (train)
        retrain_due <= 1'b0;
      if (!timer_running) begin
        prescale <= '0;
        periods  <= '0;
      end else begin
        prescale <= prescale + 10'd1;
        if (prescale == 10'h3FF) begin
          if (periods + 16'd1 >= timer_period) begin
            periods     <= '0;
            retrain_due <= 1'b1;
          end else begin
            periods <= periods + 16'd1;
          end
        end
      end
    end

  // sequence
  always_ff @(posedge clk_cfg or negedge rst_n)
    if (!rst_n) begin
      state               <= RESET;
      train_toggle        <= 1'b0;
      timer               <= '0;
      up                  <= 1'b0;
      fail                <= 1'b0;
      deskew_timeout_seen <= 1'b0;
      align_timeout_seen  <= 1'b0;
      retries             <= '0;
      restart             <= 1'b0;
    end else begin
      restart <= 1'b0;
      if (!deskew_expired)
        timer <= timer + 1'b1;

      if (train) begin
        deskew_timeout_seen <= 1'b0;
        align_timeout_seen  <= 1'b0;
      end

      case (state)
        RESET:
          state <= WAIT_CLOCK;

        WAIT_CLOCK:
          if (clock_present) begin
            if (!pending)
              train_toggle <= !train_toggle;
            restart <= 1'b1;
            timer <= '0;
            state <= DESKEW;
          end else if (clock_absent) begin
            fail <= 1'b1;
          end

        DESKEW, ALIGN:
          if (clock_absent) begin
            fail  <= 1'b1;
            state <= WAIT_CLOCK;
          end else if (train) begin
            if (!pending)
              train_toggle <= !train_toggle;
            restart <= 1'b1;
            timer <= '0;
            state <= DESKEW;
          end else if (lost_seen) begin
            if (!pending)
              train_toggle <= !train_toggle;
            restart <= 1'b1;
            timer   <= '0;
            state   <= DESKEW;
          end else if (current && hw_phase == PHASE_UP) begin
            fail  <= 1'b0;
            up    <= 1'b1;
            state <= UP;
          end else if (current && hw_phase == PHASE_ALIGN && state == DESKEW) begin
            timer <= '0;
            state <= ALIGN;
          end else if (state == DESKEW ? deskew_expired : align_expired) begin
            // retry from deskew
            if (state == DESKEW)
              deskew_timeout_seen <= 1'b1;
            else
              align_timeout_seen <= 1'b1;
            if (retries != 16'hFFFF)
              retries <= retries + 16'd1;
            if (!pending)
              train_toggle <= !train_toggle;
            restart <= 1'b1;
            fail  <= 1'b1;
            timer <= '0;
            state <= DESKEW;
          end

        UP:
          if (clock_absent) begin
            fail  <= 1'b1;
            up    <= 1'b0;
            state <= WAIT_CLOCK;
          end else if (train) begin
            if (!pending)
              train_toggle <= !train_toggle;
            restart <= 1'b1;
            timer <= '0;
            up    <= 1'b0;
            state <= DESKEW;
          end else if (lost_seen) begin
            fail  <= 1'b1;
            up    <= 1'b0;
            state <= DOWN;
          end

        // down after a clock loss, until the host retrains
        DOWN:
          if (clock_absent) begin
            state <= WAIT_CLOCK;
          end else if (train) begin
            if (!pending)
              train_toggle <= !train_toggle;
            restart <= 1'b1;
            timer   <= '0;
            state   <= DESKEW;
          end

        default:
          state <= RESET;
      endcase
    end

endmodule
