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
  input  logic [15:0] pass_map,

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
  localparam logic [3:0] PASS_MAP    = 4'd15;

  // six legs, 50 ohm
  localparam logic [7:0] EN_RESET = 8'b0011_1111;

  logic write_control;

  assign write_control = cfg_write && cfg_addr == CONTROL;
  assign train         = write_control && cfg_wdata[0];
  assign clear_errors  = write_control && cfg_wdata[5];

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
    end else if (cfg_write) begin
      case (cfg_addr)
        CONTROL: begin
          pattern         <= cfg_wdata[2:1];
          timer_enable    <= cfg_wdata[3];
          override_enable <= cfg_wdata[4];
        end
        DRIVER:  en            <= cfg_wdata[7:0];
        DLY_SET: override_code <= cfg_wdata[6:0];
        TIMER:   timer_period  <= cfg_wdata;
        LANE_SELECT: begin
          select_lane  <= cfg_wdata[2:0];
          select_group <= cfg_wdata[6:4];
        end
        default: ;
      endcase
    end

  // reads; train and clear read 0
  always_ff @(posedge clk_cfg or negedge rst_n)
    if (!rst_n)
      rdata <= '0;
    else
      case (cfg_addr)
        CONTROL:     rdata <= {11'd0, override_enable, timer_enable, pattern, 1'b0};
        STATUS:      rdata <= status;
        CODES:       rdata <= codes;
        ERRORS:      rdata <= errors;
        RETRIES:     rdata <= retries;
        DRIVER:      rdata <= {8'd0, en};
        DLY_SET:     rdata <= {9'd0, override_code};
        TIMER:       rdata <= timer_period;
        RUN:         rdata <= run;
        DESKEW_TIME: rdata <= deskew_time;
        ALIGN_TIME:  rdata <= align_time;
        LANE_STATUS: rdata <= lane_status;
        LANE_SLIPS:  rdata <= lane_slips;
        LANE_SELECT: rdata <= {9'd0, select_group, 1'b0, select_lane};
        LANE_ERRORS: rdata <= lane_errors;
        PASS_MAP:    rdata <= pass_map;
      endcase

endmodule
