// Register file
module registers (
  input  logic        clk,
  input  logic        reset_n,
  input  logic        we,
  input  logic [3:0]  addr,
  input  logic [7:0]  wdata,
  input  logic [3:0]  state,
  input  logic [3:0]  b,
  input  logic [3:0]  g,
  input  logic [7:0]  d,
  input  logic [10:0] last_count,
  input  logic [11:0] last_difference,
  input  logic        lol_set,      // loss of lock
  input  logic        err_set,      // trim outside the table
  output logic [4:0]  n,
  output logic [2:0]  ratio_code,   // N / 2 - 10 for divn
  output logic        standby,
  output logic        n_write,      // accepted N write
  output logic        b_write,      // accepted manual codes
  output logic        g_write,
  output logic        d_write,
  output logic [7:0]  rdata
);

  localparam logic [3:0] LOCKED = 4'd8, STANDBY = 4'd9, ERROR = 4'd12;

  localparam logic [3:0] CTRL = 4'd0, N_RATIO = 4'd1, BAND = 4'd2, GAIN = 4'd3, SKEW = 4'd4,
                         STATUS = 4'd5, COUNT_LO = 4'd6, COUNT_HI = 4'd7, DIFF_LO = 4'd8,
                         DIFF_HI = 4'd9;

  logic lol, err, manual, refused, lock, ctrl_reserved, status_reserved, status_clear;

  // Accept a write or refuse it
  assign manual  = state == STANDBY || state == ERROR;
  assign n_write = we && addr == N_RATIO && !wdata[0] && wdata >= 8'd20 && wdata <= 8'd28;
  assign b_write = we && addr == BAND && manual && wdata < 8'd16;
  assign g_write = we && addr == GAIN && manual && wdata < 8'd16;
  assign d_write = we && addr == SKEW && manual;

  assign ctrl_reserved   = wdata[7:1] != 7'd0;
  assign status_reserved = {wdata[7], wdata[4:0]} != 6'd0;

  always_comb begin
    refused = 1'b0;
    if (we) begin
      case (addr)
        CTRL:    refused = ctrl_reserved;
        N_RATIO: refused = !n_write;
        BAND:    refused = !b_write;
        GAIN:    refused = !g_write;
        SKEW:    refused = !d_write;
        STATUS:  refused = status_reserved;
        default: refused = 1'b1;
      endcase
    end
  end

  // Clear the sticky flags by a status write of bits 5 and 6 alone
  assign status_clear = we && addr == STATUS && !refused;

  // Hold the control bits and sticky flags, a set winning over a status clear
  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      n       <= 5'd24;
      standby <= 1'b0;
      lol     <= 1'b0;
      err     <= 1'b0;
    end else begin
      if (n_write) n <= wdata[4:0];
      if (we && addr == CTRL && !refused) standby <= wdata[0];
      if (lol_set)                       lol <= 1'b1;
      else if (status_clear && wdata[5]) lol <= 1'b0;
      if (err_set || refused)            err <= 1'b1;
      else if (status_clear && wdata[6]) err <= 1'b0;
    end
  end

  assign ratio_code = 3'(n[4:1] - 4'd10);

  // Read back, registered
  assign lock = state == LOCKED;

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      rdata <= 8'd0;
    end else begin
      case (addr)
        CTRL:     rdata <= {7'd0, standby};
        N_RATIO:  rdata <= {3'd0, n};
        BAND:     rdata <= {4'd0, b};
        GAIN:     rdata <= {4'd0, g};
        SKEW:     rdata <= d;
        STATUS:   rdata <= {1'b0, err, lol, lock, state};
        COUNT_LO: rdata <= last_count[7:0];
        COUNT_HI: rdata <= {5'd0, last_count[10:8]};
        DIFF_LO:  rdata <= last_difference[7:0];
        DIFF_HI:  rdata <= {4'd0, last_difference[11:8]};
        default:  rdata <= 8'd0;
      endcase
    end
  end

endmodule
