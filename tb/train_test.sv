`timescale 1ns / 1ps

module train_test #(
  parameter int LANES = 8
);

  import robslip_pkg::*;

  logic                clk_hw = 1'b0;
  logic                clk_cfg = 1'b0;
  logic                clk_tx = 1'b0;
  logic                rst_n = 1'b1;
  logic [LANES*8-1:0]  tree_q = '0;
  logic                cfg_write = 1'b0;
  logic [3:0]          cfg_addr = '0;
  logic [15:0]         cfg_wdata = '0;
  logic                present = 1'b1;

  logic [15:0]         rdata;
  logic [LANES*16-1:0] tx_word;
  logic                skp;
  logic [6:0]          dly;
  logic [7:0]          en;
  logic [LANES*16-1:0] word;
  logic                word_clk;
  logic                up;
  logic                fail;

  robslip_logic #(.LANES(LANES)) dut (.*);

  int failures = 0;
  int cases = 0;

  task automatic expect_true(input logic condition, input string what);
    if (condition !== 1'b1) begin
      failures++;
      $display("FAIL %s", what);
    end
  endtask

  // clocks
  logic hw_running = 1'b1;

  always #2.0 if (hw_running) clk_hw = !clk_hw;
  always #5.0 clk_cfg = !clk_cfg;
  always #4.0 clk_tx = !clk_tx;

  // far die: bit n of the stream
  localparam int TRAINING = 0;
  localparam int PRBS = 1;

  int source = TRAINING;
  logic [126:0] prbs_period;

  function automatic logic source_bit(input longint n);
    if (source == TRAINING)
      return TRAINING_WORD[((n % 16) + 16) % 16];
    return prbs_period[((n % 127) + 127) % 127];
  endfunction

  // ideal lanes: q_j of a tree word holds stream bit position + j + offset,
  // plus one bit for every codes_per_ui codes of dly. A code whose sampling
  // phase lies outside low..high of the UI gives random bits. Each lane can
  // be moved by whole bits (skew) and by codes (phase), have its window
  // narrowed, flip bits at a rate in parts per million, or send nothing.
  int     lane_skew[8];
  int     lane_phase[8];
  int     lane_cut[8];
  int     lane_error_ppm[8];
  logic   lane_dead[8];
  int     flip_lane = 0;
  int     codes_per_ui = 42;
  int     eye_low = 7;
  int     eye_high = 35;
  int     eye_phase = 0;
  int     offset = 0;
  longint position = 0;
  longint flip_at = -1;
  logic   skp_seen = 1'b0;
  int     skip_countdown = 0;
  int     seed = 5;

  function automatic logic in_eye(input int lane, input int code);
    int where = (code + eye_phase + lane_phase[lane]) % codes_per_ui;
    return where >= eye_low + lane_cut[lane] && where <= eye_high - lane_cut[lane];
  endfunction

  task automatic clear_lanes();
    for (int lane = 0; lane < 8; lane++) begin
      lane_skew[lane]      = 0;
      lane_phase[lane]     = 0;
      lane_cut[lane]       = 0;
      lane_error_ppm[lane] = 0;
      lane_dead[lane]      = 1'b0;
    end
    flip_lane = 0;
  endtask

  always @(negedge clk_hw) begin
    longint n;
    logic [7:0] q;
    if (skip_countdown > 0) begin
      skip_countdown--;
      if (skip_countdown == 0) begin
        position += 2;
        skp_seen = !skp_seen;
      end
    end else if (skp !== skp_seen) begin
      skip_countdown = 2;
    end
    for (int lane = 0; lane < LANES; lane++) begin
      for (int j = 0; j < 8; j++) begin
        n = position + j + offset + lane_skew[lane] + (int'(dly) + eye_phase + lane_phase[lane]) / codes_per_ui;
        q[j] = in_eye(lane, int'(dly)) && !lane_dead[lane] ? source_bit(n) : 1'($urandom);
        if (n == flip_at && lane == flip_lane)
          q[j] = !q[j];
        if (lane_error_ppm[lane] > 0 && $urandom % 1000000 < lane_error_ppm[lane])
          q[j] = !q[j];
      end
      tree_q[lane*8 +: 8] <= q;
    end
    position += 8;
  end

  // dly never falls by more than one code in two clk_hw cycles
  int dly_faults = 0;
  logic [6:0] dly_last = 7'd127;
  logic dly_fell = 1'b0;

  always @(posedge clk_hw) begin
    if (rst_n && (dly < dly_last) && (dly_last - dly > 1 || dly_fell))
      dly_faults++;
    dly_fell = dly < dly_last;
    dly_last = dly;
  end

  // the slip selects and half_hw load only on the clk_hw edge that raises
  // word_clk
  logic [LANES*3-1:0] selects;
  logic [LANES*3-1:0] selects_last;
  logic               half_last = 1'b0;
  logic               word_clk_last = 1'b0;
  int                 slip_loads = 0;
  int                 load_faults = 0;

  for (genvar lane = 0; lane < LANES; lane++) begin : lane_selects
    assign selects[lane*3 +: 3] = dut.slip_select.lanes[lane].select;
  end

  initial selects_last = {LANES{3'b001}};

  // reset changes them at once
  always @(negedge dut.rst_hw_n) begin
    #0.1;
    selects_last = selects;
    half_last    = dut.half_hw;
  end

  always @(posedge clk_hw) begin
    #0.5;
    if (selects != selects_last || dut.half_hw != half_last) begin
      slip_loads++;
      if (!(word_clk && !word_clk_last)) begin
        load_faults++;
        $display("FAIL slip or half loaded at %0t without a word_clk rise", $time);
      end
    end
    selects_last  = selects;
    half_last     = dut.half_hw;
    word_clk_last = word_clk;
  end

  // register port
  task automatic write(input logic [3:0] address, input logic [15:0] data);
    @(negedge clk_cfg);
    cfg_write = 1'b1;
    cfg_addr  = address;
    cfg_wdata = data;
    @(negedge clk_cfg);
    cfg_write = 1'b0;
  endtask

  task automatic read(input logic [3:0] address, output logic [15:0] data);
    @(negedge clk_cfg);
    cfg_addr = address;
    @(negedge clk_cfg);
    data = rdata;
  endtask

  function automatic logic [15:0] rotated(input logic [15:0] value, input int r);
    logic [15:0] result;
    for (int i = 0; i < 16; i++)
      result[i] = value[(i + r) % 16];
    return result;
  endfunction

  function automatic int rotation_of(input logic [15:0] value);
    for (int r = 0; r < 16; r++)
      if (value == rotated(TRAINING_WORD, r))
        return r;
    return -1;
  endfunction

  // rotation r seen when align starts
  int first_rotation;

  always @(posedge clk_hw)
    if (dut.align_start) begin
      do @(posedge clk_hw); while (!dut.word_valid);
      first_rotation = rotation_of(word[15:0]);
    end

  task automatic reset_lane();
    rst_n = 1'b0;
    skp_seen = 1'b0;
    skip_countdown = 0;
    position = 0;
    flip_at = -1;
    #50 rst_n = 1'b1;
    // writes are lost until the clk_cfg reset synchroniser releases
    repeat (3) @(posedge clk_cfg);
  endtask

  // every lane that trained (status 0) holds the training word
  function automatic logic lanes_trained(input logic [15:0] lane_status);
    for (int lane = 0; lane < LANES; lane++)
      if (lane_status[lane*2 +: 2] == 2'd0 && word[lane*16 +: 16] != TRAINING_WORD)
        return 1'b0;
    return 1'b1;
  endfunction

  task automatic wait_up(input int limit_us, output logic reached);
    for (int cycle = 0; cycle < limit_us * 100 && !up; cycle++)
      @(posedge clk_cfg);
    reached = up;
  endtask

  task automatic run_case(input string name, input int per_ui, input int low, input int high,
                          input int phase, input int start_offset, input int centre,
                          input int training_after_ns);
    logic        reached;
    logic [15:0] codes;
    logic [15:0] align_time;
    logic [15:0] deskew_time;
    logic [15:0] run;
    logic [15:0] lane_status;
    int          expected_swap;
    int          expected_slips;
    int          expected_half;
    int          remaining;

    cases++;
    codes_per_ui = per_ui;
    eye_low      = low;
    eye_high     = high;
    eye_phase    = phase;
    offset       = start_offset;
    source       = training_after_ns > 0 ? PRBS : TRAINING;
    first_rotation = -1;
    reset_lane();
    if (training_after_ns > 0)
      fork
        #(training_after_ns * 1.0) source = TRAINING;
      join_none

    wait_up(60, reached);
    read(4'd2, codes);
    read(4'd8, run);
    read(4'd9, deskew_time);
    read(4'd10, align_time);
    read(4'd11, lane_status);
    do @(posedge clk_hw); while (!dut.word_valid);
    do @(posedge clk_hw); while (!dut.word_valid);

    expected_swap  = first_rotation & 1;
    remaining      = (16 - first_rotation + expected_swap) % 16;
    expected_slips = (remaining / 2) % 4;
    expected_half  = remaining / 8;

    $display("case %-22s up %0d  dly %3d  run %3d..%3d  r %2d  swap %0d slips %0d half %0d  deskew %4d  align %2d word clocks",
             name, reached, codes[6:0], run[6:0], run[14:8], first_rotation, codes[9], codes[8:7],
             codes[10], deskew_time, align_time);
    expect_true(reached, {name, ": up"});
    expect_true(lane_status == 16'd0 && lanes_trained(lane_status),
                {name, ": every lane in and holding the training word"});
    expect_true(codes[6:0] >= centre - 1 && codes[6:0] <= centre + 1, {name, ": dly at the run centre"});
    expect_true(align_time <= 17, {name, ": alignment within 17 word clocks"});
    expect_true(first_rotation >= 0, {name, ": rotation seen at align start"});
    expect_true(codes[9] == expected_swap && codes[8:7] == expected_slips && codes[10] == expected_half,
                {name, ": swap, slips and half as documented"});
    expect_true(!fail, {name, ": fail clear"});
    if (training_after_ns > 0)
      expect_true(deskew_time > 2 * 128 * 9, {name, ": three sweeps"});
  endtask

  // lanes apart: expected slips from the rotation of lane 0 at align start
  // and each lane's skew, by trying every even shared move
  function automatic logic [15:0] expected_slips(input int rotation, input logic [15:0] lane_status);
    logic [15:0] best = 16'hFFFF;
    int          best_least = 99;
    for (int move = 0; move < 16; move += 2) begin
      logic [15:0] slips_here = '0;
      logic        fits = 1'b1;
      int          least = 99;
      for (int lane = 0; lane < LANES; lane++)
        if (lane_status[lane*2 +: 2] == 2'd0) begin
          int slip = ((move + rotation + lane_skew[lane]) % 16 + 16) % 16;
          if (slip > 2)
            fits = 1'b0;
          slips_here[lane*2 +: 2] = 2'(slip);
          if (slip < least)
            least = slip;
        end
      if (fits && least < best_least) begin
        best       = slips_here;
        best_least = least;
      end
    end
    return best;
  endfunction

  task automatic lane_case(input string name, input int start_offset, input int centre,
                           input logic [15:0] expected_status, input int sweeps,
                           input int low = 7, input int high = 35, input int phase = 0,
                           input logic [15:0] other_status = 16'hFFFF, input int other_sweeps = 0);
    logic        reached;
    logic [15:0] codes;
    logic [15:0] lane_status;
    logic [15:0] lane_slips;
    logic [15:0] deskew_time;
    logic [15:0] align_time;
    logic [15:0] wanted;
    logic        other;
    logic        sweeps_seen;

    cases++;
    codes_per_ui   = 42;
    eye_low        = low;
    eye_high       = high;
    eye_phase      = phase;
    offset         = start_offset;
    source         = TRAINING;
    first_rotation = -1;
    reset_lane();
    wait_up(60, reached);
    read(4'd2, codes);
    read(4'd9, deskew_time);
    read(4'd10, align_time);
    read(4'd11, lane_status);
    read(4'd12, lane_slips);
    do @(posedge clk_hw); while (!dut.word_valid);
    do @(posedge clk_hw); while (!dut.word_valid);

    // a case may allow a second judgement with its own count of sweeps
    other       = other_sweeps > 0 && lane_status == other_status;
    if (other)
      sweeps_seen = deskew_time > (other_sweeps - 1) * 128 * 9 && deskew_time < (other_sweeps + 1) * 128 * 9;
    else
      sweeps_seen = deskew_time > (sweeps - 1) * 128 * 9 && deskew_time < (sweeps + 1) * 128 * 9;
    wanted = expected_slips(first_rotation, other ? other_status : expected_status);
    $display("case %-22s up %0d  dly %3d  r %2d  lanes %h  slips %h  deskew %4d  align %2d word clocks",
             name, reached, codes[6:0], first_rotation, lane_status, lane_slips, deskew_time, align_time);
    expect_true(reached && !fail, {name, ": up"});
    expect_true(lane_status == expected_status || other, $sformatf("%s: lane status %h", name, lane_status));
    expect_true(lanes_trained(lane_status), {name, ": every lane in holds the training word"});
    for (int lane = 0; lane < LANES; lane++)
      if (lane_status[lane*2 +: 2] == 2'd0)
        expect_true(lane_slips[lane*2 +: 2] == wanted[lane*2 +: 2],
                    $sformatf("%s: lane %0d slip %0d, expected %0d", name, lane,
                              lane_slips[lane*2 +: 2], wanted[lane*2 +: 2]));
    expect_true(codes[9] == (lane_slips[1:0] != 2'd0) && codes[11] == lane_slips[1],
                {name, ": lane 0 slip in the codes register"});
    expect_true(codes[6:0] >= centre - 1 && codes[6:0] <= centre + 1, {name, ": dly at the run centre"});
    expect_true(align_time <= 17, {name, ": alignment within 17 word clocks"});
    expect_true(sweeps_seen, $sformatf("%s: %0d sweeps", name, other ? other_sweeps : sweeps));
  endtask

  // the last sweep's mask, 16 codes a read, with lane 6 dead and every
  // other lane passing 7 to 35, 49 to 77 and 91 to 119, and lane 6's fails
  // inside those runs less 2 codes at each end
  task automatic check_mask();
    logic [15:0] low_codes;
    logic [15:0] middle_codes;
    logic [15:0] high_codes;
    logic [15:0] dead_select;
    logic [15:0] clean_select;

    cases++;
    write(4'd13, 16'h0000);
    repeat (30) @(posedge clk_cfg);
    read(4'd15, low_codes);
    read(4'd13, clean_select);
    write(4'd13, 16'h0010);
    repeat (30) @(posedge clk_cfg);
    read(4'd15, middle_codes);
    write(4'd13, 16'h0026);
    repeat (30) @(posedge clk_cfg);
    read(4'd15, high_codes);
    read(4'd13, dead_select);
    write(4'd13, 16'h0000);
    $display("case %-22s codes 0-15 %h, 16-31 %h, 32-47 %h, lane 0 fails %0d, lane 6 fails %0d", "mask",
             low_codes, middle_codes, high_codes, clean_select[15:8], dead_select[15:8]);
    expect_true(low_codes == 16'hFF80 && middle_codes == 16'hFFFF && high_codes == 16'h000F,
                "mask: codes 7 to 35 pass");
    expect_true(clean_select[15:8] == 8'd0 && dead_select[15:8] == 8'd75,
                "mask: lane 0 no fails, lane 6 75 fails inside the runs");
  endtask

  // pattern checks
  task automatic check_training_word();
    int ones = 0;
    int run_counts[17];
    int length;
    int nearest = 16;

    for (int i = 0; i < 16; i++)
      ones += TRAINING_WORD[i];
    for (int a = 0; a < 16; a++)
      for (int b = a + 1; b < 16; b++)
        if ($countones(rotated(TRAINING_WORD, a) ^ rotated(TRAINING_WORD, b)) < nearest)
          nearest = $countones(rotated(TRAINING_WORD, a) ^ rotated(TRAINING_WORD, b));

    // cyclic runs, each counted at its first bit
    foreach (run_counts[i])
      run_counts[i] = 0;
    for (int start = 0; start < 16; start++)
      if (TRAINING_WORD[start] != TRAINING_WORD[(start + 15) % 16]) begin
        length = 1;
        while (TRAINING_WORD[(start + length) % 16] == TRAINING_WORD[start] && length < 16)
          length++;
        run_counts[length]++;
      end

    cases++;
    expect_true(ones == 8, "training word: eight ones");
    expect_true(nearest >= 8, $sformatf("training word: rotations at least 8 bits apart (%0d)", nearest));
    expect_true(run_counts[1] > 0 && run_counts[2] > 0 && run_counts[3] > 0 && run_counts[4] > 0,
                "training word: runs of 1, 2, 3 and 4 bits");
    for (int l = 5; l <= 16; l++)
      expect_true(run_counts[l] == 0, "training word: no run longer than 4");
  endtask

  // lane k sends lane 0's sequence k words on
  task automatic check_transmit();
    logic [15:0] expected[28];
    logic [6:0]  state = 7'h7F;
    logic        next_bit;
    logic        all_training;

    cases++;
    reset_lane();
    for (int w = 0; w < 28; w++)
      for (int i = 0; i < 16; i++) begin
        next_bit       = state[6] ^ state[5];
        state          = {state[5:0], next_bit};
        expected[w][i] = next_bit;
      end
    expect_true(expected[0] == 16'b0011000001000000, "tx_word: first PRBS7 word 0000001000001100");

    @(posedge clk_tx);
    #1 expect_true(tx_word == {LANES{TRAINING_WORD}}, "tx_word: training word from reset");
    write(4'd0, 16'h0002);
    for (int wait_cycles = 0; wait_cycles < 100 && tx_word[15:0] == TRAINING_WORD; wait_cycles++) begin
      @(posedge clk_tx);
      #1;
    end
    for (int w = 0; w < 20; w++) begin
      for (int lane = 0; lane < LANES; lane++)
        expect_true(tx_word[lane*16 +: 16] == expected[w + lane],
                    $sformatf("tx_word: PRBS7 word %0d of lane %0d", w, lane));
      @(posedge clk_tx);
      #1;
    end
    write(4'd0, 16'h0004);
    repeat (8) @(posedge clk_tx);
    #1 expect_true(tx_word == '0, "tx_word: zeros");
    write(4'd0, 16'h0000);
  endtask

  task automatic check_prbs_errors();
    logic [15:0] errors;
    logic        reached;

    cases++;
    codes_per_ui = 42;
    eye_low      = 7;
    eye_high     = 35;
    eye_phase    = 0;
    offset       = 3;
    source       = TRAINING;
    reset_lane();
    wait_up(60, reached);
    source = PRBS;
    repeat (10) @(posedge clk_hw);
    write(4'd0, 16'h0020);
    repeat (100) @(posedge clk_hw);
    read(4'd3, errors);
    expect_true(reached && errors == 0, $sformatf("prbs: no errors on a clean stream (%0d)", errors));
    flip_at = position + 400;
    repeat (200) @(posedge clk_hw);
    read(4'd3, errors);
    $display("case %-22s errors after one flipped bit %0d", "prbs", errors);
    expect_true(errors == 3, "prbs: one flipped bit counts three errors");

    // the last lane's own count, through the lane select
    if (LANES > 1) begin
      logic [15:0] lane_errors;
      flip_lane = LANES - 1;
      flip_at   = position + 400;
      repeat (200) @(posedge clk_hw);
      write(4'd13, 16'(LANES - 1));
      repeat (30) @(posedge clk_cfg);
      read(4'd14, lane_errors);
      read(4'd3, errors);
      $display("case %-22s lane %0d errors %0d, lane 0 errors %0d", "prbs", LANES - 1, lane_errors, errors);
      expect_true(lane_errors == 3 && errors == 3, "prbs: each lane counts its own errors");
      write(4'd13, 16'd0);
      flip_lane = 0;
    end
  endtask

  task automatic check_override();
    logic        reached;
    logic [15:0] deskew_time;

    cases++;
    codes_per_ui = 42;
    eye_low      = 7;
    eye_high     = 35;
    eye_phase    = 0;
    offset       = 0;
    source       = TRAINING;
    reset_lane();
    wait_up(60, reached);

    // a live override passes the limiter, so 30 to 8 takes at least 22 word clocks
    write(4'd6, 16'd30);
    write(4'd0, 16'h0010);
    #100 expect_true(dly == 7'd30, "override: increase at once");
    write(4'd6, 16'd8);
    #100 expect_true(dly > 7'd8, "override: decrease limited");
    #300 expect_true(dly == 7'd8, "override: code reached");

    // training with the override skips the sweeps
    write(4'd6, 16'd30);
    write(4'd0, 16'h0011);
    #100;
    wait_up(10, reached);
    read(4'd9, deskew_time);
    $display("case %-22s dly %0d deskew %0d word clocks", "override", dly, deskew_time);
    expect_true(reached && dly == 7'd30 && deskew_time < 10, "override: trains at the override code");

    // Train and override in one write, the override arriving after the
    // train. dly falls from 127 one code a word clock, with no sweep.
    write(4'd0, 16'h0000);
    #500;
    write(4'd6, 16'd25);
    write(4'd0, 16'h0011);
    #100;
    wait_up(10, reached);
    read(4'd9, deskew_time);
    expect_true(reached && dly == 7'd25 && deskew_time >= 102 && deskew_time < 120,
                $sformatf("override: set with the train bit (dly %0d, %0d word clocks)", dly, deskew_time));
    write(4'd0, 16'h0000);
  endtask

  task automatic check_registers();
    logic [15:0] value;
    logic [15:0] retries;
    logic [15:0] status;
    logic        reached;

    cases++;
    codes_per_ui = 42;
    eye_low      = 7;
    eye_high     = 35;
    eye_phase    = 0;
    offset       = 4;
    source       = TRAINING;
    reset_lane();
    expect_true(en == 8'b0011_1111, "registers: driver legs from reset");
    write(4'd5, 16'h00A5);
    read(4'd5, value);
    expect_true(en == 8'hA5 && value == 16'h00A5, "registers: driver legs written");
    write(4'd7, 16'd1);
    read(4'd7, value);
    expect_true(value == 16'd1, "registers: timer period");
    read(4'd11, value);
    expect_true(value == 16'd0, "registers: lane status 0 from reset");
    write(4'd13, 16'h0053);
    read(4'd13, value);
    expect_true(value == 16'h0053, "registers: lane select");
    write(4'd13, 16'h0000);
    wait_up(60, reached);
    read(4'd4, retries);

    // the timer only flags a retraining
    write(4'd0, 16'h0008);
    read(4'd0, value);
    expect_true(value == 16'h0008, "registers: control reads back, train reads 0");
    #11000;
    read(4'd1, status);
    read(4'd4, value);
    $display("case %-22s status %h after one timer period", "timer", status);
    expect_true(status[3] && up && value == retries, "timer: retrain due, lane still up");
    write(4'd0, 16'h0009);
    read(4'd1, status);
    expect_true(!status[3] && !up, "timer: a train write clears retrain due");
    wait_up(60, reached);
    expect_true(reached, "timer: retrained by the write");
    write(4'd0, 16'h0000);
  endtask

  task automatic check_no_training();
    logic [15:0] status;
    logic [15:0] retries;

    cases++;
    codes_per_ui = 42;
    eye_low      = 7;
    eye_high     = 35;
    eye_phase    = 0;
    source       = PRBS;
    reset_lane();
    #90000;
    read(4'd1, status);
    read(4'd4, retries);
    $display("case %-22s status %h retries %0d", "no training word", status, retries);
    expect_true(!up && fail, "no training word: fail, not up");
    expect_true(status[4] && retries >= 2, "no training word: deskew time-outs counted");
    expect_true(status[8:6] == 3'd2, "no training word: retrying deskew");
  endtask

  task automatic check_clock_loss();
    logic [15:0] status;
    logic        reached;

    cases++;
    codes_per_ui = 42;
    eye_low      = 7;
    eye_high     = 35;
    eye_phase    = 0;
    source       = TRAINING;
    reset_lane();
    #5000 hw_running = 1'b0;
    #2000;
    read(4'd1, status);
    $display("case %-22s status %h with clk_hw stopped", "clock loss", status);
    expect_true(fail && !status[2] && status[8:6] == 3'd1, "clock loss: fail, clock absent, waiting");
    hw_running = 1'b1;
    wait_up(60, reached);
    read(4'd1, status);
    expect_true(reached && up && !fail && status[2], "clock loss: trains again once the clock returns");

    // absent from reset
    hw_running = 1'b0;
    reset_lane();
    #3000;
    read(4'd1, status);
    expect_true(fail && !status[2] && !up, "clock absent from reset: fail");
    hw_running = 1'b1;
    wait_up(60, reached);
    expect_true(reached, "clock absent from reset: trains once it starts");
  endtask

  // present low for 4 ns, shorter than a clk_cfg cycle, as after a stop
  // just longer than its fall time: while up it drops up until a train
  // write, and during deskew it restarts deskew
  task automatic check_present_loss();
    logic [15:0] status;
    logic [15:0] retries;
    logic        reached;
    time         pulse_at;
    time         up_at;

    cases++;
    codes_per_ui = 42;
    eye_low      = 7;
    eye_high     = 35;
    eye_phase    = 0;
    offset       = 6;
    source       = TRAINING;
    reset_lane();
    wait_up(60, reached);
    read(4'd1, status);
    expect_true(reached && !status[9], "clock lost while up: up, flag clear before");
    #3.3 present = 1'b0;
    #4.0 present = 1'b1;
    repeat (10) @(posedge clk_cfg);
    read(4'd1, status);
    $display("case %-22s status %h after a 4 ns loss", "clock lost while up", status);
    expect_true(!up && fail && status[9] && status[8:6] == 3'd5, "clock lost while up: down, fail, flag set");
    #2000;
    read(4'd1, status);
    expect_true(!up && status[9], "clock lost while up: stays down until a train write");
    write(4'd0, 16'h0001);
    repeat (10) @(posedge clk_cfg);
    read(4'd1, status);
    expect_true(!status[9], "clock lost while up: flag cleared when deskew starts");
    wait_up(60, reached);
    read(4'd1, status);
    expect_true(reached && !fail && !status[9], "clock lost while up: retrained by the write");

    cases++;
    reset_lane();
    #5000;
    read(4'd1, status);
    expect_true(status[8:6] == 3'd2, "clock lost in deskew: deskewing");
    #1.7 present = 1'b0;
    #4.0 present = 1'b1;
    pulse_at = $time;
    wait_up(60, reached);
    up_at = $time;
    read(4'd1, status);
    read(4'd4, retries);
    $display("case %-22s status %h retries %0d, up %0d ns after the loss", "clock lost in deskew", status,
             retries, up_at - pulse_at);
    expect_true(reached && !fail && !status[9] && retries == 0,
                "clock lost in deskew: up with no retry and the flag clear");
    expect_true(up_at - pulse_at > 2 * 128 * 9 * 8ns, "clock lost in deskew: deskew restarted");
  endtask

  // a hang fails
  initial begin
    #8ms;
    $fatal(1, "train_test did not finish");
  end

  initial begin
    void'($urandom(seed));
    clear_lanes();
    for (int i = 0; i < 127; i++) begin
      static logic [6:0] state = 7'h7F;
      prbs_period[i] = state[6] ^ state[5];
      state = {state[5:0], prbs_period[i]};
    end

    check_training_word();
    check_transmit();

    // equal runs at 42 codes a UI: the lowest complete run wins
    for (int r = 0; r < 16; r++)
      run_case($sformatf("offset %0d", r), 42, 7, 35, 0, r, 21, 0);
    run_case("run at code 0", 42, 7, 35, 10, 5, 53, 0);
    run_case("60 codes a UI", 60, 5, 55, 30, 9, 60, 0);
    run_case("28 codes a UI", 28, 3, 25, 0, 2, 14, 0);
    run_case("no complete run", 100, 5, 90, 20, 11, 35, 0);
    run_case("training mid-sweep", 42, 7, 35, 0, 6, 21, 7300);

    // eight lanes: one lane a UI late, then one a UI early, at every offset
    if (LANES > 1) begin
      lane_skew[3] = 1;
      for (int r = 0; r < 16; r++)
        lane_case($sformatf("lane 3 late, offset %0d", r), r, 21, 16'h0000, 2);
      clear_lanes();
      lane_skew[5] = -1;
      for (int r = 0; r < 16; r++)
        lane_case($sformatf("lane 5 early, offset %0d", r), r, 21, 16'h0000, 2);
      clear_lanes();

      // skew inside a run narrows the common run
      lane_phase[7] = 4;
      lane_case("lane 7 4 codes later", 3, 19, 16'h0000, 2);
      clear_lanes();

      // lanes left out: dead, narrow, bit errors
      lane_dead[6] = 1'b1;
      lane_case("lane 6 dead", 5, 21, 16'h3000, 3);
      check_mask();
      clear_lanes();
      lane_cut[4] = 5;
      lane_case("lane 4 narrow", 7, 21, 16'h0200, 3);
      clear_lanes();
      // it leaves as narrow after the first sweep when its flips cut its
      // own widest run, in three sweeps, or else for its fails inside the
      // first sweep's common run after the second, in four; which one
      // depends on where the random flips fall
      lane_error_ppm[2] = 1000;
      lane_case("lane 2 at 1e-3", 9, 21, 16'h0020, 3, 7, 35, 0, 16'h0010, 4);
      clear_lanes();

      // lanes two codes apart, whose runs repeat every UI: lane 0 passes 1
      // to 36 and 43 to 78, lane 5 0 to 34 and 41 to 76, so the common run
      // is 1 to 34; then the same near code 127, lane 0 passing 92 to 127
      // and lane 5 90 to 125, with common runs 8 to 41 and 92 to 125
      lane_phase[5] = 2;
      lane_case("lanes apart, low end", 2, 17, 16'h0000, 2, 6, 41, 5);
      lane_case("lanes apart, high end", 11, 24, 16'h0000, 2, 6, 41, 40);
      clear_lanes();
    end

    check_prbs_errors();
    check_override();
    check_registers();
    check_no_training();
    check_clock_loss();
    check_present_loss();

    cases++;
    $display("case %-22s %0d changes, %0d away from a word_clk rise", "slip and half loads", slip_loads,
             load_faults);
    failures += load_faults;
    expect_true(slip_loads > 0, "slip and half loads: some seen");

    cases++;
    expect_true(dly_faults == 0, $sformatf("dly decreases within one word clock: %0d", dly_faults));

    $display("cases = %0d", cases);
    $display("failures = %0d", failures);
    if (failures != 0)
      $fatal(1, "train_test failed");
    $finish(0);
  end

endmodule
