`timescale 1ns/1ps

// reset from the unknown power-up state: no output may stay x or z
module tb_reset;

  localparam real TCLK    = 100.0;
  localparam int  TRIALS  = 200;
  localparam int  OUTPUTS = 9;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b0, speed = 1'b0;
  logic [4:0] trim_in = 5'b00000;
  bit   clk_on = 1'b0;
  wire  core_on, bias_fast, cc_small, ready;
  wire [4:0] trim;
  wire [OUTPUTS-1:0] outs = {core_on, bias_fast, cc_small, ready, trim};  // $isunknown of a concatenation misreads
  localparam logic [OUTPUTS-1:0] RESET_STATE = {4'b1000, 5'd16};

  trabrok_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .speed(speed), .trim_in(trim_in),
    .core_on(core_on), .bias_fast(bias_fast), .cc_small(cc_small), .ready(ready), .trim(trim)
  );

  always #(TCLK / 2) if (clk_on) clk = ~clk;

  int unsigned passed = 0, failed = 0;
  int          seed = 32'h5e7_1a2b;

  // outputs seen as x or z after reset, one bit each
  logic [OUTPUTS-1:0] unknown_seen = '0;
  int unsigned        unknown_outputs = 0;

  function automatic int urand(input int lo, input int hi);
    urand = lo + ($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 20) $display("FAIL at %0t: %s (outputs %b)", $realtime, what, outs);
    end
  endtask

  task automatic check_known(input string when);
    for (int k = 0; k < OUTPUTS; k++)
      if ($isunknown(outs[k])) unknown_seen[k] = 1'b1;
    check(!$isunknown(outs), {"no x or z on any output ", when});
  endtask

  task automatic check_reset_state(input string when);
    check_known(when);
    check(outs === RESET_STATE, {"core_on 1, bias_fast 0, cc_small 0, ready 0, trim 16 ", when});
  endtask

  // outputs stay known on every edge out of reset
  bit armed = 1'b0;
  always @(outs) if (armed) check_known("after reset");

  initial begin
    $timeformat(-9, 1, " ns", 12);

    // power-up: flops unknown, clock stopped, then reset alone
    en = urand(0, 1);
    speed = urand(0, 1);
    trim_in = 5'(urand(0, 31));
    #(TCLK);
    rst_n = 1'b0;
    #1;
    check_reset_state("after reset with the clock stopped");
    armed = 1'b1;

    for (int t = 0; t < TRIALS; t++) begin
      // random inputs during reset, clock running or stopped
      clk_on = urand(0, 3) != 0;
      repeat (urand(1, 6)) begin
        #(2 * urand(3, 46) + 1);
        en = urand(0, 1);
        speed = urand(0, 1);
        if (urand(0, 3) == 0) trim_in = 5'(urand(0, 31));
      end
      check_reset_state("during reset");
      clk_on = 1'b1;
      #(2 * urand(3, 46) + 1);
      rst_n = 1'b1;
      repeat (urand(1, 120)) begin
        #(TCLK * urand(1, 8) + 2 * urand(3, 46) + 1);
        en = urand(0, 1);
        speed = urand(0, 1);
        if (urand(0, 15) == 0) trim_in = 5'(urand(0, 31));
      end
      check_known("while running");
      #(2 * urand(3, 46) + 1);
      rst_n = 1'b0;
      #1;
      check_reset_state("at once on reset");
    end

    for (int k = 0; k < OUTPUTS; k++) unknown_outputs += unknown_seen[k];
    $display("tb_reset: %0d outputs unknown after reset (%b, core_on first)", unknown_outputs, unknown_seen);
    $display("tb_reset: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_reset: %0d checks failed", failed);
    $finish;
  end

endmodule
