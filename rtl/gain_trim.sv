// Gain trim
module gain_trim (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        start,        // first window at pre_lo
  input  logic        read,         // a window's count is read at this edge
  input  logic [10:0] count,
  input  logic [4:0]  n,
  output logic [1:0]  step,         // 0 and 1 at pre_lo, 2 and 3 at pre_hi
  output logic        last,
  output logic [11:0] difference,   // pre_hi minus pre_lo, two's complement
  output logic        valid,
  output logic [3:0]  code
);

  logic [11:0] sum_lo, sum_hi;
  logic signed [13:0] full_difference;

  // Difference of the sums, with this edge's count
  assign last            = step == 2'd3;
  assign full_difference = $signed({2'b0, sum_hi} + {3'b0, count}) - $signed({2'b0, sum_lo});
  assign difference      = full_difference[11:0];

  trim_table table_lookup (
    .n          (n),
    .difference (full_difference),
    .code       (code),
    .valid      (valid)
  );

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      step   <= 2'd0;
      sum_lo <= 12'd0;
      sum_hi <= 12'd0;
    end else if (start) begin
      step <= 2'd0;
    end else if (read) begin
      case (step)
        2'd0:    sum_lo <= {1'b0, count};
        2'd1:    sum_lo <= sum_lo + {1'b0, count};
        2'd2:    sum_hi <= {1'b0, count};
        default: ;
      endcase
      if (!last) step <= step + 2'd1;
    end
  end

endmodule
