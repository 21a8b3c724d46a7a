`default_nettype none

module regs (
  input  logic        clk_cfg,
  input  logic        rst_n,
  input  logic        cfg_write,
  input  logic [3:0]  cfg_addr,
  input  logic [15:0] cfg_wdata,
  output logic [15:0] rdata,

  // read-only fields
  input  logic [15:0] status,
  input  logic [15:0] codes,
  input  logic [15:0] errors,
  input  logic [15:0] retries,
  input  logic [15:0] run,
  input  logic [15:0] deskew_time,
  input  logic [15:0] align_time,
  input  logic [15:0] lane_status,
  input  logic [15:0] lane_slips,
  input  logic [15:0] lane_errors,
  input  logic [15:0] mask,
  input  logic [7:0]  fails,

  // control
  output logic        train,
  output logic        clear_errors,
  output logic [1:0]  pattern,
  output logic        timer_enable,
  output logic        override_enable,
  output logic [7:0]  en,
  output logic [6:0]  override_code,
  output logic [15:0] timer_period,
  output logic [2:0]  select_lane,
  output logic [2:0]  select_group
);

  localparam logic [3:0] CONTROL     = 4'd0;
  localparam logic [3:0] STATUS      = 4'd1;
  localparam logic [3:0] CODES       = 4'd2;
  localparam logic [3:0] ERRORS      = 4'd3;
  localparam logic [3:0] RETRIES     = 4'd4;
  localparam logic [3:0] DRIVER      = 4'd5;
  localparam logic [3:0] DLY_SET     = 4'd6;
  localparam logic [3:0] TIMER       = 4'd7;
  localparam logic [3:0] RUN         = 4'd8;
  localparam logic [3:0] DESKEW_TIME = 4'd9;
  localparam logic [3:0] ALIGN_TIME  = 4'd10;
  localparam logic [3:0] LANE_STATUS = 4'd11;
  localparam logic [3:0] LANE_SLIPS  = 4'd12;
  localparam logic [3:0] LANE_SELECT = 4'd13;
  localparam logic [3:0] LANE_ERRORS = 4'd14;
  localparam logic [3:0] MASK        = 4'd15;

  // six legs, 50 ohm
  localparam logic [7:0] EN_RESET = 8'b0011_1111;

  logic        write;
  logic [3:0]  address;
  logic [15:0] data;
  logic        write_control;

  // the port is registered before any logic, so that the hold repair of
  // its inputs never lands in a long path
  always_ff @(posedge clk_cfg or negedge rst_n)
    if (!rst_n) begin
      write   <= 1'b0;
      address <= CONTROL;
      data    <= '0;
    end else begin
      write   <= cfg_write;
      address <= cfg_addr;
      data    <= cfg_wdata;
    end

  assign write_control = write && address == CONTROL;
  assign train         = write_control && data[0];
  assign clear_errors  = write_control && data[5];

  // writes
  always_ff @(posedge clk_cfg or negedge rst_n)
    if (!rst_n) begin
      pattern         <= 2'd0;
      timer_enable    <= 1'b0;
      override_enable <= 1'b0;
      en              <= EN_RESET;
      override_code   <= 7'd127;
      timer_period    <= '0;
      select_lane     <= '0;
      select_group    <= '0;
    end else if (write) begin
      case (address)
        CONTROL: begin
          pattern         <= data[2:1];
          timer_enable    <= data[3];
          override_enable <= data[4];
        end
        DRIVER:  en            <= data[7:0];
        DLY_SET: override_code <= data[6:0];
        TIMER:   timer_period  <= data;
        LANE_SELECT: begin
          select_lane  <= data[2:0];
          select_group <= data[6:4];
        end
        default: ;
      endcase
    end

  // reads from the registered address, so rdata still follows cfg_addr by
  // one cycle; train and clear read 0
  always_comb
    case (address)
      CONTROL:     rdata = {11'd0, override_enable, timer_enable, pattern, 1'b0};
      STATUS:      rdata = status;
      CODES:       rdata = codes;
      ERRORS:      rdata = errors;
      RETRIES:     rdata = retries;
      DRIVER:      rdata = {8'd0, en};
      DLY_SET:     rdata = {9'd0, override_code};
      TIMER:       rdata = timer_period;
      RUN:         rdata = run;
      DESKEW_TIME: rdata = deskew_time;
      ALIGN_TIME:  rdata = align_time;
      LANE_STATUS: rdata = lane_status;
      LANE_SLIPS:  rdata = lane_slips;
      LANE_SELECT: rdata = {fails, 1'b0, select_group, 1'b0, select_lane};
      LANE_ERRORS: rdata = lane_errors;
      MASK:        rdata = mask;
    endcase

endmodule
