// Sequencer and standby controller
module sequencer (
  input  logic               clk,
  input  logic               reset_n,
  input  logic               sleep,            // synchronised
  // register file
  input  logic [2:0]         ratio_code,
  input  logic               standby,
  input  logic               n_write,
  input  logic               b_write,
  input  logic               g_write,
  input  logic               d_write,
  input  logic [7:0]         wdata,
  output logic               lol_set,
  output logic               err_set,
  output logic [10:0]        last_count,
  output logic [11:0]        last_difference,
  // frequency counter
  input  logic [10:0]        count,
  output logic               window,
  output logic               clear,
  // band search
  input  logic               band_again,
  input  logic [3:0]         band_next,
  input  logic signed [17:0] deviation,
  output logic               band_cold,
  output logic               band_read,
  // gain trim
  input  logic [1:0]         trim_step,
  input  logic               trim_last,
  input  logic [11:0]        trim_difference,
  input  logic               trim_valid,
  input  logic [3:0]         trim_code,
  output logic               trim_start,
  output logic               trim_read,
  // skew calibration
  input  logic               skew_update,
  input  logic               skew_done,
  input  logic [7:0]         skew_next,
  output logic               skew_start,
  output logic               skew_run,
  // acquire and lock
  input  logic               settle_go,
  input  logic               lock_go,
  input  logic               timeout,
  input  logic               lost,
  output logic               helper_start,
  output logic               helper,
  output logic               settle,
  output logic               locked_start,
  output logic               locked,
  // analog controls
  output logic [3:0]         state,
  output logic [3:0]         b,
  output logic [3:0]         g,
  output logic [7:0]         d,
  output logic               ben,
  output logic [2:0]         r,
  output logic               pre_lo,
  output logic               pre_mid,
  output logic               pre_hi,
  output logic               pfd_en,
  output logic               pd_vco,
  output logic               pd_sspd,
  output logic               pd_cp,
  output logic               div_rst,
  output logic               lock
);

  localparam logic [3:0] RESET = 4'd0, BIAS = 4'd1, BAND = 4'd2, TRIM = 4'd3, PRESET = 4'd4,
                         HELPER = 4'd5, SETTLE = 4'd6, SKEWCAL = 4'd7, LOCKED = 4'd8,
                         STANDBY = 4'd9, WAKE_PRESET = 4'd10, WAKE_BAND = 4'd11, ERROR = 4'd12;

  logic [8:0]  timer, timer_next, tick, settle_end, window_end, read_at;
  logic [3:0]  state_next, b_next, g_next;
  logic [7:0]  d_next;
  logic [10:0] last_count_next;
  logic [11:0] last_difference_next;
  logic        window_next, clear_next;
  logic        codes_valid, codes_valid_next, skew_valid, skew_valid_next;
  logic        timeouts, timeouts_next;
  logic        request, restart, cold, measure;
  logic        trim_second, trim_high;
  logic [3:0]  code_data;
  logic [2:0]  ratio;

  assign trim_second = trim_step[0];
  assign trim_high   = trim_step[1];
  assign code_data   = wdata[3:0];

  // Time a measurement by its settle, window and guard of 4
  always_comb begin
    settle_end = 9'd6;
    window_end = 9'd70;
    read_at    = 9'd73;
    if (state == TRIM) begin
      settle_end = trim_second ? 9'd6 : 9'd16;
      window_end = settle_end + 9'd256;
      read_at    = window_end + 9'd3;
    end else if (state == WAKE_BAND) begin
      settle_end = 9'd2;
      window_end = 9'd66;
      read_at    = 9'd69;
    end
  end

  assign tick    = timer + 9'd1;
  assign request = sleep | standby;
  assign restart = n_write && state != RESET && state != BIAS && state != STANDBY;

  // Hold every register unless a step changes it
  always_comb begin
    state_next           = state;
    timer_next           = timer;
    window_next          = window;
    clear_next           = clear;
    b_next               = b;
    g_next               = g;
    d_next               = d;
    codes_valid_next     = codes_valid && !n_write;
    skew_valid_next      = skew_valid;
    timeouts_next        = timeouts;
    last_count_next      = last_count;
    last_difference_next = last_difference;
    band_cold    = 1'b0;
    band_read    = 1'b0;
    trim_start   = 1'b0;
    trim_read    = 1'b0;
    skew_start   = 1'b0;
    skew_run     = 1'b0;
    helper_start = 1'b0;
    helper       = 1'b0;
    settle       = 1'b0;
    locked_start = 1'b0;
    locked       = 1'b0;
    lol_set      = 1'b0;
    err_set      = 1'b0;
    cold         = 1'b0;
    measure      = 1'b0;

    // Restart on a new N, then standby, then the state's own step
    if (restart) begin
      cold = 1'b1;
    end else if (request && state != RESET && state != STANDBY) begin
      state_next = STANDBY;
    end else if (state == STANDBY) begin
      if (!request) begin
        if (codes_valid_next) begin
          state_next = WAKE_PRESET;
          timer_next = 9'd0;
        end else begin
          cold = 1'b1;
        end
      end
    end else begin
      case (state)
        RESET: begin
          state_next = BIAS;
          timer_next = 9'd0;
        end
        BIAS: begin
          if (timer == 9'd31) cold = 1'b1;
          else                timer_next = tick;
        end
        BAND, TRIM, WAKE_BAND: begin
          timer_next  = tick;
          clear_next  = tick < 9'd2;
          window_next = tick >= settle_end && tick < window_end;
          if (timer == read_at) begin
            last_count_next = count;
            if (state == BAND) begin
              band_read = 1'b1;
              b_next    = band_next;
              if (band_again) begin
                measure = 1'b1;
              end else begin
                state_next = TRIM;
                trim_start = 1'b1;
                measure    = 1'b1;
              end
            end else if (state == TRIM) begin
              trim_read = 1'b1;
              if (!trim_last) begin
                measure = 1'b1;
              end else begin
                last_difference_next = trim_difference;
                if (trim_valid) begin
                  g_next     = trim_code;
                  state_next = PRESET;
                  timer_next = 9'd0;
                end else begin
                  err_set    = 1'b1;
                  state_next = ERROR;
                end
              end
            end else begin
              // Move the band by one where the count is off by more than 2
              if (deviation > 18'sd40 && b != 4'd15)       b_next = b + 4'd1;
              else if (deviation < -18'sd40 && b != 4'd0) b_next = b - 4'd1;

              // Preset for two cycles only: the filter sits at pre_mid already, and r must
              // change inside the divider's reset
              state_next = PRESET;
              timer_next = 9'd6;
            end
          end
        end
        PRESET, WAKE_PRESET: begin
          if (timer == 9'd7) begin
            if (state == PRESET) begin
              state_next   = HELPER;
              helper_start = 1'b1;
            end else begin
              state_next = WAKE_BAND;
              measure    = 1'b1;
            end
          end else begin
            timer_next = tick;
          end
        end
        HELPER, SETTLE: begin
          helper = state == HELPER;
          settle = state == SETTLE;
          if (settle_go) begin
            state_next = SETTLE;
          end else if (lock_go) begin
            if (skew_valid) begin
              state_next   = LOCKED;
              locked_start = 1'b1;
            end else begin
              state_next = SKEWCAL;
              skew_start = 1'b1;
            end
          end else if (timeout) begin
            if (timeouts) begin
              cold = 1'b1;
            end else begin
              timeouts_next = 1'b1;
              state_next    = PRESET;
              timer_next    = 9'd0;
            end
          end
        end
        SKEWCAL: begin
          skew_run = 1'b1;
          if (skew_update) d_next = skew_next;
          if (skew_done) begin
            skew_valid_next = 1'b1;
            state_next      = LOCKED;
            locked_start    = 1'b1;
          end
        end
        LOCKED: begin
          locked = 1'b1;
          if (lost) begin
            lol_set      = 1'b1;
            state_next   = HELPER;
            helper_start = 1'b1;
          end
        end
        default: ;
      endcase
    end

    // Enter the band search cold
    if (cold) begin
      state_next       = BAND;
      codes_valid_next = 1'b0;
      skew_valid_next  = 1'b0;
      timeouts_next    = 1'b0;
      band_cold        = 1'b1;
      b_next           = 4'd7;
      measure          = 1'b1;
    end
    if (locked_start) begin
      codes_valid_next = 1'b1;
      timeouts_next    = 1'b0;
    end

    // Start a measurement
    if (measure) begin
      timer_next  = 9'd0;
      window_next = 1'b0;
      clear_next  = 1'b1;
    end

    // Let manual codes win over the sequence
    if (b_write) b_next = code_data;
    if (g_write) g_next = code_data;
    if (d_write) d_next = wdata;
  end

  always_ff @(posedge clk or negedge reset_n) begin
    if (!reset_n) begin
      state           <= RESET;
      timer           <= 9'd0;
      window          <= 1'b0;
      clear           <= 1'b1;
      b               <= 4'd8;
      g               <= 4'd8;
      d               <= 8'd128;
      codes_valid     <= 1'b0;
      skew_valid      <= 1'b0;
      timeouts        <= 1'b0;
      last_count      <= 11'd0;
      last_difference <= 12'd0;
    end else begin
      state           <= state_next;
      timer           <= timer_next;
      window          <= window_next;
      clear           <= clear_next;
      b               <= b_next;
      g               <= g_next;
      d               <= d_next;
      codes_valid     <= codes_valid_next;
      skew_valid      <= skew_valid_next;
      timeouts        <= timeouts_next;
      last_count      <= last_count_next;
      last_difference <= last_difference_next;
    end
  end

  // Decode the analog controls from the state
  always_comb begin
    pd_vco  = 1'b0;
    pd_sspd = 1'b1;
    pfd_en  = 1'b0;
    div_rst = 1'b0;
    pre_lo  = 1'b0;
    pre_mid = 1'b0;
    pre_hi  = 1'b0;
    ratio   = 3'd0;
    case (state)
      RESET:       begin pd_vco = 1'b1; div_rst = 1'b1; end
      BIAS:        begin pd_vco = 1'b1; div_rst = 1'b1; pre_mid = 1'b1; end
      BAND:        begin pre_mid = 1'b1; div_rst = clear; end
      TRIM:        begin pre_lo = !trim_high; pre_hi = trim_high; div_rst = clear; end
      PRESET:      begin
                     pre_mid = 1'b1;
                     div_rst = 1'b1;
                     ratio   = ratio_code;
                     // Enable the helper one cycle before divn's release, so that it sees refd
                     pfd_en  = timer == 9'd7;
                   end
      HELPER:      begin pfd_en = 1'b1; ratio = ratio_code; end
      SETTLE:      begin pfd_en = 1'b1; pd_sspd = 1'b0; ratio = ratio_code; end
      SKEWCAL:     begin pd_sspd = 1'b0; ratio = ratio_code; end
      LOCKED:      begin pd_sspd = 1'b0; ratio = ratio_code; end
      STANDBY:     begin pd_vco = 1'b1; div_rst = 1'b1; end
      WAKE_PRESET: begin pre_mid = 1'b1; div_rst = 1'b1; end
      WAKE_BAND:   pre_mid = 1'b1;
      ERROR:       begin pd_vco = 1'b1; div_rst = 1'b1; end
      default:     begin pd_vco = 1'b1; div_rst = 1'b1; end
    endcase
  end

  // Load r only on an edge inside the divider's reset, which lasts two cycles or more, so that
  // divn never counts with a ratio that changed under it. r has no reset of its own: an
  // asynchronous reset would change it outside div_rst, and RESET, with the ring off and div_rst
  // high, loads 0 on its first edge.
  always_ff @(posedge clk) begin
    if (div_rst) r <= ratio;
  end

  assign pd_cp = pd_sspd;
  assign ben   = skew_valid && state != SKEWCAL;
  assign lock  = state == LOCKED;

endmodule
