module loop_behav #(
    parameter int N_INT = 17,
    parameter int FRAC  = 16384
) (
    input  logic [1:0] in,
    output logic [5:0] out
);

  logic       ring, rst, div;
  logic [4:0] modulus;

  assign ring = in[1];
  assign rst  = in[0];

  mmd_behav divider (
      .clk     (ring),
      .rst     (rst),
      .modulus (modulus),
      .div     (div)
  );

  mash modulator (
      .clk_div (div),
      .rst_n   (!rst),
      .n_int   (5'(N_INT)),
      .frac    (16'(FRAC)),
      .modulus (modulus)
  );

  assign out = {div, modulus};

endmodule
