`timescale 1ps / 1ps

module mash_tb;

  parameter int N_INT  = 17;
  parameter int FRAC   = 16384;
  parameter int CYCLES = 4096;

  logic       clk_div = 1'b0;
  logic       rst_n = 1'b1;
  logic [4:0] modulus;

  mash dut (
      .clk_div (clk_div),
      .rst_n   (rst_n),
      .n_int   (5'(N_INT)),
      .frac    (16'(FRAC)),
      .modulus (modulus)
  );

  always #2000 clk_div = ~clk_div;

  // read mid-cycle, where the divider samples the modulus
  initial begin
    #100 rst_n = 1'b0;
    #900 $display("reset %0d", modulus);
    rst_n = 1'b1;
    repeat (2) @(posedge clk_div);
    for (int cycle = 0; cycle < CYCLES; cycle++) begin
      @(posedge clk_div);
      #2000 $display("modulus %0d", modulus);
    end
    $finish;
  end

endmodule
