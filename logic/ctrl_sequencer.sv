module ctrl_sequencer #(
    parameter int WIDTH         = 16,
    parameter int BIAS_CYCLES   = 256,
    parameter int SETTLE_CYCLES = 2048,
    parameter int BAND_CYCLES   = 16,
    parameter int SEARCH_CYCLES = 1024,
    parameter int GAIN_CYCLES   = 4096,
    parameter int GEAR_CYCLES   = 64,
    parameter int LOCK_CYCLES   = 1024,
    parameter int PATH_CYCLES   = 16,
    // the line's bypass to the integrator's release: the line's rail gates come through a low-pass of
    // at most about 2.9 us at ss, whose nodes the restarted ring moves by about a millivolt, and the
    // integrator reads that as skew, so it is held at its centre for 4096 cycles (16 us)
    parameter int RAIL_CYCLES   = 4096,
    // the integrator's release to the correction's enable: its DC feedback settles it with a time
    // constant of R times C, at most about 0.9 us at ss, so 1024 cycles (4.1 us) leave under 1% of
    // its step from the centre to where the servo left it, and the correction starts from there
    parameter int RELEASE_CYCLES = 1024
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

  typedef enum logic [4:0] {
    BIAS,
    LOAD,
    CAL_START,
    BAND_SET,
    BAND_COUNT,
    GAIN_SETTLE,
    GAIN_COUNT,
    GAIN_CHECK,
    POSITION,
    DECIDE,
    TRIM,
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

  // lock positions in 1/256 of the taps' span (0.2 vdd) above 0.30 vdd: the target 0.42 vdd lies at
  // 153.6, so a pair of bands on either side of it is compared by the sum of their positions
  localparam logic [8:0] TARGET_ABOVE = 9'd154;
  localparam logic [9:0] PAIR_SUM     = 10'd307;
  localparam logic [8:0] PREFERRED    = 9'd77;

  state_t           state;
  logic [12:0]      timer;
  logic [2:0]       search_bit;
  logic [2:0]       band_cal;
  logic             second;
  logic             early;
  logic             calibrated;
  logic             recal_pending;
  logic [10:0]      lock_timer;
  logic             lock_expired;
  logic [WIDTH-1:0] snapshot, window_count, count_low, count_high;
  logic [25:0]      remainder;
  logic [25:0]      divisor;
  logic [8:0]       quotient;
  logic [5:0]       trimmed_code;
  logic [1:0]       path_stage;
  logic [12:0]      path_timer;
  logic             standby_req;

  // the measured band and the one before it
  logic             in_range, above;
  logic [8:0]       position;
  logic             have_previous, previous_in_range, previous_above;
  logic [2:0]       previous_band;
  logic [8:0]       previous_position;
  logic [WIDTH-1:0] previous_low, previous_high;

  bit_sync standby_sync (.clk, .rst_n, .in(standby), .out(standby_req));

  assign window_count = div_count - snapshot;

  // keep the search bit while the band runs at or below the target
  logic [2:0] kept;
  assign kept = window_count > WIDTH'(SEARCH_CYCLES) ? band_cal & ~search_bit : band_cal;

  // lock voltage v = 0.4 + 0.2 e / d of vdd against the range 0.30 to 0.68
  logic signed [WIDTH+1:0] excess, spread;
  logic                    too_slow, too_fast, no_gain;

  assign excess   = $signed({2'b00, WIDTH'(GAIN_CYCLES)}) - $signed({2'b00, count_low});
  assign spread   = $signed({2'b00, count_high}) - $signed({2'b00, count_low});
  assign no_gain  = spread <= 0;
  assign too_slow = 5 * excess > 7 * spread;
  assign too_fast = 2 * excess < -spread;

  // position = floor((256 e + 128 d) / d), which is 0 to 486 inside the range
  logic signed [WIDTH+9:0] position_numerator;
  assign position_numerator = (WIDTH+10)'(excess) * 256 + (WIDTH+10)'(spread) * 128;

  // of a pair on either side of the target the nearer, the upper one on a tie, and the upper one
  // whenever the lower lies under 0.36 vdd, where the ring's gain falls away from the taps
  logic       take_previous, choose_upper;
  logic [8:0] lower_position;
  logic [9:0] pair_sum;

  assign pair_sum       = {1'b0, previous_position} + {1'b0, position};
  assign lower_position = above ? previous_position : position;
  assign choose_upper   = lower_position < PREFERRED || pair_sum <= PAIR_SUM;

  always_comb
    if (!in_range) take_previous = 1'b1;
    else if (!previous_in_range) take_previous = 1'b0;
    else take_previous = above ? !choose_upper : choose_upper;

  assign gain_count = 16'(count_high - count_low);
  assign low_count  = 16'(count_low);

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      state             <= BIAS;
      timer             <= 13'(BIAS_CYCLES - 1);
      search_bit        <= 3'b100;
      band_cal          <= 3'b000;
      second            <= 1'b0;
      early             <= 1'b0;
      calibrated        <= 1'b0;
      recal_pending     <= 1'b0;
      lock_timer        <= '0;
      lock_expired      <= 1'b0;
      snapshot          <= '0;
      count_low         <= '0;
      count_high        <= '0;
      remainder         <= '0;
      divisor           <= '0;
      quotient          <= '0;
      trimmed_code      <= 6'd32;
      in_range            <= 1'b0;
      above             <= 1'b0;
      position          <= '0;
      have_previous     <= 1'b0;
      previous_in_range   <= 1'b0;
      previous_above    <= 1'b0;
      previous_band     <= '0;
      previous_position <= '0;
      previous_low      <= '0;
      previous_high     <= '0;
      band              <= 3'b000;
      pump_code         <= 6'd0;
      force_sel         <= FORCE_MID;
      hold              <= 1'b1;
      ring_en           <= 1'b0;
      div_rst           <= 1'b1;
      boost             <= 1'b0;
      gear              <= 1'b0;
      cal_fail          <= 1'b0;
      lock_lost         <= 1'b0;
      busy              <= 1'b1;
      detect_arm        <= 1'b0;
      detect_clear      <= 1'b0;
    end else begin
      detect_arm   <= 1'b0;
      detect_clear <= 1'b0;
      if (timer != 0) timer <= timer - 1'b1;
      if (lock_timer != 0) lock_timer <= lock_timer - 1'b1;
      if (lock_lost_clear) lock_lost <= 1'b0;
      // a request waits for a state that can act on it; a restart in the same cycle takes it
      if (recal) recal_pending <= 1'b1;

      case (state)
        BIAS:
          if (timer == 0) begin
            if (standby_req) enter_standby();
            else restart();
          end

        // the divider held in reset for a reference cycle, so the modulator takes the written channel
        LOAD: begin
          state   <= CAL_START;
          timer   <= 13'(SETTLE_CYCLES - 1);
          div_rst <= 1'b0;
        end

        CAL_START:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            if (band_override) begin
              band_cal <= band_value;
              band     <= band_value;
              early    <= 1'b0;
              start_gain(13'(SETTLE_CYCLES - 1));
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

        // The search ends on the highest band at or below the target at vcal_mid, whose lock lies at
        // or above 0.5 vdd, so the gain counts start one band up. A search band of 1 to 6 was
        // counted, and a band above it that locks from 0.36 to 0.42 vdd is then known to be nearest.
        BAND_COUNT:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            if (search_bit == 3'b001) begin
              band_cal <= kept == 3'd7 ? kept : kept + 1'b1;
              band     <= kept == 3'd7 ? kept : kept + 1'b1;
              early    <= kept != 3'd0 && kept != 3'd7;
              start_gain(13'(SETTLE_CYCLES - 1));
            end else begin
              search_bit <= search_bit >> 1;
              band_cal   <= kept | (search_bit >> 1);
              band       <= kept | (search_bit >> 1);
              state      <= BAND_SET;
              timer      <= 13'(BAND_CYCLES - 1);
            end
          end

        GAIN_SETTLE:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            state    <= GAIN_COUNT;
            timer    <= 13'(GAIN_CYCLES - 1);
            snapshot <= div_count;
          end

        // the two taps in either order: a new band starts at the tap that the last one ended on
        GAIN_COUNT:
          if (standby_req) enter_standby();
          else if (timer == 0) begin
            if (force_sel == FORCE_HIGH) count_high <= window_count;
            else count_low <= window_count;
            if (second) state <= GAIN_CHECK;
            else begin
              second    <= 1'b1;
              force_sel <= force_sel == FORCE_HIGH ? FORCE_LOW : FORCE_HIGH;
              state     <= GAIN_SETTLE;
              timer     <= 13'(SETTLE_CYCLES - 1);
            end
          end

        GAIN_CHECK:
          if (no_gain) fail();
          else if (too_slow || too_fast) begin
            in_range <= 1'b0;
            above  <= too_slow;
            state  <= DECIDE;
          end else begin
            remainder <= 26'(position_numerator);
            divisor   <= 26'(spread);
            quotient  <= '0;
            state     <= POSITION;
          end

        POSITION:
          if (remainder >= divisor && quotient != 9'h1ff) begin
            remainder <= remainder - divisor;
            quotient  <= quotient + 1'b1;
          end else begin
            in_range   <= 1'b1;
            position <= quotient;
            above    <= quotient >= TARGET_ABOVE;
            state    <= DECIDE;
          end

        // step towards the target until a pair of bands lies on either side of it
        DECIDE:
          if (!have_previous && early && in_range && !above && position >= PREFERRED) state <= TRIM;
          else if (have_previous && previous_above != above) begin
            if (!in_range && !previous_in_range) fail();
            else begin
              if (take_previous) begin
                band_cal   <= previous_band;
                band       <= previous_band;
                count_low  <= previous_low;
                count_high <= previous_high;
              end
              state <= TRIM;
            end
          end else if (band_override || (above && band_cal == 3'd7) || (!above && band_cal == 3'd0)) begin
            if (in_range) state <= TRIM;
            else fail();
          end else begin
            have_previous     <= 1'b1;
            previous_in_range   <= in_range;
            previous_above    <= above;
            previous_band     <= band_cal;
            previous_position <= position;
            previous_low      <= count_low;
            previous_high     <= count_high;
            band_cal          <= above ? band_cal + 1'b1 : band_cal - 1'b1;
            band              <= above ? band_cal + 1'b1 : band_cal - 1'b1;
            start_gain(13'(BAND_CYCLES - 1));
          end

        TRIM:
          if (pump_override) begin
            trimmed_code <= pump_value;
            close_loop();
          end else begin
            remainder <= 26'(PUMP_NUMERATOR) + 26'({spread, 3'b000});
            divisor   <= 26'({spread, 4'b0000});
            quotient  <= '0;
            state     <= DIVIDE;
          end

        // code = round(numerator / (16 d)) by repeated subtraction, within 1 to 63
        DIVIDE:
          if (remainder >= divisor && quotient != 9'd63) begin
            remainder <= remainder - divisor;
            quotient  <= quotient + 1'b1;
          end else begin
            trimmed_code <= quotient == 0 ? 6'd1 : 6'(quotient);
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
          else if (recal_pending) restart();
          else if (lost) lock_loss();
          else if (lock_timer == 0 && !locked && !lock_expired) lock_loss();
          else if (timer == 0) begin
            state <= RUN;
            boost <= 1'b0;
            gear  <= 1'b0;
          end

        RUN:
          if (standby_req) enter_standby();
          else if (recal_pending) restart();
          else if (lost) lock_loss();
          else if (lock_timer == 0 && !locked && !lock_expired) lock_loss();

        STANDBY:
          if (!standby_req) begin
            if (calibrated && !recal_pending) wake_up();
            else restart();
          end

        FAIL:
          if (standby_req) enter_standby();
          else if (recal_pending) restart();

        default: start_calibration();
      endcase
    end

  task automatic start_calibration();
    state         <= LOAD;
    calibrated    <= 1'b0;
    have_previous <= 1'b0;
    cal_fail      <= 1'b0;
    busy          <= 1'b1;
    detect_clear  <= 1'b1;
    ring_en       <= 1'b1;
    div_rst       <= 1'b1;
    hold          <= 1'b1;
    force_sel     <= FORCE_MID;
    pump_code     <= 6'd0;
    boost         <= 1'b0;
    gear          <= 1'b0;
  endtask

  // calibration, or with it disabled the loop closed on the register values
  task automatic restart();
    recal_pending <= 1'b0;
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

  task automatic lock_loss();
    lock_lost    <= 1'b1;
    lock_expired <= 1'b1;
    if (restart_en) restart();
  endtask

  task automatic start_gain(input logic [12:0] settle);
    if (force_sel == FORCE_MID) force_sel <= FORCE_LOW;
    second <= 1'b0;
    state  <= GAIN_SETTLE;
    timer  <= settle;
  endtask

  task automatic fail();
    state     <= FAIL;
    cal_fail  <= 1'b1;
    busy      <= 1'b0;
    force_sel <= FORCE_MID;
  endtask

  task automatic close_loop();
    state     <= CLOSE;
    busy      <= 1'b0;
    ring_en   <= 1'b1;
    div_rst   <= 1'b1;
    hold      <= 1'b1;
    force_sel <= FORCE_NONE;
  endtask

  // ring and divider released together; hold opens on the next edge
  task automatic wake_up();
    state        <= WAKE;
    ring_en      <= 1'b1;
    div_rst      <= 1'b0;
    force_sel    <= FORCE_NONE;
    pump_code    <= trimmed_code;
    detect_arm   <= 1'b1;
    lock_timer   <= 11'(LOCK_CYCLES - 1);
    lock_expired <= 1'b0;
  endtask

  task automatic enter_standby();
    state     <= STANDBY;
    ring_en   <= 1'b0;
    div_rst   <= 1'b1;
    hold      <= 1'b1;
    force_sel <= FORCE_NONE;
    boost     <= 1'b0;
    gear      <= 1'b0;
    busy      <= 1'b0;
  endtask

  // lock detector counts while the divider runs in a closed loop and is frozen otherwise
  assign detect_enable = state == WAKE || state == GEAR || state == RUN;

  // cancellation path after the gear shift of a locked loop: bypass off, then integrator, then output
  // once the integrator has settled
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      path_stage <= '0;
      path_timer <= '0;
      aux_bypass <= 1'b1;
      int_reset  <= 1'b1;
      cancel_en  <= 1'b0;
    end else if (state != RUN || !locked) begin
      path_stage <= '0;
      path_timer <= 13'(PATH_CYCLES - 1);
      aux_bypass <= 1'b1;
      int_reset  <= 1'b1;
      cancel_en  <= 1'b0;
    end else if (path_stage != 2'd3) begin
      if (path_timer != 0) path_timer <= path_timer - 1'b1;
      else begin
        path_stage <= path_stage + 1'b1;
        path_timer <= path_stage == 2'd0 ? 13'(RAIL_CYCLES - 1) : 13'(RELEASE_CYCLES - 1);
        case (path_stage)
          2'd0: aux_bypass <= 1'b0;
          2'd1: int_reset <= 1'b0;
          default: cancel_en <= 1'b1;
        endcase
      end
    end

endmodule
