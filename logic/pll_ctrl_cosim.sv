module pll_ctrl_cosim #(
    parameter int BIAS_CYCLES = 256
) (
    input  logic [24:0] in,
    output logic [29:0] out
);

  // read data stays inside; the decks only write
  /* verilator lint_off UNUSEDSIGNAL */
  logic [15:0] reg_rdata;
  /* verilator lint_on UNUSEDSIGNAL */

  pll_ctrl #(.BIAS_CYCLES(BIAS_CYCLES)) control (
      .clk_ref   (in[24]),
      .clk_div   (in[23]),
      .rst_n     (in[22]),
      .standby   (in[21]),
      .reg_we    (in[20]),
      .reg_addr  (in[19:16]),
      .reg_wdata (in[15:0]),
      .reg_rdata (reg_rdata),
      .modulus   (out[29:25]),
      .band      (out[24:22]),
      .pump_code (out[21:16]),
      .vga_code  (out[15:12]),
      .force_sel     (out[11:10]),
      .hold      (out[9]),
      .ring_en   (out[8]),
      .div_rst   (out[7]),
      .boost     (out[6]),
      .gear      (out[5]),
      .aux_bypass(out[4]),
      .int_reset (out[3]),
      .cancel_en (out[2]),
      .locked    (out[1]),
      .cal_fail  (out[0])
  );

endmodule
