module ctrl_sequencer #(
    parameter int WIDTH         = 16,
    parameter int BIAS_CYCLES   = 256,
    parameter int SETTLE_CYCLES = 2048,
    parameter int BAND_CYCLES   = 16,
    parameter int SEARCH_CYCLES = 1024,
    parameter int GAIN_CYCLES   = 4096,
    parameter int GEAR_CYCLES   = 64,
    parameter int PATH_CYCLES   = 16
) (
    input  logic             clk,
    input  logic             rst_n,

    input  logic             cal_en,
    input  logic             restart_en,
    input  logic             recal,
    input  logic [2:0]       band_value,
    input  logic             band_override,
    input  logic [5:0]       pump_value,
    input  logic             pump_override,
    input  logic             standby,
    input  logic             lock_lost_clear,

    input  logic [WIDTH-1:0] div_count,
    input  logic             locked,
    input  logic             lost,

    output logic [2:0]       band,
    output logic [5:0]       pump_code,
    output logic [1:0]       force_sel,
    output logic             hold,
    output logic             ring_en,
    output logic             div_rst,
    output logic             boost,
    output logic             gear,
    output logic             aux_bypass,
    output logic             int_reset,
    output logic             cancel_en,
    output logic             cal_fail,
    output logic             lock_lost,
    output logic             busy,
    output logic             detect_arm,
    output logic             detect_enable,
    output logic             detect_clear,
    output logic [15:0]      gain_count,
    output logic [15:0]      low_count
);

  typedef enum logic [3:0] {
    BIAS,
    CAL_START,
    BAND_SET,
    BAND_COUNT,
    LOW_SETTLE,
    LOW_COUNT,
    HIGH_SETTLE,
    HIGH_COUNT,
    GAIN_CHECK,
    DIVIDE,
    CLOSE,
    WAKE,
    GEAR,
    RUN,
    STANDBY,
    FAIL
  } state_t;

  localparam logic [1:0] FORCE_NONE = 2'b00;
  localparam logic [1:0] FORCE_LOW  = 2'b01;
  localparam logic [1:0] FORCE_MID  = 2'b10;
  localparam logic [1:0] FORCE_HIGH = 2'b11;

  // 32 x 4096 x 0.2 vdd x 1.7 GHz/V / (16 x 250 MHz) at vdd = 0.7 V, times 16; the pump's current is
  // a fraction of vdd over a resistor, so the code needs no supply term
  localparam int PUMP_NUMERATOR = 124781;

  state_t           state;
  logic [12:0]      timer;
  logic [2:0]       search_bit;
  logic [2:0]       band_cal;
  logic [1:0]       last_step;
  logic             calibrated;
  logic [WIDTH-1:0] snapshot, window_count, count_low, count_high;
  logic [17:0]      remainder;
  logic [17:0]      divisor;
  logic [5:0]       quotient;
  logic [5:0]       trimmed_code;
  logic [1:0]       path_stage;
  logic [4:0]       path_timer;
  logic             standby_req;

  bit_sync standby_sync (.clk, .rst_n, .in(standby), .out(standby_req));

  assign window_count = div_count - snapshot;

  // keep the search bit while the band runs at or below the target
  logic [2:0] kept;
  assign kept = window_count > WIDTH'(SEARCH_CYCLES) ? band_cal & ~search_bit : band_cal;

  // lock voltage against the accepted range: v = 0.4 + 0.2 e / d of vdd, inside 0.30 to 0.68
  logic signed [WIDTH+1:0] excess, spread;
  logic                    too_slow, too_fast, no_gain;

  assign excess   = $signed({2'b00, WIDTH'(GAIN_CYCLES)}) - $signed({2'b00, count_low});
  assign spread   = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
  assign no_gain  = spread <= 0;
  assign too_slow = 5 * excess > 7 * spread;
  assign too_fast = 2 * excess < -spread;

  assign gain_count = 16'(count_high - count_low);
  assign low_count  = 16'(count_low);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state        <= BIAS;
      timer        <= 13'(BIAS_CYCLES - 1);
      search_bit   <= 3'b100;
      band_cal     <= 3'b000;
      last_step    <= 2'b00;
      calibrated   <= 1'b0;
      snapshot     <= '0;
      count_low    <= '0;
      count_high   <= '0;
      remainder    <= '0;
      divisor      <= '0;
      quotient     <= '0;
      trimmed_code <= 6'd32;
      band         <= 3'b000;
      pump_code    <= 6'd0;
      force_sel    <= FORCE_MID;
      hold         <= 1'b1;
      ring_en      <= 1'b0;
      div_rst      <= 1'b1;
      boost        <= 1'b0;
      gear         <= 1'b0;
      cal_fail     <= 1'b0;
      lock_lost    <= 1'b0;
      busy         <= 1'b1;
      detect_arm   <= 1'b0;
      detect_clear <= 1'b0;
    end else begin
      detect_arm   <= 1'b0;
      detect_clear <= 1'b0;
      if (timer != 0) timer <= timer - 1'b1;
      if (lock_lost_clear) lock_lost <= 1'b0;

      case (state)
        BIAS:
          if (timer == 0) begin
            if (standby_req) enter_standby();
            else restart();
          end

        CAL_START:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            if (band_override) begin
              band_cal <= band_value;
              band     <= band_value;
              start_gain(FORCE_LOW);
            end else begin
              search_bit <= 3'b100;
              band_cal   <= 3'b100;
              band       <= 3'b100;
              state      <= BAND_SET;
              timer      <= 13'(BAND_CYCLES - 1);
            end
          end

        // the ring and the divider settle on the new band before the count
        BAND_SET:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            state    <= BAND_COUNT;
            timer    <= 13'(SEARCH_CYCLES - 1);
            snapshot <= div_count;
          end

        BAND_COUNT:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            if (search_bit == 3'b001) begin
              band_cal <= kept;
              band     <= kept;
              start_gain(FORCE_LOW);
            end else begin
              search_bit <= search_bit >> 1;
              band_cal   <= kept | (search_bit >> 1);
              band       <= kept | (search_bit >> 1);
              state      <= BAND_SET;
              timer      <= 13'(BAND_CYCLES - 1);
            end
          end

        LOW_SETTLE:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            state    <= LOW_COUNT;
            timer    <= 13'(GAIN_CYCLES - 1);
            snapshot <= div_count;
          end

        LOW_COUNT:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            count_low <= window_count;
            force_sel <= FORCE_HIGH;
            state     <= HIGH_SETTLE;
            timer     <= 13'(SETTLE_CYCLES - 1);
          end

        HIGH_SETTLE:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            state    <= HIGH_COUNT;
            timer    <= 13'(GAIN_CYCLES - 1);
            snapshot <= div_count;
          end

        HIGH_COUNT:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            count_high <= window_count;
            state      <= GAIN_CHECK;
          end

        // step the band while the predicted lock voltage lies outside the range; a reversal
        // means the target falls between two bands
        GAIN_CHECK:
          if (no_gain) fail();
          else if (too_slow) begin
            if (band_override || band_cal == 3'd7 || last_step == 2'b11) fail();
            else begin
              band_cal  <= band_cal + 1'b1;
              band      <= band_cal + 1'b1;
              last_step <= 2'b01;
              start_gain(FORCE_LOW);
            end
          end else if (too_fast) begin
            if (band_override || band_cal == 3'd0 || last_step == 2'b01) fail();
            else begin
              band_cal  <= band_cal - 1'b1;
              band      <= band_cal - 1'b1;
              last_step <= 2'b11;
              start_gain(FORCE_LOW);
            end
          end else if (pump_override) begin
            trimmed_code <= pump_value;
            close_loop();
          end else begin
            remainder <= 18'(PUMP_NUMERATOR) + {spread[WIDTH-2:0], 3'b000};
            divisor   <= {spread[WIDTH-3:0], 4'b0000};
            quotient  <= '0;
            state     <= DIVIDE;
          end

        // code = round(numerator / (16 d)) by repeated subtraction, within 1 to 63
        DIVIDE:
          if (remainder >= divisor && quotient != 6'd63) begin
            remainder <= remainder - divisor;
            quotient  <= quotient + 1'b1;
          end else begin
            trimmed_code <= quotient == 0 ? 6'd1 : quotient;
            close_loop();
          end

        // the divider restarts on a reference edge, as after standby
        CLOSE: begin
          calibrated <= 1'b1;
          wake_up();
        end

        WAKE: begin
          state <= GEAR;
          timer <= 13'(GEAR_CYCLES - 1);
          hold  <= 1'b0;
          boost <= 1'b1;
          gear  <= 1'b1;
        end

        GEAR:
          if (standby_req) enter_standby();
          else if (lost) begin
            lock_lost <= 1'b1;
            if (restart_en) restart();
          end else if (timer == 0) begin
            state <= RUN;
            boost <= 1'b0;
            gear  <= 1'b0;
          end

        RUN:
          if (standby_req) enter_standby();
          else if (recal) restart();
          else if (lost) begin
            lock_lost <= 1'b1;
            if (restart_en) restart();
          end

        STANDBY:
          if (!standby_req) begin
            if (calibrated) wake_up();
            else restart();
          end

        FAIL:
          if (standby_req) enter_standby();
          else if (recal) restart();

        default: start_calibration();
      endcase
    end

  task automatic start_calibration();
    state        <= CAL_START;
    timer        <= 13'(SETTLE_CYCLES - 1);
    calibrated   <= 1'b0;
    last_step    <= 2'b00;
    cal_fail     <= 1'b0;
    busy         <= 1'b1;
    detect_clear <= 1'b1;
    ring_en      <= 1'b1;
    div_rst      <= 1'b0;
    hold         <= 1'b1;
    force_sel    <= FORCE_MID;
    pump_code    <= 6'd0;
    boost        <= 1'b0;
    gear         <= 1'b0;
  endtask

  // calibration, or with it disabled the loop closed on the register values
  task automatic restart();
    if (cal_en) start_calibration();
    else begin
      band         <= band_value;
      trimmed_code <= pump_value;
      calibrated   <= 1'b0;
      cal_fail     <= 1'b0;
      detect_clear <= 1'b1;
      close_loop();
    end
  endtask

  task automatic start_gain(input logic [1:0] level);
    force_sel <= level;
    state <= LOW_SETTLE;
    timer <= 13'(SETTLE_CYCLES - 1);
  endtask

  task automatic fail();
    state    <= FAIL;
    cal_fail <= 1'b1;
    busy     <= 1'b0;
    force_sel <= FORCE_MID;
  endtask

  task automatic close_loop();
    state   <= CLOSE;
    busy    <= 1'b0;
    ring_en <= 1'b1;
    div_rst <= 1'b1;
    hold    <= 1'b1;
    force_sel <= FORCE_NONE;
  endtask

  // ring and divider released together; hold opens on the next edge
  task automatic wake_up();
    state      <= WAKE;
    ring_en    <= 1'b1;
    div_rst    <= 1'b0;
    force_sel  <= FORCE_NONE;
    pump_code  <= trimmed_code;
    detect_arm <= 1'b1;
  endtask

  task automatic enter_standby();
    state   <= STANDBY;
    ring_en <= 1'b0;
    div_rst <= 1'b1;
    hold    <= 1'b1;
    force_sel <= FORCE_NONE;
    boost   <= 1'b0;
    gear    <= 1'b0;
    busy    <= 1'b0;
  endtask

  // lock detector counts while the divider runs in a closed loop and is frozen otherwise
  assign detect_enable = state == WAKE || state == GEAR || state == RUN;

  // cancellation path after the gear shift of a locked loop: bypass off, then integrator, then output
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      path_stage <= '0;
      path_timer <= '0;
      aux_bypass <= 1'b1;
      int_reset  <= 1'b1;
      cancel_en  <= 1'b0;
    end else if (state != RUN || !locked) begin
      path_stage <= '0;
      path_timer <= 5'(PATH_CYCLES - 1);
      aux_bypass <= 1'b1;
      int_reset  <= 1'b1;
      cancel_en  <= 1'b0;
    end else if (path_stage != 2'd3) begin
      if (path_timer != 0) path_timer <= path_timer - 1'b1;
      else begin
        path_stage <= path_stage + 1'b1;
        path_timer <= 5'(PATH_CYCLES - 1);
        case (path_stage)
          2'd0: aux_bypass <= 1'b0;
          2'd1: int_reset <= 1'b0;
          default: cancel_en <= 1'b1;
        endcase
      end
    end

endmodule
