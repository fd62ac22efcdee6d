module gray_counter #(
    parameter int WIDTH = 16
) (
    input  logic             clk,
    input  logic             rst_n,
    output logic [WIDTH-1:0] count_gray
);

  logic [WIDTH-1:0] count;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      count      <= '0;
      count_gray <= '0;
    end else begin
      count      <= count + 1'b1;
      count_gray <= (count + 1'b1) ^ ((count + 1'b1) >> 1);
    end

endmodule
