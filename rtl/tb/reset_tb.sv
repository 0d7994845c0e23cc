// Reset test
`timescale 1ps / 1ps
module reset_tb;

  localparam int PERIOD  = 4000;
  localparam int HOLD    = 10;      // cycles in reset
  localparam int AFTER   = 200;     // cycles after the release
  localparam int FB_HALF = 1667;    // fb at f / 20 of about 6 GHz

  logic       clk = 1'b0, fb = 1'b0, fb_run = 1'b0;
  logic       rst_n, sleep, we, lk, sk;
  logic [3:0] addr;
  logic [7:0] wdata;
  logic [7:0] rdata, d;
  logic [3:0] b, g, state;
  logic [2:0] r;
  logic       ben, pre_lo, pre_mid, pre_hi, pfd_en, pd_vco, pd_sspd, pd_cp, div_rst, lock;

  int failures = 0;
  int checks = 0;

  putbackpll_logic dut (.*);

  // Run clk, rising at k * PERIOD, and fb while fb_run is set
  always #(PERIOD / 2) clk = !clk;
  always #(FB_HALF) fb = fb_run ? !fb : 1'b0;

  // Fail on any X or Z at an output, 1 ns after a rising edge
  task automatic check(string phase, int cycle);
    logic [53:0] all;
    @(posedge clk);
    #1000;
    all = {rdata, b, g, d, ben, r, pre_lo, pre_mid, pre_hi, pfd_en, pd_vco, pd_sspd, pd_cp,
           div_rst, lock, state};
    checks++;
    if ($isunknown(all)) begin
      failures++;
      if (failures <= 10)
        $display("unknown: %s cycle %0d outputs %b", phase, cycle, all);
    end
  endtask

  // Hold reset with defined inputs, release it, and watch the outputs
  task automatic run(string phase, logic fb_on);
    fb_run = fb_on;
    @(negedge clk);
    rst_n = 1'b0;
    sleep = 1'b0;
    we    = 1'b0;
    lk    = 1'b0;
    sk    = 1'b0;
    addr  = 4'd5;
    wdata = 8'd0;
    for (int k = 0; k < HOLD; k++) check(phase, k);
    @(negedge clk);
    rst_n = 1'b1;
    for (int k = 0; k < AFTER; k++) check(phase, HOLD + k);
    $display("progress: %s, %0d checks, %0d failures", phase, checks, failures);
  endtask

  initial begin
    // Power up with every input unknown
    {rst_n, sleep, we, lk, sk, addr, wdata} = 'x;
    #(3 * PERIOD);
    run("fb running", 1'b1);
    run("fb idle", 1'b0);
    $display("reset checks %0d failures %0d", checks, failures);
    $finish;
  end

endmodule
