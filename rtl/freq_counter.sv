// Frequency counter, fb domain
module freq_counter (
  input  logic        fb,
  input  logic        reset_n,
  input  logic        window,    // clk domain
  input  logic        clear,     // clk domain, clears the count asynchronously
  output logic [10:0] count
);

  logic window_s1, window_s2;
  logic count_clear;

  // Bring the window into the fb domain
  always_ff @(posedge fb or negedge reset_n) begin
    if (!reset_n) begin
      window_s1 <= 1'b0;
      window_s2 <= 1'b0;
    end else begin
      window_s1 <= window;
      window_s2 <= window_s1;
    end
  end

  // Count fb edges inside the window
  assign count_clear = clear | !reset_n;

  always_ff @(posedge fb or posedge count_clear) begin
    if (count_clear) count <= 11'd0;
    else             count <= count + {10'd0, window_s2};
  end

endmodule
