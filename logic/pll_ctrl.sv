module pll_ctrl #(
    parameter int BIAS_CYCLES   = 256,
    parameter int SETTLE_CYCLES = 2048
) (
    input  logic        clk_ref,
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,
    input  logic        standby,
    output logic [4:0]  modulus,
    output logic [2:0]  band,
    output logic [5:0]  pump_code,
    output logic [3:0]  vga_code,
    output logic [1:0]  force_sel,
    output logic        hold,
    output logic        ring_en,
    output logic        div_rst,
    output logic        boost,
    output logic        gear,
    output logic        aux_bypass,
    output logic        int_reset,
    output logic        cancel_en,
    output logic        locked,
    output logic        cal_fail
);

  localparam int WIDTH = 16;

  logic rst_ref_n;
  reset_sync ref_reset (.clk(clk_ref), .rst_n, .rst_n_sync(rst_ref_n));

  // registers
  logic [4:0]  n_int;
  logic [15:0] frac;
  logic        cal_en, restart_en, recal, band_override, pump_override, lock_lost_clear;
  logic [2:0]  band_value;
  logic [5:0]  pump_value;
  logic [3:0]  vga_value;
  logic        lock_lost, busy;
  logic [15:0] gain_count, low_count;

  ctrl_regs registers (
      .clk(clk_ref), .rst_n(rst_ref_n), .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
      .n_int, .frac, .cal_en, .restart_en, .recal, .band_value, .band_override,
      .pump_value, .pump_override, .vga_value, .lock_lost_clear,
      .locked, .cal_fail, .lock_lost, .busy, .band, .pump_code, .vga_code, .gain_count, .low_count
  );

  assign vga_code = vga_value;

  // divider edge count, gray coded into the reference domain
  logic             rst_div_n;
  logic [WIDTH-1:0] div_gray, div_count;

  reset_sync div_reset (.clk(clk_div), .rst_n, .rst_n_sync(rst_div_n));
  gray_counter #(.WIDTH(WIDTH)) div_counter (.clk(clk_div), .rst_n(rst_div_n), .count_gray(div_gray));
  gray_sync #(.WIDTH(WIDTH)) div_sync (.clk(clk_ref), .rst_n(rst_ref_n), .gray_in(div_gray), .binary_out(div_count));

  // sequencer and lock detector
  logic detect_arm, detect_enable, detect_clear, lost;

  ctrl_sequencer #(.WIDTH(WIDTH), .BIAS_CYCLES(BIAS_CYCLES), .SETTLE_CYCLES(SETTLE_CYCLES)) sequencer (
      .clk(clk_ref), .rst_n(rst_ref_n),
      .cal_en, .restart_en, .recal, .band_value, .band_override, .pump_value, .pump_override,
      .standby, .lock_lost_clear, .div_count, .locked, .lost,
      .band, .pump_code, .force_sel, .hold, .ring_en, .div_rst, .boost, .gear,
      .aux_bypass, .int_reset, .cancel_en, .cal_fail, .lock_lost, .busy,
      .detect_arm, .detect_enable, .detect_clear, .gain_count, .low_count
  );

  lock_detect #(.WIDTH(WIDTH)) detector (
      .clk(clk_ref), .rst_n(rst_ref_n), .div_count, .arm(detect_arm), .enable(detect_enable),
      .clear(detect_clear), .locked, .lost
  );

  // The modulator reads a copy of the channel that is loaded only while the divider is held in
  // reset, so the copy never changes under a running clk_div. Every calibration starts with a
  // reference cycle of divider reset for it, so a channel write takes effect at the next
  // recalibration, or at the next wake or loop close.
  logic [4:0]  n_int_held;
  logic [15:0] frac_held;

  always_ff @(posedge clk_ref or negedge rst_ref_n)
    if (!rst_ref_n) begin
      n_int_held <= 5'd16;
      frac_held  <= 16'd0;
    end else if (div_rst) begin
      n_int_held <= n_int;
      frac_held  <= frac;
    end

  // the modulator restarts with the divider
  logic mash_rst_n;
  assign mash_rst_n = rst_n && !div_rst;

  mash modulator (.clk_div, .rst_n(mash_rst_n), .n_int(n_int_held), .frac(frac_held), .modulus);

endmodule
