`timescale 1ns/1ps

// trabrok_ctrl driving the real-number model as in the ip
module tb_model;

  localparam int  GAP        = 16;     // make-before-break gap
  localparam int  LAT_EN     = 2;      // en edge to core_on, clocks
  localparam int  LAT_SPEED  = 3;      // speed edge to first mode step
  localparam real TCLK       = 100.0;  // 10 MHz
  localparam real CLK_PHASE  = 0.25;   // edges off the model's steps
  localparam int  SEE_STEPS  = 2;      // model sees, then sampled
  localparam real CHARGE     = 1.2e-12;
  localparam real C_DECAP    = 20e-12;
  // dip margin: the kit's low mim corner takes 0.9 of the area capacitance
  // (18.2 of the drawn 20.2 pF, a 10% deeper dip) and the impedance fit is
  // held to 2%; 15% covers both
  localparam real DIP_MARGIN = 0.15;
  localparam real REC_FAST   = 200.0;  // kick recovery, ns
  localparam real REC_LP     = 2000.0;
  localparam real HOLD_FAST  = 200.0;  // holds of the kick benches
  localparam real HOLD_LP    = 1000.0;
  localparam real HOLD_MODE  = 1000.0; // hold of the mode bench
  localparam real HOLD_START = 5000.0; // hold of the seq bench
  localparam real MAX_NS     = 3.0e6;  // watchdog
  localparam logic [4:0] TRIM_RESET = 5'd16;
  localparam int  PULSES     = 7;

  logic clk = 1'b0, rst_n = 1'b1, en = 1'b1, speed = 1'b0;
  logic [4:0] trim_in = TRIM_RESET;
  wire  core_on, bias_fast, cc_small, ready;
  wire [4:0] trim;
  real  temperature = 27.0;
  real  temps [3] = '{0.0, 27.0, 110.0};
  real  pulse_clocks [PULSES] = '{0.3, 1.0, 2.0, 5.0, 16.0, 17.0, 25.0};  // short speed pulses
  real  vref;

  trabrok_ctrl ctrl (
    .clk(clk), .rst_n(rst_n), .en(en), .speed(speed), .trim_in(trim_in),
    .core_on(core_on), .bias_fast(bias_fast), .cc_small(cc_small), .ready(ready), .trim(trim)
  );

  trabrok dut (
    .en(core_on), .speed(bias_fast), .trim(trim), .temperature(temperature), .vref(vref)
  );

  initial begin
    #(CLK_PHASE);
    forever #(TCLK / 2) clk = ~clk;
  end

  int unsigned passed = 0, failed = 0;
  int          seed = 32'h7ab0_3d15;

  task automatic check(input bit ok, input string what);
    if (ok) passed++;
    else begin
      failed++;
      if (failed <= 30)
        $display("FAIL at %0t: %s (%0.0f C; en %b speed %b trim_in %0d; core_on %b bias_fast %b trim %0d; vref %.6f V)",
                 $realtime, what, temperature, en, speed, trim_in, core_on, bias_fast, trim, vref);
    end
  endtask

  function automatic int urand(input int lo, input int hi);
    urand = lo + ($unsigned($random(seed)) % (hi - lo + 1));
  endfunction

  function automatic bit finite(input real v);
    return v == v && v - v == 0.0;
  endfunction

  function automatic real expected(input int code, input bit fast);
    return dut.static_vref(code, temperature, fast);
  endfunction

  function automatic string mode_name(input bit fast);
    return fast ? "fast" : "low power";
  endfunction

  // core_on fall
  real t_off = 0.0;
  always @(core_on) if (core_on === 1'b0) t_off = $realtime;

  // one window: deviation from a static value, last sample out of band
  bit  win_on = 1'b0, win_mark = 1'b0;
  int  win_code;
  bit  win_fast;
  real win_t0, win_due, win_hi, win_lo, win_min, win_last_out;
  real win_v_due, win_e_due;

  task automatic window_open(input int code, input bit fast, input real t0, input real due);
    win_code     = code;
    win_fast     = fast;
    win_t0       = t0;
    win_due      = due;
    win_hi       = -1.0e9;
    win_lo       = 1.0e9;
    win_min      = 1.0e9;
    win_last_out = t0;
    win_mark     = 1'b0;
    win_v_due    = 0.0 / 0.0;
    win_e_due    = 0.0 / 0.0;
    win_on       = 1'b1;
  endtask

  task automatic window_close();
    win_on = 1'b0;
  endtask

  // sampler, half a step after each model step
  bit    armed = 1'b0;
  bit    nan_seen = 1'b0, off_seen = 1'b0;
  int    nan_samples = 0, off_samples = 0;
  string nan_note, off_note;
  real   v_last = 0.0;

  task automatic sample();
    real e, dev;
    if (armed) begin
      nan_samples++;
      if (!finite(vref) && !nan_seen) begin
        nan_seen = 1'b1;
        nan_note = $sformatf("vref %f at %0t", vref, $realtime);
      end
    end
    if (core_on === 1'b0 && $realtime - t_off >= dut.STEP_NS) begin
      off_samples++;
      if (vref != 0.0 && !off_seen) begin
        off_seen = 1'b1;
        off_note = $sformatf("vref %.6f V at %0t, core_on fell at %0.1f ns", vref, $realtime, t_off);
      end
    end
    if (win_on) begin
      e   = expected(win_code, win_fast);
      dev = vref - e;
      if (dev > win_hi) win_hi = dev;
      if (dev < win_lo) win_lo = dev;
      if (vref < win_min) win_min = vref;
      if (!($abs(dev) <= dut.BAND)) win_last_out = $realtime;
      if (!win_mark && $realtime >= win_due) begin
        win_mark  = 1'b1;
        win_v_due = vref;
        win_e_due = e;
      end
    end
    v_last = vref;
  endtask

  initial begin
    #(dut.STEP_NS / 2);
    forever begin
      sample();
      #(dut.STEP_NS);
    end
  end

  // per clock: a number after reset, 0 while off
  always @(negedge clk) begin
    if (nan_samples > 0)
      check(!nan_seen, {"VREF a number after reset: ", nan_note});
    if (off_samples > 0)
      check(!off_seen, {"VREF 0 while the core is off: ", off_note});
    nan_samples = 0;
    off_samples = 0;
    nan_seen    = 1'b0;
    off_seen    = 1'b0;
  end

  always @(negedge rst_n) begin
    #(SEE_STEPS * dut.STEP_NS);
    armed = 1'b1;
  end

  // figures
  real worst_start = 0.0, worst_mode = 0.0, worst_pulse = 0.0;
  real worst_dip = 0.0, worst_rec [2] = '{0.0, 0.0};
  int  kicks = 0, pulses = 0, pulses_seen = 0;

  task automatic clocks(input int n);
    repeat (n) @(posedge clk);
  endtask

  // inputs move a quarter clock after a rising edge
  task automatic at_quarter();
    @(posedge clk);
    #(TCLK / 4);
  endtask

  task automatic wait_until(input real t);
    if (t > $realtime) #(t - $realtime);
  endtask

  function automatic string due_note();
    return $sformatf("at %0.1f ns vref %.6f V, expected %.6f V", win_due, win_v_due, win_e_due);
  endfunction

  // called as core_on rises
  task automatic start_up(input int code, input bit fast, input string what);
    real t0, limit, took;
    t0 = $realtime;
    limit = dut.start_ns + SEE_STEPS * dut.STEP_NS;
    window_open(code, fast, t0, t0 + limit);
    wait_until(t0 + limit + HOLD_START);
    window_close();
    took = win_last_out - t0;
    if (took > worst_start) worst_start = took;
    check(took <= limit,
          $sformatf("%s, code %0d, %s: VREF within %.1f mV of static_vref %.1f ns after core_on, wants %.1f ns (%s)",
                    what, code, mode_name(fast), dut.BAND * 1e3, took, limit, due_note()));
    check(win_min >= -dut.BAND && win_hi <= dut.BAND,
          $sformatf("%s, code %0d, %s: VREF from 0 up to its static value, saw %.2f mV to %+.2f mV past it",
                    what, code, mode_name(fast), win_min * 1e3, win_hi * 1e3));
  endtask

  task automatic turn_on(input string what);
    at_quarter();
    en = 1'b1;
    wait (core_on === 1'b1);
    start_up(trim_in, speed, what);
  endtask

  task automatic turn_off(input real off_ns);
    at_quarter();
    en = 1'b0;
    wait (core_on === 1'b0);
    #(off_ns);
  endtask

  // trim codes moved while off, the last one kept
  task automatic trim_while_off(input int last);
    repeat (3) begin
      at_quarter();
      trim_in = 5'(urand(0, 31));
      clocks(urand(1, 8));
    end
    at_quarter();
    trim_in = 5'(last);
    clocks(2);
  endtask

  // a move from one static value to another, with the glitch of the model
  function automatic real glitch_bound(input int from_code, input bit from_fast,
                                       input int to_code, input bit to_fast,
                                       input real glitch);
    return $abs(glitch) + $abs(expected(from_code, from_fast) - expected(to_code, to_fast)) + dut.BAND;
  endfunction

  task automatic mode_window(input int code, input bit fast, input real t0, input real limit,
                             input real bound, input string what);
    real took;
    window_open(code, fast, t0, t0 + limit);
    wait_until(t0 + limit + HOLD_MODE);
    window_close();
    took = win_last_out - t0;
    if (took > worst_mode) worst_mode = took;
    check(win_hi <= bound && -win_lo <= bound,
          $sformatf("%s, code %0d: VREF %.2f to %+.2f mV from the %s value, bound %.2f mV",
                    what, code, win_lo * 1e3, win_hi * 1e3, mode_name(fast), bound * 1e3));
    check(took <= limit,
          $sformatf("%s, code %0d: VREF within %.1f mV of the %s value %.1f ns after the edge, wants %.1f ns (%s)",
                    what, code, dut.BAND * 1e3, mode_name(fast), took, limit, due_note()));
  endtask

  // speed pin to a mode
  task automatic to_mode(input bit fast);
    real t0, limit, bound;
    int  clocks_in;
    at_quarter();
    speed = fast;
    t0 = $realtime;
    clocks_in = fast ? LAT_SPEED + 1 : LAT_SPEED + GAP + 1;  // pin to bias_fast
    limit = dut.glitch_ns[fast] + clocks_in * TCLK + SEE_STEPS * dut.STEP_NS;
    bound = glitch_bound(trim, !fast, trim, fast, dut.glitch_v[fast]);
    mode_window(trim, fast, t0, limit, bound, {"SPEED to ", mode_name(fast)});
    check(bias_fast === fast && cc_small === fast, {"mode bits in ", mode_name(fast)});
  endtask

  // short speed pulse away from the present mode and back
  int bf_edges = 0;
  always @(bias_fast) bf_edges++;

  task automatic speed_pulse(input real width);
    real t0, t_end, limit, bound, took, g;
    bit  home;
    int  edges;
    home  = speed;
    g     = $abs(dut.glitch_v[0]) > $abs(dut.glitch_v[1]) ? dut.glitch_v[0] : dut.glitch_v[1];
    bound = glitch_bound(trim, !home, trim, home, g);
    limit = dut.glitch_ns[home] + (LAT_SPEED + GAP + 2) * TCLK + SEE_STEPS * dut.STEP_NS;
    at_quarter();
    t0    = $realtime;
    t_end = t0 + width;
    edges = bf_edges;
    window_open(trim, home, t0, t_end + limit);
    speed = !home;
    #(width);
    speed = home;
    wait_until(t_end + limit + HOLD_MODE);
    window_close();
    took = win_last_out - t_end;
    if (took > worst_pulse) worst_pulse = took;
    pulses++;
    pulses_seen += (bf_edges != edges);
    check(win_hi <= bound && -win_lo <= bound,
          $sformatf("SPEED pulse of %.0f ns from %s, code %0d: VREF %.2f to %+.2f mV from its value, bound %.2f mV",
                    width, mode_name(home), trim, win_lo * 1e3, win_hi * 1e3, bound * 1e3));
    check(took <= limit,
          $sformatf("SPEED pulse of %.0f ns from %s, code %0d: VREF within %.1f mV %.1f ns after the pulse, wants %.1f ns (%s)",
                    width, mode_name(home), trim, dut.BAND * 1e3, took, limit, due_note()));
    check(bias_fast === home, {"mode back to ", mode_name(home), " after a SPEED pulse"});
  endtask

  task automatic kick();
    real t0, v0, limit, hold, dip, took, most;
    bit  fast;
    int  code;
    at_quarter();
    fast  = bias_fast;
    code  = trim;
    v0    = v_last;
    t0    = $realtime;
    limit = fast ? REC_FAST : REC_LP;
    hold  = fast ? HOLD_FAST : HOLD_LP;
    check($abs(v0 - expected(code, fast)) <= dut.BAND,
          $sformatf("VREF settled before the kick, %s, code %0d", mode_name(fast), code));
    dut.kick(CHARGE);
    window_open(code, fast, t0, t0 + limit);
    wait_until(t0 + limit + hold);
    window_close();
    dip  = v0 - win_min;
    took = win_last_out - t0;
    most = CHARGE / C_DECAP * (1.0 + DIP_MARGIN);
    kicks++;
    if (dip > worst_dip) worst_dip = dip;
    if (took > worst_rec[fast]) worst_rec[fast] = took;
    check(dip <= most,
          $sformatf("kick of %.1f pC, %s, code %0d: dip %.2f mV, at most %.2f mV",
                    CHARGE * 1e12, mode_name(fast), code, dip * 1e3, most * 1e3));
    check(took <= limit,
          $sformatf("kick of %.1f pC, %s, code %0d: VREF within %.1f mV %.1f ns after the kick, wants %.1f ns (%s)",
                    CHARGE * 1e12, mode_name(fast), code, dut.BAND * 1e3, took, limit, due_note()));
  endtask

  // the whole sequence at one temperature, from the core off or unknown
  task automatic run_at(input real celsius, input int code_a, input int code_b);
    real t0, limit, bound;
    int  code_before;
    temperature = celsius;

    // reset with en low: the core runs at code 16 while in reset
    at_quarter();
    check(core_on !== 1'b1, "core off or unknown before the reset");
    en = 1'b0;
    speed = 1'b0;
    trim_in = 5'(urand(0, 31));
    rst_n = 1'b0;
    wait (core_on === 1'b1);
    start_up(TRIM_RESET, 1'b0, "reset with EN low");
    at_quarter();
    rst_n = 1'b1;
    clocks(LAT_EN + 1);
    check(core_on === 1'b0, "core off after reset release with EN low");
    #(2000.0);

    // codes moved while off, then on in low power
    trim_while_off(code_a);
    turn_on("EN on");
    kick();
    for (int k = 0; k < 3; k++) begin
      to_mode(1'b1);
      if (k == 0) kick();
      to_mode(1'b0);
    end
    kick();

    // short pulses, filtered or not
    for (int k = 0; k < PULSES; k++) speed_pulse(pulse_clocks[k] * TCLK);
    to_mode(1'b1);
    for (int k = 0; k < PULSES; k++) speed_pulse(pulse_clocks[k] * TCLK);

    // off from fast mode, on again with SPEED high
    turn_off(1500.0);
    trim_while_off(code_b);
    turn_on("EN on with SPEED high");
    kick();
    to_mode(1'b0);
    kick();
    to_mode(1'b1);

    // reset with en high while running fast: code 16, low power at once
    at_quarter();
    code_before = trim;
    rst_n = 1'b0;
    t0 = $realtime;
    limit = dut.glitch_ns[0] + TCLK + SEE_STEPS * dut.STEP_NS;
    bound = glitch_bound(code_before, 1'b1, TRIM_RESET, 1'b0, dut.glitch_v[0]);
    mode_window(TRIM_RESET, 1'b0, t0, limit, bound, "reset with EN high from fast");
    check(core_on === 1'b1, "core stays on in reset with EN high");
    at_quarter();
    rst_n = 1'b1;
    t0 = $realtime;
    limit = dut.glitch_ns[1] + (LAT_SPEED + 1) * TCLK + SEE_STEPS * dut.STEP_NS;
    bound = glitch_bound(TRIM_RESET, 1'b0, trim_in, 1'b1, dut.glitch_v[1]);
    mode_window(trim_in, 1'b1, t0, limit, bound, "reset release with EN and SPEED high");
    check(core_on === 1'b1, "core stays on through reset release with EN high");

    // reset with en high from off: on at once at code 16
    turn_off(1500.0);
    at_quarter();
    speed = 1'b0;
    trim_in = TRIM_RESET;
    en = 1'b1;
    rst_n = 1'b0;
    wait (core_on === 1'b1);
    start_up(TRIM_RESET, 1'b0, "reset with EN high");
    at_quarter();
    rst_n = 1'b1;
    clocks(20);
    check(core_on === 1'b1, "core stays on after reset release with EN high");
    kick();
    to_mode(1'b1);
    kick();
    turn_off(1500.0);
  endtask

  initial begin
    #(MAX_NS);
    $display("tb_model: %0d passed, %0d failed, stuck after %.0f ns", passed, failed + 1, MAX_NS);
    $fatal(1, "tb_model: watchdog");
  end

  initial begin
    $timeformat(-9, 1, " ns", 12);
    $display("tb_model: trabrok_ctrl driving the model at %0.0f, %0.0f and %0.0f C",
             temps[0], temps[1], temps[2]);

    // power-up: flops unknown until the first reset
    run_at(temps[0], 0, 31);
    run_at(temps[1], urand(1, 30), urand(1, 30));
    run_at(temps[2], 31, 0);

    $display("tb_model: model start_ns %.0f, glitch %.1f mV / %.0f ns to fast, %.1f mV / %.0f ns to low power",
             dut.start_ns, dut.glitch_v[1] * 1e3, dut.glitch_ns[1], dut.glitch_v[0] * 1e3, dut.glitch_ns[0]);
    $display("tb_model: worst start-up %.1f ns, mode change %.1f ns, after a SPEED pulse %.1f ns (%0d of %0d pulses reached the model)",
             worst_start, worst_mode, worst_pulse, pulses_seen, pulses);
    $display("tb_model: %0d kicks of %.1f pC: worst dip %.2f mV (charge over 20 pF %.2f mV), recovery fast %.1f ns, low power %.1f ns",
             kicks, CHARGE * 1e12, worst_dip * 1e3, CHARGE / C_DECAP * 1e3, worst_rec[1], worst_rec[0]);
    $display("tb_model: %0d passed, %0d failed", passed, failed);
    if (failed != 0) $fatal(1, "tb_model: %0d checks failed", failed);
    $finish;
  end

endmodule
