// putbackpll control logic
module putbackpll_logic (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       sleep,
  input  logic       fb,
  input  logic       lk,
  input  logic       sk,
  input  logic [3:0] addr,
  input  logic [7:0] wdata,
  input  logic       we,
  output logic [7:0] rdata,
  output logic [3:0] b,
  output logic [3:0] g,
  output logic [7:0] d,
  output logic       ben,
  output logic [2:0] r,
  output logic       pre_lo,
  output logic       pre_mid,
  output logic       pre_hi,
  output logic       pfd_en,
  output logic       pd_vco,
  output logic       pd_sspd,
  output logic       pd_cp,
  output logic       div_rst,
  output logic       lock,
  output logic [3:0] state
);

  logic               reset_n, lk_sync, sk_sync, sleep_sync;
  logic [4:0]         n;
  logic [2:0]         ratio_code;
  logic               standby, n_write, b_write, g_write, d_write, lol_set, err_set;
  logic [10:0]        count, last_count;
  logic [11:0]        last_difference, trim_difference;
  logic               window, clear;
  logic               band_cold, band_read, band_again;
  logic [3:0]         band_next;
  logic signed [17:0] deviation;
  logic [1:0]         trim_step;
  logic               trim_start, trim_read, trim_last, trim_valid;
  logic [3:0]         trim_code;
  logic               skew_start, skew_run, skew_update, skew_done;
  logic [7:0]         skew_next;
  logic               helper_start, helper, settle, locked_start, locked;
  logic               settle_go, lock_go, timeout, lost;

  // Synchronise the reset and the asynchronous inputs
  reset_sync reset_sync (.clk, .rst_n, .reset_n);
  sync2 lk_sync2    (.clk, .reset_n, .in(lk),    .out(lk_sync));
  sync2 sk_sync2    (.clk, .reset_n, .in(sk),    .out(sk_sync));
  sync2 sleep_sync2 (.clk, .reset_n, .in(sleep), .out(sleep_sync));

  registers registers (
    .clk, .reset_n, .we, .addr, .wdata, .state, .b, .g, .d, .last_count, .last_difference,
    .lol_set, .err_set, .n, .ratio_code, .standby, .n_write, .b_write, .g_write, .d_write, .rdata
  );

  freq_counter freq_counter (.fb, .reset_n, .window, .clear, .count);

  band_search band_search (
    .clk, .reset_n, .cold(band_cold), .read(band_read), .count, .n, .again(band_again),
    .next_band(band_next), .deviation
  );

  gain_trim gain_trim (
    .clk, .reset_n, .start(trim_start), .read(trim_read), .count, .n, .step(trim_step),
    .last(trim_last), .difference(trim_difference), .valid(trim_valid), .code(trim_code)
  );

  skew_cal skew_cal (
    .clk, .reset_n, .start(skew_start), .run(skew_run), .sk(sk_sync), .d, .update(skew_update),
    .done(skew_done), .next_d(skew_next)
  );

  lock_detect lock_detect (
    .clk, .reset_n, .lk(lk_sync), .helper_start, .helper, .settle, .locked_start, .locked,
    .settle_go, .lock_go, .timeout, .lost
  );

  sequencer sequencer (
    .clk, .reset_n, .sleep(sleep_sync), .ratio_code, .standby, .n_write, .b_write, .g_write,
    .d_write, .wdata, .lol_set, .err_set, .last_count, .last_difference, .count, .window, .clear,
    .band_again, .band_next, .deviation, .band_cold, .band_read, .trim_step, .trim_last,
    .trim_difference, .trim_valid, .trim_code, .trim_start, .trim_read, .skew_update, .skew_done,
    .skew_next, .skew_start, .skew_run, .settle_go, .lock_go, .timeout, .lost, .helper_start,
    .helper, .settle, .locked_start, .locked, .state, .b, .g, .d, .ben, .r, .pre_lo, .pre_mid,
    .pre_hi, .pfd_en, .pd_vco, .pd_sspd, .pd_cp, .div_rst, .lock
  );

endmodule
