// Acquire, lock and loss-of-lock detection
module lock_detect (
  input  logic clk,
  input  logic reset_n,
  input  logic lk,             // synchronised lock detector
  input  logic helper_start,   // HELPER entered
  input  logic helper,         // a HELPER edge
  input  logic settle,         // a SETTLE edge
  input  logic locked_start,   // LOCKED entered
  input  logic locked,         // a LOCKED edge
  output logic settle_go,      // lk 8 cycles in a row, power up the pump
  output logic lock_go,        // lk 64 more cycles in a row
  output logic timeout,        // 256 cycles of HELPER and SETTLE
  output logic lost            // 4 misses in a block of 64
);

  logic [7:0] acquire;
  logic [2:0] run;
  logic [5:0] lock_run;
  logic [5:0] block;
  logic [2:0] misses, misses_next;

  assign settle_go   = helper && lk && run == 3'd7;
  assign lock_go     = settle && lk && lock_run == 6'd63;
  assign timeout     = (helper || settle) && acquire == 8'd255 && !settle_go && !lock_go;
  assign misses_next = misses + {2'd0, !lk};
  assign lost        = locked && misses_next >= 3'd4;

  // Time the acquisition over HELPER and SETTLE together
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      acquire  <= 8'd0;
      run      <= 3'd0;
      lock_run <= 6'd0;
    end else if (helper_start) begin
      acquire <= 8'd0;
      run     <= 3'd0;
    end else if (helper || settle) begin
      acquire <= acquire + 8'd1;
      if (settle_go)             lock_run <= 6'd0;
      else if (timeout || lock_go) ;
      else if (helper)           run      <= lk ? run + 3'd1 : 3'd0;
      else                       lock_run <= lk ? lock_run + 6'd1 : 6'd0;
    end
  end

  // Count misses in blocks of 64 while locked
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      block  <= 6'd0;
      misses <= 3'd0;
    end else if (locked_start) begin
      block  <= 6'd0;
      misses <= 3'd0;
    end else if (locked && !lost) begin
      if (block == 6'd63) begin
        block  <= 6'd0;
        misses <= 3'd0;
      end else begin
        block  <= block + 6'd1;
        misses <= misses_next;
      end
    end
  end

endmodule
