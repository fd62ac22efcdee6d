module mash (
    input  logic        clk_div,
    input  logic        rst_n,
    input  logic [4:0]  n_int,
    input  logic [15:0] frac,
    output logic [4:0]  modulus
);

  // reset synchroniser
  logic [1:0] reset_sync;
  logic       run;

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) reset_sync <= 2'b00;
    else        reset_sync <= {reset_sync[0], 1'b1};

  assign run = reset_sync[1];

  // The divider takes each modulus a period after it is presented, so four periods from release run
  // at n_int unless something is added, and the pattern would start 4 frac ring cycles late of its
  // mean, a phase step that the loop must take up after every wake. The fraction of 4 frac is loaded
  // into the first accumulator and its whole part, frac[15:14], carried in the third and fourth periods.
  logic [1:0] whole, whole_first;
  assign whole       = frac[15:14];
  assign whole_first = whole - {1'b0, whole[1]};

  // three cascaded accumulators
  logic [15:0] acc1, acc2, acc3;
  logic [16:0] sum1, sum2, sum3;

  assign sum1 = {1'b0, acc1} + {1'b0, frac};
  assign sum2 = {1'b0, acc2} + {1'b0, sum1[15:0]};
  assign sum3 = {1'b0, acc3} + {1'b0, sum2[15:0]};

  // error cancellation
  logic              carry2_d, carry3_d, carry3_dd;
  logic signed [3:0] offset_next, offset;

  assign offset_next = $signed({3'b000, sum1[16]})
                     + $signed({3'b000, sum2[16]}) - $signed({3'b000, carry2_d})
                     + $signed({3'b000, sum3[16]}) - $signed({2'b00, carry3_d, 1'b0})
                     + $signed({3'b000, carry3_dd});

  always_ff @(posedge clk_div or negedge rst_n)
    if (!rst_n) begin
      acc1      <= '0;
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
      offset    <= '0;
    end else if (!run) begin
      acc1      <= {frac[13:0], 2'b00};
      acc2      <= '0;
      acc3      <= '0;
      carry2_d  <= 1'b0;
      carry3_d  <= 1'b0;
      carry3_dd <= 1'b0;
      offset    <= reset_sync[0] ? {3'b000, whole[1]} : {2'b00, whole_first};
    end else begin
      acc1      <= sum1[15:0];
      acc2      <= sum2[15:0];
      acc3      <= sum3[15:0];
      carry2_d  <= sum2[16];
      carry3_d  <= sum3[16];
      carry3_dd <= carry3_d;
      offset    <= offset_next;
    end

  // The offset is registered instead of the sum because an asynchronous reset
  // must load a constant. With n_int static, the modulus settles one 5-bit add
  // after clock-to-q.
  assign modulus = n_int + {offset[3], offset};

endmodule
