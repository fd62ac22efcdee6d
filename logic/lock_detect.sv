module lock_detect #(
    parameter int WIDTH  = 16,
    parameter int WINDOW = 64,
    parameter int GOOD   = 4
) (
    input  logic             clk,
    input  logic             rst_n,
    input  logic [WIDTH-1:0] div_count,
    input  logic             arm,
    input  logic             enable,
    input  logic             clear,
    output logic             locked,
    output logic             lost
);

  logic             armed, running;
  logic [WIDTH-1:0] last_count, base_count, reference_count;
  logic [5:0]       window_cycle;
  logic [2:0]       good_windows;
  logic [WIDTH-1:0] difference;
  logic             in_step;

  // divider edges less reference edges since the base, so a slow drift adds up across windows;
  // the reference count leads by one because the base is taken on the edge that starts the count
  assign difference = div_count - base_count - reference_count;
  assign in_step    = difference == '0 || difference == WIDTH'(1) || difference == '1;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      armed           <= 1'b0;
      running         <= 1'b0;
      last_count      <= '0;
      base_count      <= '0;
      reference_count <= '0;
      window_cycle    <= '0;
      good_windows    <= '0;
      locked          <= 1'b0;
      lost            <= 1'b0;
    end else begin
      last_count <= div_count;
      lost       <= 1'b0;

      if (clear) begin
        armed        <= 1'b0;
        running      <= 1'b0;
        good_windows <= '0;
        locked       <= 1'b0;
      end else if (arm) begin
        armed        <= 1'b1;
        running      <= 1'b0;
        good_windows <= '0;
      end else if (!enable) begin
        // frozen: windows cleared, the lock flag kept
        armed        <= 1'b0;
        running      <= 1'b0;
        good_windows <= '0;
      end else if (armed) begin
        // windows start at the first divider edge
        if (div_count != last_count) begin
          armed           <= 1'b0;
          running         <= 1'b1;
          base_count      <= div_count;
          reference_count <= WIDTH'(1);
          window_cycle    <= '0;
        end
      end else if (running) begin
        reference_count <= reference_count + 1'b1;
        window_cycle    <= window_cycle + 1'b1;
        if (window_cycle == 6'(WINDOW - 1)) begin
          if (in_step) begin
            if (good_windows == 3'(GOOD - 1)) locked <= 1'b1;
            if (good_windows != 3'(GOOD - 1)) good_windows <= good_windows + 1'b1;
          end else begin
            lost            <= locked;
            locked          <= 1'b0;
            good_windows    <= '0;
            base_count      <= div_count;
            reference_count <= WIDTH'(1);
          end
        end
      end
    end

endmodule
