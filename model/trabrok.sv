`timescale 1ns / 1ps

// Real-number model of the trabrok bandgap reference.
//
//   vref = en_envelope * (V25[code] + S[code] (T - 25) + K[code] (T - 25)^2
//                         + (speed ? 0 : lp_offset))
//          + kick response + mode glitch
//
// A kick of charge Q drawn from VREF adds -Q z(t), with z(t) the impulse
// response of VREF's closed-loop output impedance in the mode of the kick,
// Z(s) = sum_i r_i / (s - p_i). Each pole is one state that decays by
// exp(p_i STEP_NS) every step; a complex pole stands for its conjugate pair.
//
// The parameters come from a file named by +trabrok_params=FILE, written by
// the model bench; without it the built-in set below is used.

module trabrok #(
  parameter real STEP_NS = 1.0,
  parameter int  POLES   = 16
) (
  input  logic       en,
  input  logic       speed,
  input  logic [4:0] trim,
  input  real        temperature,
  output real        vref
);

  localparam int  CODES = 32;
  localparam real BAND  = 1.2e-3;

  // static part
  real v25       [CODES];
  real slope     [CODES];
  real curvature [CODES];
  real lp_offset;

  // output impedance, mode 1 fast and mode 0 low power
  int  poles     [2];
  real pole_re   [2][POLES];
  real pole_im   [2][POLES];
  real res_re    [2][POLES];
  real res_im    [2][POLES];

  // start-up and mode glitch, fitted constants
  real start_ns;
  real glitch_v  [2];
  real glitch_ns [2];

  // states
  real decay_re  [2][POLES];
  real decay_im  [2][POLES];
  real state_re  [2][POLES];
  real state_im  [2][POLES];
  real envelope;
  real glitch;
  real glitch_decay;
  logic speed_seen;

  // ---- built-in set: placeholder
  // built-in set: the model bench's fit at tt (3.3 V, 27 C, 5 pF) on the
  // extracted core with the schematic second stage; start-up and glitch from
  // the startup and mode benches at tt in the same view
  task automatic defaults;
    for (int code = 0; code < CODES; code++) begin
      v25[code]       = 1.19960 + 1.7322e-3 * (code - 16);
      slope[code]     = 8.42e-6 + 6.053e-6 * (code - 16);
      curvature[code] = -1.861e-7 + 8.35e-10 * (code - 16);
    end
    lp_offset = 0.563e-3;
    poles     = '{0, 0};
    add_pole(1, -2.0017e7, 0.0,     -1.0852e10, 0.0);
    add_pole(1, -2.4199e7, 2.6850e7, 1.7662e10, 6.3023e9);
    add_pole(1, -9.7178e7, 0.0,      1.4407e10, 0.0);
    add_pole(0, -4.7670e6, 0.0,     -8.1786e9,  0.0);
    add_pole(0, -2.3510e7, 1.0831e7, 2.2585e10, -3.7512e9);
    add_pole(0, -1.5708e8, 0.0,      2.2271e9,  0.0);
    start_ns  = 2640.0;
    glitch_v  = '{0.178, -0.213};
    glitch_ns = '{2670.0, 1730.0};
  endtask
  // ---- end of the built-in set ----

  task automatic add_pole(input int mode, input real pr, input real pi,
                          input real rr, input real ri);
    int k;
    k = poles[mode];
    if (k >= POLES) $fatal(1, "trabrok: more than %0d poles in mode %0d",
                           POLES, mode);
    pole_re[mode][k] = pr;
    pole_im[mode][k] = pi;
    res_re[mode][k]  = rr;
    res_im[mode][k]  = ri;
    poles[mode]      = k + 1;
  endtask

  // file of "key values" lines
  task automatic load(input string path);
    int    fd, n, code, mode;
    string key;
    real   a, b, c, d;
    fd = $fopen(path, "r");
    if (fd == 0) $fatal(1, "trabrok: cannot open %s", path);
    poles = '{0, 0};
    forever begin
      n = $fscanf(fd, "%s", key);
      if (n != 1) break;
      if (key == "vref") begin
        n = $fscanf(fd, "%d %f %f %f", code, a, b, c);
        if (n != 4 || code < 0 || code >= CODES)
          $fatal(1, "trabrok: bad vref line in %s", path);
        v25[code]       = a;
        slope[code]     = b;
        curvature[code] = c;
      end else if (key == "lp_offset") begin
        n = $fscanf(fd, "%f", a);
        if (n != 1) $fatal(1, "trabrok: bad lp_offset line in %s", path);
        lp_offset = a;
      end else if (key == "pole") begin
        n = $fscanf(fd, "%d %f %f %f %f", mode, a, b, c, d);
        if (n != 5 || mode < 0 || mode > 1)
          $fatal(1, "trabrok: bad pole line in %s", path);
        add_pole(mode, a, b, c, d);
      end else if (key == "start") begin
        n = $fscanf(fd, "%f", a);
        if (n != 1) $fatal(1, "trabrok: bad start line in %s", path);
        start_ns = a;
      end else if (key == "glitch") begin
        n = $fscanf(fd, "%d %f %f", mode, a, b);
        if (n != 3 || mode < 0 || mode > 1)
          $fatal(1, "trabrok: bad glitch line in %s", path);
        glitch_v[mode]  = a;
        glitch_ns[mode] = b;
      end else begin
        $fatal(1, "trabrok: unknown key %s in %s", key, path);
      end
    end
    $fclose(fd);
  endtask

  // exp(p dt) of each pole, p in 1/s
  task automatic prepare;
    real dt, scale;
    dt = STEP_NS * 1e-9;
    for (int mode = 0; mode < 2; mode++)
      for (int k = 0; k < POLES; k++) begin
        if (k < poles[mode]) begin
          if (pole_re[mode][k] >= 0.0)
            $fatal(1, "trabrok: unstable pole %g in mode %0d",
                   pole_re[mode][k], mode);
          scale = $exp(pole_re[mode][k] * dt);
          decay_re[mode][k] = scale * $cos(pole_im[mode][k] * dt);
          decay_im[mode][k] = scale * $sin(pole_im[mode][k] * dt);
        end else begin
          decay_re[mode][k] = 0.0;
          decay_im[mode][k] = 0.0;
        end
        state_re[mode][k] = 0.0;
        state_im[mode][k] = 0.0;
      end
  endtask

  // charge in coulombs drawn from VREF at once
  // Icarus cannot wait on a real port
  int   kicks = 0;
  event heated;
  always @(temperature) -> heated;

  task automatic kick(input real charge);
    int mode;
    mode = speed ? 1 : 0;
    for (int k = 0; k < poles[mode]; k++) begin
      state_re[mode][k] -= charge * res_re[mode][k];
      state_im[mode][k] -= charge * res_im[mode][k];
    end
    kicks++;
  endtask

  function automatic real static_vref(input int code, input real celsius,
                                      input logic fast);
    real dt;
    dt = celsius - 25.0;
    return v25[code] + slope[code] * dt + curvature[code] * dt * dt
           + (fast ? 0.0 : lp_offset);
  endfunction

  // sum of the kick states; a complex pole counts with its conjugate
  function automatic real response;
    real sum;
    sum = 0.0;
    for (int mode = 0; mode < 2; mode++)
      for (int k = 0; k < poles[mode]; k++)
        sum += (pole_im[mode][k] != 0.0 ? 2.0 : 1.0) * state_re[mode][k];
    return sum;
  endfunction

  task automatic advance;
    real re;
    for (int mode = 0; mode < 2; mode++)
      for (int k = 0; k < poles[mode]; k++) begin
        re = state_re[mode][k];
        state_re[mode][k] = re * decay_re[mode][k]
                            - state_im[mode][k] * decay_im[mode][k];
        state_im[mode][k] = re * decay_im[mode][k]
                            + state_im[mode][k] * decay_re[mode][k];
      end
  endtask

  // start-up: first order, within BAND of the final value start_ns after EN
  real start_decay;

  // mode glitch: a step of glitch_v[new mode] that decays into BAND within
  // glitch_ns[new mode]
  task automatic mode_switch(input logic fast);
    int  mode;
    real tau;
    mode = fast ? 1 : 0;
    glitch = glitch_v[mode];
    if ($abs(glitch) > BAND) begin
      tau = glitch_ns[mode] / $ln($abs(glitch) / BAND);
      glitch_decay = $exp(-STEP_NS / tau);
    end else begin
      glitch_decay = 0.0;
    end
  endtask

  // below a nanovolt nothing moves
  localparam real QUIET = 1e-9;

  function automatic logic busy;
    logic moving;
    moving = (en === 1'b1 && 1.0 - envelope > QUIET) || $abs(glitch) > QUIET;
    for (int mode = 0; mode < 2; mode++)
      for (int k = 0; k < poles[mode]; k++)
        moving |= $abs(state_re[mode][k]) + $abs(state_im[mode][k]) > QUIET;
    return moving;
  endfunction

  task automatic settle_step;
    if (en === 1'b1) begin
      // the remaining (1 - envelope) VREF is BAND at start_ns
      if (envelope == 0.0)
        start_decay = $exp(-STEP_NS / start_ns
                           * $ln(static_vref(trim, temperature, speed) / BAND));
      envelope = 1.0 - (1.0 - envelope) * start_decay;
    end else begin
      envelope = 0.0;
    end
    advance();
    glitch = glitch * glitch_decay;
  endtask

  string path;

  initial begin
    defaults();
    if ($value$plusargs("trabrok_params=%s", path)) load(path);
    prepare();
    envelope     = 0.0;
    glitch       = 0.0;
    glitch_decay = 0.0;
    speed_seen   = speed;
    vref         = 0.0;
    forever begin
      // step on a fixed grid of STEP_NS while anything moves; otherwise
      // wait for an input or a kick
      if (busy()) begin
        #(STEP_NS - ($realtime - STEP_NS * $floor($realtime / STEP_NS)));
        settle_step();
      end else begin
        @(en or speed or trim or kicks or heated);
      end
      if (en === 1'b1 && speed !== speed_seen && envelope > 0.5)
        mode_switch(speed === 1'b1);
      speed_seen = speed;
      if (en !== 1'b1 || $isunknown(trim) || $isunknown(speed))
        vref = (en === 1'b0) ? 0.0 : 0.0 / 0.0;
      else
        vref = envelope * static_vref(trim, temperature, speed)
               + response() + glitch;
    end
  end

endmodule
