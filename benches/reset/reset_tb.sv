`timescale 1ps / 1ps

module reset_tb;

  logic        clk_ref = 1'b0, clk_div = 1'b0, rst_n = 1'b1, reg_we = 1'b0, standby = 1'b0;
  logic [3:0]  reg_addr = '0;
  logic [15:0] reg_wdata = '0;
  logic [15:0] reg_rdata;
  logic [4:0]  modulus;
  logic [2:0]  band;
  logic [5:0]  pump_code;
  logic [3:0]  vga_code;
  logic [1:0]  force_sel;
  logic        hold, ring_en, div_rst, boost, gear, aux_bypass, int_reset, cancel_en, locked, cal_fail;

  pll_ctrl dut (.*);

  task automatic show(input string when);
    $display("%s reg_rdata %b", when, reg_rdata);
    $display("%s modulus %b", when, modulus);
    $display("%s band %b", when, band);
    $display("%s pump_code %b", when, pump_code);
    $display("%s vga_code %b", when, vga_code);
    $display("%s force_sel %b", when, force_sel);
    $display("%s hold %b", when, hold);
    $display("%s ring_en %b", when, ring_en);
    $display("%s div_rst %b", when, div_rst);
    $display("%s boost %b", when, boost);
    $display("%s gear %b", when, gear);
    $display("%s aux_bypass %b", when, aux_bypass);
    $display("%s int_reset %b", when, int_reset);
    $display("%s cancel_en %b", when, cancel_en);
    $display("%s locked %b", when, locked);
    $display("%s cal_fail %b", when, cal_fail);
  endtask

  // reset from power-up with both clocks stopped, then released with both clocks running
  initial begin
    #1000 rst_n = 1'b0;
    #2000 show("in_reset");
    fork
      repeat (40) #2000 clk_ref = ~clk_ref;
      repeat (64) #1150 clk_div = ~clk_div;
    join_none
    #10000 rst_n = 1'b1;
    #60000 show("released");
    $finish;
  end

endmodule
