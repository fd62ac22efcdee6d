module mash_cosim #(
    parameter int N_INT = 17,
    parameter int FRAC  = 16384
) (
    input  logic [1:0] in,
    output logic [4:0] out
);

  mash modulator (
      .clk_div (in[1]),
      .rst_n   (in[0]),
      .n_int   (5'(N_INT)),
      .frac    (16'(FRAC)),
      .modulus (out)
  );

endmodule
