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

  // ---- built-in set: typed by benches/model_builtin.py from the model
  // bench's parameter file at tt (bench model, signoff sim at tt on commit
  // 685d9dd, extracted core with the schematic second stage); not edited by
  // hand
  task automatic defaults;
    v25[0] = 1.17141896; slope[0] = -9.14241e-05; curvature[0] = -2.13521e-07;
    v25[1] = 1.17308513; slope[1] = -8.56049e-05; curvature[1] = -2.1269e-07;
    v25[2] = 1.17482829; slope[2] = -7.95168e-05; curvature[2] = -2.11821e-07;
    v25[3] = 1.17649442; slope[3] = -7.36977e-05; curvature[3] = -2.1099e-07;
    v25[4] = 1.17831725; slope[4] = -6.73313e-05; curvature[4] = -2.1008e-07;
    v25[5] = 1.17998337; slope[5] = -6.15122e-05; curvature[5] = -2.09249e-07;
    v25[6] = 1.18172649; slope[6] = -5.54243e-05; curvature[6] = -2.0838e-07;
    v25[7] = 1.18339257; slope[7] = -4.96053e-05; curvature[7] = -2.07549e-07;
    v25[8] = 1.1852964; slope[8] = -4.29561e-05; curvature[8] = -2.06599e-07;
    v25[9] = 1.18696251; slope[9] = -3.71371e-05; curvature[9] = -2.05768e-07;
    v25[10] = 1.18870561; slope[10] = -3.10491e-05; curvature[10] = -2.04899e-07;
    v25[11] = 1.19037168; slope[11] = -2.52303e-05; curvature[11] = -2.04068e-07;
    v25[12] = 1.19219445; slope[12] = -1.88641e-05; curvature[12] = -2.03159e-07;
    v25[13] = 1.19386051; slope[13] = -1.30453e-05; curvature[13] = -2.02328e-07;
    v25[14] = 1.19560356; slope[14] = -6.95752e-06; curvature[14] = -2.01458e-07;
    v25[15] = 1.1972696; slope[15] = -1.13878e-06; curvature[15] = -2.00627e-07;
    v25[16] = 1.19925502; slope[16] = 5.79547e-06; curvature[16] = -1.99637e-07;
    v25[17] = 1.20092109; slope[17] = 1.16144e-05; curvature[17] = -1.98806e-07;
    v25[18] = 1.20266416; slope[18] = 1.77021e-05; curvature[18] = -1.97937e-07;
    v25[19] = 1.20433019; slope[19] = 2.35209e-05; curvature[19] = -1.97106e-07;
    v25[20] = 1.20615291; slope[20] = 2.98869e-05; curvature[20] = -1.96196e-07;
    v25[21] = 1.20781893; slope[21] = 3.57056e-05; curvature[21] = -1.95365e-07;
    v25[22] = 1.20956194; slope[22] = 4.17932e-05; curvature[22] = -1.94496e-07;
    v25[23] = 1.21122792; slope[23] = 4.76118e-05; curvature[23] = -1.93665e-07;
    v25[24] = 1.21313163; slope[24] = 5.42606e-05; curvature[24] = -1.92716e-07;
    v25[25] = 1.21479763; slope[25] = 6.00792e-05; curvature[25] = -1.91885e-07;
    v25[26] = 1.21654061; slope[26] = 6.61667e-05; curvature[26] = -1.91015e-07;
    v25[27] = 1.21820657; slope[27] = 7.19852e-05; curvature[27] = -1.90184e-07;
    v25[28] = 1.22002937; slope[28] = 7.83515e-05; curvature[28] = -1.89275e-07;
    v25[29] = 1.22169535; slope[29] = 8.417e-05; curvature[29] = -1.88444e-07;
    v25[30] = 1.22343831; slope[30] = 9.02575e-05; curvature[30] = -1.87575e-07;
    v25[31] = 1.22510425; slope[31] = 9.60759e-05; curvature[31] = -1.86744e-07;
    lp_offset = 0.000323621;
    poles     = '{0, 0};
    add_pole(1, -3723924.64, 0, 43308245.4, 0);
    add_pole(1, -17650562.3, 0, -3.7389246e+09, 0);
    add_pole(1, -74045876.9, 0, -2.0717708e+10, 0);
    add_pole(1, -50558492.9, 72581488.1, 3.38237055e+10, -3.70425721e+09);
    add_pole(1, -176855045, 0, -4.42504875e+09, 0);
    add_pole(0, -4695967.1, 2053991.16, -884141271, -259938740);
    add_pole(0, -46387209, 102041247, 2.02622121e+10, -7.89997364e+09);
    start_ns  = 1601.8;
    glitch_v[1] = -0.111299; glitch_ns[1] = 1665.62;
    glitch_v[0] = 0.089272; glitch_ns[0] = 2271.77;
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
