module gray_sync #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] gray_in,
    output logic [WIDTH-1:0] binary_out
);

  // two-flop synchroniser; only one bit of a gray count moves at a time
  logic [WIDTH-1:0] meta, stable;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      meta   <= '0;
      stable <= '0;
    end else begin
      meta   <= gray_in;
      stable <= meta;
    end

  // each binary bit is the parity of the gray bits at and above it
  for (genvar i = 0; i < WIDTH; i++) begin : to_binary
    assign binary_out[i] = ^stable[WIDTH-1:i];
  end

endmodule
