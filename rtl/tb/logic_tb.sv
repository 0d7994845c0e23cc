// Trace replay bench
`timescale 1ps / 1ps
module logic_tb;

  localparam int PERIOD   = 4000;
  localparam int APPLY    = 2000;      // inputs before the rising edge
  localparam int COMPARE  = 1000;      // outputs after it
  localparam int PULSE    = 100;       // fb high time
  localparam int MARGIN   = 50;        // least distance of an fb edge from a clk edge
  localparam int SPACING  = 300;       // least distance between fb edges of an interval
  localparam int FIELDS   = 28;
  localparam int MOST     = 200000;    // cycles a trace can hold
  localparam int REPORTED = 10;        // mismatches printed in full

  // Hold the trace's fields, k, 7 inputs, nfb, 3 times and 16 outputs
  int trace [MOST][FIELDS];
  int cycles;

  logic       clk = 1'b0, fb = 1'b0;
  logic       rst_n = 1'b1, sleep = 1'b0, we = 1'b0, lk = 1'b0, sk = 1'b0;
  logic [3:0] addr = 4'd0;
  logic [7:0] wdata = 8'd0;
  logic [7:0] rdata, d;
  logic [3:0] b, g, state;
  logic [2:0] r;
  logic       ben, pre_lo, pre_mid, pre_hi, pfd_en, pd_vco, pd_sspd, pd_cp, div_rst, lock;

  putbackpll_logic dut (.*);

  // Read the trace named by +trace=
  task automatic read_trace();
    string path, line;
    int file, got, line_number;
    integer v [FIELDS];
    logic unknown;
    if (!$value$plusargs("trace=%s", path)) begin
      $display("error: no +trace=FILE");
      $finish;
    end
    file = $fopen(path, "r");
    if (file == 0) begin
      $display("error: cannot open %s", path);
      $finish;
    end
    cycles = 0;
    line_number = 0;
    while ($fgets(line, file) > 0) begin
      line_number++;
      if (line.len() == 0 || line[0] == "#" || line == "\n") continue;
      got = $sscanf(line, {"%d %d %d %d %d %d %d %d %d %d %d %d %d %d ",
                           "%d %d %d %d %d %d %d %d %d %d %d %d %d %d"},
                    v[0], v[1], v[2], v[3], v[4], v[5], v[6], v[7], v[8], v[9], v[10], v[11],
                    v[12], v[13], v[14], v[15], v[16], v[17], v[18], v[19], v[20], v[21], v[22],
                    v[23], v[24], v[25], v[26], v[27]);
      // Refuse x or z, which %d reads, and short lines
      unknown = 1'b0;
      foreach (v[i]) unknown |= $isunknown(v[i]);
      // Refuse fb edges that the format does not allow
      if (v[8] < 0 || v[8] > 3) unknown = 1'b1;
      for (int e = 0; e < 3; e++) begin
        if (e >= v[8] && v[9 + e] != -1) unknown = 1'b1;
        if (e < v[8] && (v[9 + e] < MARGIN || v[9 + e] > PERIOD - MARGIN)) unknown = 1'b1;
        if (e > 0 && e < v[8] && v[9 + e] - v[8 + e] < SPACING) unknown = 1'b1;
      end
      if (got != FIELDS || unknown || v[0] != cycles + 1 || cycles >= MOST) begin
        $display("error: garbled trace line %0d of %s", line_number, path);
        $finish;
      end
      foreach (v[i]) trace[cycles][i] = v[i];
      cycles++;
    end
    $fclose(file);
    if (cycles == 0) begin
      $display("error: no cycles in %s", path);
      $finish;
    end
  endtask

  function automatic string field_name(int i);
    string names [16] = '{"state", "b", "g", "d", "ben", "r", "pre_lo", "pre_mid", "pre_hi",
                          "pfd_en", "pd_vco", "pd_sspd", "pd_cp", "div_rst", "lock", "rdata"};
    return names[i];
  endfunction

  // Gather the outputs in trace order
  function automatic logic [7:0] output_value(int i);
    case (i)
      0:  return {4'd0, state};
      1:  return {4'd0, b};
      2:  return {4'd0, g};
      3:  return d;
      4:  return {7'd0, ben};
      5:  return {5'd0, r};
      6:  return {7'd0, pre_lo};
      7:  return {7'd0, pre_mid};
      8:  return {7'd0, pre_hi};
      9:  return {7'd0, pfd_en};
      10: return {7'd0, pd_vco};
      11: return {7'd0, pd_sspd};
      12: return {7'd0, pd_cp};
      13: return {7'd0, div_rst};
      14: return {7'd0, lock};
      default: return rdata;
    endcase
  endfunction

  int mismatches = 0;
  int reported = 0;
  int fb_edges = 0;

  initial begin
    read_trace();
    $display("progress: %0d cycles", cycles);
    // Start in reset, as the model does
    #1 rst_n = 1'b0;
    fork
      // Run clk, rising at k * PERIOD
      for (int k = 1; k <= cycles + 1; k++) begin
        #(longint'(k) * PERIOD - PERIOD / 2 - $time) clk = 1'b0;
        #(PERIOD / 2) clk = 1'b1;
      end
      // Apply the inputs for edge k half a period before it
      for (int k = 1; k <= cycles; k++) begin
        #(longint'(k) * PERIOD - APPLY - $time);
        rst_n = trace[k-1][1][0];
        sleep = trace[k-1][2][0];
        we    = trace[k-1][3][0];
        addr  = trace[k-1][4][3:0];
        wdata = trace[k-1][5][7:0];
        lk    = trace[k-1][6][0];
        sk    = trace[k-1][7][0];
      end
      // Place the fb edges of each interval
      for (int k = 1; k <= cycles; k++) begin
        for (int e = 0; e < trace[k-1][8]; e++) begin
          #(longint'(k - 1) * PERIOD + trace[k-1][9 + e] - $time);
          fb = 1'b1;
          fb_edges++;
          #(PULSE) fb = 1'b0;
        end
      end
      // Compare the outputs after each edge, where X or Z never matches
      for (int k = 1; k <= cycles; k++) begin
        logic bad;
        #(longint'(k) * PERIOD + COMPARE - $time);
        bad = 1'b0;
        for (int i = 0; i < 16; i++) begin
          if (output_value(i) !== 8'(trace[k-1][12 + i])) begin
            bad = 1'b1;
            if (reported < REPORTED) begin
              $display("mismatch: cycle %0d %s rtl %0d model %0d", k, field_name(i),
                       output_value(i), trace[k-1][12 + i]);
              reported++;
            end
          end
        end
        if (bad) mismatches++;
        if (k % 1000 == 0) $display("progress: cycle %0d, %0d mismatching", k, mismatches);
      end
    join
    $display("cycles %0d mismatches %0d", cycles, mismatches);
    $finish;
  end

endmodule
