module ctrl_regs (
    input  logic        clk,
    input  logic        rst_n,
    input  logic [3:0]  reg_addr,
    input  logic [15:0] reg_wdata,
    input  logic        reg_we,
    output logic [15:0] reg_rdata,

    output logic [4:0]  n_int,
    output logic [15:0] frac,
    output logic        cal_en,
    output logic        restart_en,
    output logic        recal,
    output logic [2:0]  band_value,
    output logic        band_override,
    output logic [5:0]  pump_value,
    output logic        pump_override,
    output logic [3:0]  vga_value,
    output logic        lock_lost_clear,

    input  logic        locked,
    input  logic        cal_fail,
    input  logic        lock_lost,
    input  logic        busy,
    input  logic [2:0]  band,
    input  logic [5:0]  pump_code,
    input  logic [3:0]  vga_code,
    input  logic [15:0] gain_count,
    input  logic [15:0] low_count
);

`include "vga_default.svh"

  localparam logic [3:0] ADDR_CHANNEL_INT  = 4'd0;
  localparam logic [3:0] ADDR_CHANNEL_FRAC = 4'd1;
  localparam logic [3:0] ADDR_CONTROL      = 4'd2;
  localparam logic [3:0] ADDR_BAND         = 4'd3;
  localparam logic [3:0] ADDR_PUMP         = 4'd4;
  localparam logic [3:0] ADDR_VGA          = 4'd5;
  localparam logic [3:0] ADDR_STATUS       = 4'd6;
  localparam logic [3:0] ADDR_TRIM         = 4'd7;
  localparam logic [3:0] ADDR_GAIN_COUNT   = 4'd8;
  localparam logic [3:0] ADDR_LOW_COUNT    = 4'd9;

  // writable registers
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      n_int         <= 5'd16;
      frac          <= 16'd0;
      cal_en        <= 1'b1;
      restart_en    <= 1'b1;
      band_value    <= 3'd0;
      band_override <= 1'b0;
      pump_value    <= 6'd32;
      pump_override <= 1'b0;
      vga_value     <= VGA_CODE_DEFAULT;
    end else if (reg_we) begin
      case (reg_addr)
        ADDR_CHANNEL_INT:  n_int <= reg_wdata[4:0];
        ADDR_CHANNEL_FRAC: frac <= reg_wdata;
        ADDR_CONTROL: begin
          cal_en     <= reg_wdata[0];
          restart_en <= reg_wdata[1];
        end
        ADDR_BAND: begin
          band_value    <= reg_wdata[2:0];
          band_override <= reg_wdata[15];
        end
        ADDR_PUMP: begin
          pump_value    <= reg_wdata[5:0];
          pump_override <= reg_wdata[15];
        end
        ADDR_VGA: vga_value <= reg_wdata[3:0];
        default: ;
      endcase
    end

  // one-cycle strobes
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      recal           <= 1'b0;
      lock_lost_clear <= 1'b0;
    end else begin
      recal           <= reg_we && reg_addr == ADDR_CONTROL && reg_wdata[2];
      lock_lost_clear <= reg_we && reg_addr == ADDR_STATUS && reg_wdata[2];
    end

  // registered read port
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) reg_rdata <= '0;
    else
      case (reg_addr)
        ADDR_CHANNEL_INT:  reg_rdata <= {11'd0, n_int};
        ADDR_CHANNEL_FRAC: reg_rdata <= frac;
        ADDR_CONTROL:      reg_rdata <= {14'd0, restart_en, cal_en};
        ADDR_BAND:         reg_rdata <= {band_override, 12'd0, band_value};
        ADDR_PUMP:         reg_rdata <= {pump_override, 9'd0, pump_value};
        ADDR_VGA:          reg_rdata <= {12'd0, vga_value};
        ADDR_STATUS:       reg_rdata <= {12'd0, busy, lock_lost, cal_fail, locked};
        ADDR_TRIM:         reg_rdata <= {vga_code, 2'd0, pump_code, 1'b0, band};
        ADDR_GAIN_COUNT:   reg_rdata <= gain_count;
        ADDR_LOW_COUNT:    reg_rdata <= low_count;
        default:           reg_rdata <= '0;
      endcase

endmodule
