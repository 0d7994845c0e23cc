// Band search
module band_search (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        cold,        // start a search over all 16 bands
  input  logic        read,        // a window's count is read at this edge
  input  logic [10:0] count,
  input  logic [4:0]  n,
  output logic        again,       // measure once more, at next_band
  output logic [3:0]  next_band,
  output logic signed [17:0] deviation    // 20 count - 64 N
);

  logic [3:0]  low, high, mid, low_next, high_next;
  logic        held, held_next, neighbour, fast, nearer;
  logic [10:0] count_high;
  logic signed [17:0] deviation_high;

  // Compare the count with 64 N / 20
  assign deviation      = $signed({2'd0, count, 4'd0} + {4'd0, count, 2'd0})
                        - $signed({6'd0, n, 6'd0});
  assign deviation_high = $signed({2'd0, count_high, 4'd0} + {4'd0, count_high, 2'd0})
                        - $signed({6'd0, n, 6'd0});
  assign fast   = deviation > 18'sd0;
  assign nearer = (deviation < 0 ? -deviation : deviation)
                < (deviation_high < 0 ? -deviation_high : deviation_high);
  assign mid    = 4'((5'(low) + 5'(high)) >> 1);

  // Narrow the range by the step's count
  always_comb begin
    low_next  = low;
    high_next = high;
    held_next = held;
    if (fast) begin
      low_next = mid + 4'd1;
    end else begin
      high_next = mid;
      held_next = 1'b1;
    end
  end

  // Choose the next band, or the result
  always_comb begin
    again     = 1'b0;
    next_band = low_next;
    if (neighbour) begin
      // Keep the neighbour below only if its count is nearer the target
      next_band = nearer ? low - 4'd1 : low;
    end else if (low_next < high_next) begin
      again     = 1'b1;
      next_band = 4'((5'(low_next) + 5'(high_next)) >> 1);
    end else if (low_next != 4'd0 && held_next) begin
      again     = 1'b1;
      next_band = low_next - 4'd1;
    end
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      low        <= 4'd0;
      high       <= 4'd15;
      held       <= 1'b0;
      neighbour  <= 1'b0;
      count_high <= 11'd0;
    end else if (cold) begin
      low       <= 4'd0;
      high      <= 4'd15;
      held      <= 1'b0;
      neighbour <= 1'b0;
    end else if (read && !neighbour) begin
      low  <= low_next;
      high <= high_next;
      held <= held_next;
      if (!fast) count_high <= count;
      if (!(low_next < high_next) && low_next != 4'd0 && held_next) neighbour <= 1'b1;
    end
  end

endmodule
