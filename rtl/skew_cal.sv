// Skew calibration
module skew_cal (
  input  logic       clk,
  input  logic       reset_n,
  input  logic       start,      // first step, of 64 codes
  input  logic       run,        // a calibration edge
  input  logic       sk,         // synchronised, 1 when B samples late
  input  logic [7:0] d,
  output logic       update,     // d takes next_d at this edge
  output logic       done,       // the last step ends at this edge
  output logic [7:0] next_d
);

  logic [4:0] cycle;          // 20 cycles a step
  logic [4:0] ones, ones_next;
  logic [2:0] step;
  logic [7:0] size;
  logic       late;
  logic [8:0] up;

  // Count late decisions after 4 cycles for the comparator
  assign ones_next = ones + {4'd0, sk && cycle >= 5'd4};
  assign late      = ones_next >= 5'd9;
  assign update    = run && cycle == 5'd19;
  assign done      = update && step == 3'd7;

  // Halve the step, ending with two steps of 1
  always_comb begin
    case (step)
      3'd0:    size = 8'd64;
      3'd1:    size = 8'd32;
      3'd2:    size = 8'd16;
      3'd3:    size = 8'd8;
      3'd4:    size = 8'd4;
      3'd5:    size = 8'd2;
      default: size = 8'd1;
    endcase
  end

  // Delay ckb less when B samples late, clamped at the code's ends
  assign up     = {1'b0, d} + {1'b0, size};
  assign next_d = late ? (d > size ? d - size : 8'd0)
                       : (up[8] ? 8'd255 : up[7:0]);

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      cycle <= 5'd0;
      ones  <= 5'd0;
      step  <= 3'd0;
    end else if (start) begin
      cycle <= 5'd0;
      ones  <= 5'd0;
      step  <= 3'd0;
    end else if (run) begin
      if (update) begin
        cycle <= 5'd0;
        ones  <= 5'd0;
        step  <= step + 3'd1;
      end else begin
        cycle <= cycle + 5'd1;
        ones  <= ones_next;
      end
    end
  end

endmodule
