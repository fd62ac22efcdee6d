module mmd_behav (
    input  logic       clk,
    input  logic       rst,
    input  logic [4:0] modulus,
    output logic       div
);

  logic [4:0] count;

  // div rises on the ring edge that reloads the count, as the MMD output does
  always_ff @(posedge clk or posedge rst)
    if (rst) begin
      count <= '0;
      div   <= 1'b0;
    end else if (count == 5'd0) begin
      count <= modulus - 5'd1;
      div   <= 1'b1;
    end else begin
      count <= count - 5'd1;
      div   <= count > 5'd6;
    end

endmodule
