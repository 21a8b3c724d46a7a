`default_nettype none

module sync_handshake #(
  parameter int                WIDTH       = 8,
  parameter logic [WIDTH-1:0]  RESET_VALUE = '0
) (
  input  logic             clk_source,
  input  logic             rst_source_n,
  input  logic [WIDTH-1:0] data_in,
  input  logic             clk_dest,
  input  logic             rst_dest_n,
  output logic [WIDTH-1:0] data_out
);

  logic             request;
  logic             request_dest;
  logic             acknowledge;
  logic             acknowledge_source;
  logic [WIDTH-1:0] held;

  // source side; a new sample only once the last was taken, so held is
  // stable whenever the destination loads it
  always_ff @(posedge clk_source or negedge rst_source_n)
    if (!rst_source_n) begin
      request <= 1'b0;
      held    <= RESET_VALUE;
    end else if (acknowledge_source == request) begin
      request <= !request;
      held    <= data_in;
    end

  sync_level request_sync (
    .clk   (clk_dest),
    .rst_n (rst_dest_n),
    .d     (request),
    .q     (request_dest)
  );

  // destination side
  always_ff @(posedge clk_dest or negedge rst_dest_n)
    if (!rst_dest_n) begin
      acknowledge <= 1'b0;
      data_out    <= RESET_VALUE;
    end else if (request_dest != acknowledge) begin
      acknowledge <= !acknowledge;
      data_out    <= held;
    end

  sync_level acknowledge_sync (
    .clk   (clk_source),
    .rst_n (rst_source_n),
    .d     (acknowledge),
    .q     (acknowledge_source)
  );

endmodule
