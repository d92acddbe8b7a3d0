`timescale 1ns/1ps

module tb_trabrok_ctrl;

  localparam int  READY_CLOCKS  = 512;
  localparam int  GAP           = 16;    // make-before-break gap
  localparam int  LAT_EN        = 2;     // en edge to core_on, clocks
  localparam int  LAT_SPEED     = 3;     // speed edge to first mode step
  localparam int  SETTLE        = LAT_SPEED + 2 * GAP + 4;
  localparam real TCLK          = 100.0; // 10 MHz
  localparam int  RANDOM_CLOCKS = 40000;
  localparam int  MAX_CLOCKS    = 60000; // watchdog
  localparam logic [4:0] TRIM_RESET = 5'd16;

  logic clk = 1'b0, rst_n = 1'b0, en = 1'b0, speed = 1'b0;
  logic [4:0] trim_in = 5'b01111;
  wire  core_on, bias_fast, cc_small, ready;
  wire [4:0] trim;
  wire [3:0] outs = {core_on, bias_fast, cc_small, ready};  // $isunknown of a concatenation misreads

  trabrok_ctrl dut (
    .clk(clk), .rst_n(rst_n), .en(en), .speed(speed), .trim_in(trim_in),
    .core_on(core_on), .bias_fast(bias_fast), .cc_small(cc_small), .ready(ready), .trim(trim)
  );

  always #(TCLK / 2) clk = ~clk;

  int unsigned passed = 0, failed = 0;
  int          seed = 32'h7ab0_0c71;
  int          cyc = 0;
  int          last_in_change = 0;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 30)
        $display("FAIL at %0t, clock %0d: %s (core_on %b bias_fast %b cc_small %b ready %b trim %b)",
                 $realtime, cyc, what, core_on, bias_fast, cc_small, ready, trim);
    end
  endtask

  function automatic int urand(input int lo, input int hi);
    urand = lo + ($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  // what the pins promise, as clocked by the rising edge
  logic en_q1 = 1'b1, en_q2 = 1'b1;
  logic sp_q1 = 1'b0, sp_q2 = 1'b0;
  int   on_clocks = 0;

  always @(posedge clk) cyc <= cyc + 1;
  always @(en or speed or rst_n) last_in_change = cyc;

  always @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_q1 <= 1'b1; en_q2 <= 1'b1;
      sp_q1 <= 1'b0; sp_q2 <= 1'b0;
      on_clocks <= 0;
    end else begin
      en_q1 <= en;    en_q2 <= en_q1;
      sp_q1 <= speed; sp_q2 <= sp_q1;
      if (!en_q1) on_clocks <= 0;
      else if (en_q2) on_clocks <= (on_clocks < READY_CLOCKS) ? on_clocks + 1 : on_clocks;
    end

  // rule checks, half a clock after each rising edge
  bit   rst_seen = 1'b0;
  logic prev_on = 1'b1, prev_bf = 1'b0, prev_cs = 1'b0, prev_req = 1'b0;
  int   bf_edge = -1000, cs_edge = -1000;
  int   bf_rise_cyc = -1, cs_rise_cyc = -1, bf_fall_cyc = -1, cs_fall_cyc = -1;

  always @(negedge rst_n) rst_seen = 1'b1;

  always @(negedge clk) begin
    if (!rst_n) begin
      check(core_on === 1'b1,   "core_on is 1 in reset");
      check(bias_fast === 1'b0, "bias_fast is 0 in reset");
      check(cc_small === 1'b0,  "cc_small is 0 in reset");
      check(ready === 1'b0,     "ready is 0 in reset");
      check(trim === TRIM_RESET, "trim is 16 in reset");
    end else begin
      check(!$isunknown(outs), "outputs are known");
      check(trim === trim_in, "trim follows the pins");
      check(!(cc_small && !bias_fast), "never cc_small without bias_fast");
      check(core_on || (!bias_fast && !cc_small), "core off: both mode bits 0");
      check(core_on === en_q2, "core_on follows en through two flops");
      check(ready === (on_clocks >= READY_CLOCKS), "ready after 512 clocks on, cleared when off");

      if (rst_seen || !core_on || !prev_on) begin
        bf_edge = -1000;
        cs_edge = -1000;
      end else begin
        if (bias_fast !== prev_bf) begin
          check(cyc - cs_edge >= GAP, "bias_fast edge 16 clocks from a cc_small edge");
          check(bias_fast === prev_req, "bias_fast moves toward the request");
          bf_edge = cyc;
        end
        if (cc_small !== prev_cs) begin
          check(cyc - bf_edge >= GAP, "cc_small edge 16 clocks from a bias_fast edge");
          check(cc_small === prev_req, "cc_small moves toward the request");
          cs_edge = cyc;
        end
      end

      if (cyc - last_in_change >= SETTLE) begin
        check(core_on === en, "core_on settles to en");
        check(bias_fast === (speed & en) && cc_small === (speed & en), "mode settles to speed");
      end
    end
    if (bias_fast && !prev_bf) bf_rise_cyc = cyc;
    if (!bias_fast && prev_bf) bf_fall_cyc = cyc;
    if (cc_small && !prev_cs) cs_rise_cyc = cyc;
    if (!cc_small && prev_cs) cs_fall_cyc = cyc;
    prev_on  = core_on;
    prev_bf  = bias_fast;
    prev_cs  = cc_small;
    prev_req = sp_q2 & core_on;
    rst_seen = !rst_n;
  end

  // core_on must not dip at reset release with en high
  bit watch_on = 1'b0, on_dipped = 1'b0;
  always @(core_on) if (watch_on && core_on !== 1'b1) on_dipped = 1'b1;

  // asynchronous reset values, checked as soon as reset falls
  always @(negedge rst_n) begin
    #1;
    check(core_on === 1'b1 && bias_fast === 1'b0 && cc_small === 1'b0 && ready === 1'b0,
          "reset values at once, without a clock");
    check(trim === TRIM_RESET, "trim 16 at once on reset");
  end

  always @(posedge rst_n) begin
    #1;
    check(trim === trim_in, "trim takes the pins at once on reset release");
  end

  // a trim bit only ever moves to its target: no glitch through another code
  for (genvar k = 0; k < 5; k++) begin : g_trim_bit
    always @(trim[k])
      check(trim[k] === (rst_n ? trim_in[k] : TRIM_RESET[k]),
            $sformatf("trim[%0d] moves only toward its target", k));
  end

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  // inputs move a quarter clock after a rising edge
  task automatic at_quarter();
    @(posedge clk);
    #(TCLK / 4);
  endtask

  task automatic set_speed_and_wait(input bit v);
    at_quarter();
    speed = v;
    clocks(SETTLE);
  endtask

  int c0;
  int release_dips = 0;

  initial begin
    repeat (MAX_CLOCKS) @(posedge clk);
    $display("tb_trabrok_ctrl: %0d passed, %0d failed, stuck after %0d clocks", passed, failed + 1, MAX_CLOCKS);
    $fatal(1, "tb_trabrok_ctrl: watchdog");
  end

  initial begin
    $timeformat(-9, 1, " ns", 12);
    $display("tb_trabrok_ctrl: rules of trabrok_ctrl, %0d random clocks", RANDOM_CLOCKS);

    // reset release with en high, at several clock phases
    for (int k = 0; k < 5; k++) begin
      rst_n = 1'b0;
      en = 1'b1;
      speed = 1'b0;
      trim_in = (k == 0) ? 5'b01111 : 5'(urand(0, 31));
      clocks(2);
      watch_on = 1'b1;
      on_dipped = 1'b0;
      #(0.1 * TCLK + k * 0.2 * TCLK + 1);   // 1 ns off: never on an edge
      rst_n = 1'b1;
      clocks(20);
      watch_on = 1'b0;
      check(!on_dipped, $sformatf("core_on stays 1 through reset release, phase %0d/5", k));
      release_dips += on_dipped;
    end
    $display("tb_trabrok_ctrl: core_on dips at reset release with en high: %0d of 5", release_dips);

    // ready exactly 512 clocks after reset release
    rst_n = 1'b0;
    en = 1'b1;
    at_quarter();
    rst_n = 1'b1;
    c0 = cyc;
    wait (ready === 1'b1);
    @(negedge clk);
    check(cyc - c0 == READY_CLOCKS,
          $sformatf("ready %0d clocks after reset release, wants %0d", cyc - c0, READY_CLOCKS));

    // to fast: bias first, then the small capacitor
    at_quarter();
    speed = 1'b1;
    c0 = cyc;
    clocks(SETTLE);
    @(negedge clk);
    check(bf_rise_cyc - c0 == LAT_SPEED,
          $sformatf("bias_fast rises %0d clocks after speed, wants %0d", bf_rise_cyc - c0, LAT_SPEED));
    check(cs_rise_cyc - bf_rise_cyc == GAP,
          $sformatf("cc_small rises %0d clocks after bias_fast, wants %0d", cs_rise_cyc - bf_rise_cyc, GAP));
    check(bias_fast && cc_small, "fast mode reached");

    // to low power: small capacitor out first, then the bias
    at_quarter();
    speed = 1'b0;
    c0 = cyc;
    clocks(SETTLE);
    @(negedge clk);
    check(cs_fall_cyc - c0 == LAT_SPEED,
          $sformatf("cc_small falls %0d clocks after speed, wants %0d", cs_fall_cyc - c0, LAT_SPEED));
    check(bf_fall_cyc - cs_fall_cyc == GAP,
          $sformatf("bias_fast falls %0d clocks after cc_small, wants %0d", bf_fall_cyc - cs_fall_cyc, GAP));
    check(!bias_fast && !cc_small, "low-power mode reached");

    // en low clears ready with core_on; en high counts again
    at_quarter();
    en = 1'b0;
    c0 = cyc;
    wait (core_on === 1'b0);
    @(negedge clk);
    check(cyc - c0 == LAT_EN, $sformatf("core_on falls %0d clocks after en, wants %0d", cyc - c0, LAT_EN));
    check(ready === 1'b0, "ready falls with core_on");
    clocks(10);
    at_quarter();
    en = 1'b1;
    wait (core_on === 1'b1);
    @(negedge clk);
    c0 = cyc;
    wait (ready === 1'b1);
    @(negedge clk);
    check(cyc - c0 == READY_CLOCKS,
          $sformatf("ready %0d clocks after core_on, wants %0d", cyc - c0, READY_CLOCKS));

    // en low in fast mode takes both mode bits down with the core
    set_speed_and_wait(1'b1);
    at_quarter();
    en = 1'b0;
    wait (core_on === 1'b0);
    @(negedge clk);
    check(!bias_fast && !cc_small && !ready, "core off from fast mode: all low");
    clocks(SETTLE);
    at_quarter();
    en = 1'b1;
    clocks(SETTLE + LAT_EN);
    @(negedge clk);
    check(bias_fast && cc_small, "back on in fast mode after the sequence");

    // speed reversed in the middle of a sequence, at every step
    for (int k = 1; k <= GAP + LAT_SPEED + 2; k++) begin
      set_speed_and_wait(1'b0);
      at_quarter();
      speed = 1'b1;
      clocks(k - 1);
      set_speed_and_wait(1'b0);
      @(negedge clk);
      check(!bias_fast && !cc_small, $sformatf("fast aborted after %0d clocks ends in low power", k));
      set_speed_and_wait(1'b1);
      at_quarter();
      speed = 1'b0;
      clocks(k - 1);
      set_speed_and_wait(1'b1);
      @(negedge clk);
      check(bias_fast && cc_small, $sformatf("low power aborted after %0d clocks ends in fast", k));
    end

    // random inputs at random phases, short pulses and resets among them
    for (int n = 0; n < RANDOM_CLOCKS; ) begin
      int hold, pick;
      pick = urand(0, 99);
      hold = (pick < 30) ? urand(0, 3) : (pick < 80) ? urand(0, 24) : urand(0, 80);
      @(posedge clk);
      #(2 * urand(3, 46) + 1);           // odd ns: never on an edge
      pick = urand(0, 99);
      if (pick < 4) begin
        rst_n = 1'b0;
        #(TCLK * urand(1, 30) / 10.0);
        en = urand(0, 1);
        speed = urand(0, 1);
        #(TCLK * urand(1, 9) / 10.0);
        rst_n = 1'b1;
      end else if (pick < 25) en = ~en;
      else if (pick < 88) speed = ~speed;
      else if (pick < 90) trim_in = 5'(urand(0, 31));
      else begin
        en = urand(0, 1);
        speed = urand(0, 1);
      end
      clocks(hold);
      n += hold + 1;
    end
    en = 1'b1;
    clocks(SETTLE);
    @(negedge clk);

    $display("tb_trabrok_ctrl: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_trabrok_ctrl: %0d checks failed", failed);
    $finish;
  end

endmodule
