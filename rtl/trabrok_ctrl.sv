// mode and enable control of the bandgap, vddl domain
module trabrok_ctrl (
  input  logic       clk,
  input  logic       rst_n,
  input  logic       en,
  input  logic       speed,
  input  logic [4:0] trim_in,
  output logic       core_on,
  output logic       bias_fast,
  output logic       cc_small,
  output logic       ready,
  output logic [4:0] trim
);

  localparam int unsigned READY_CLOCKS = 512;
  localparam int unsigned GAP_CLOCKS   = 16;
  localparam int unsigned RW           = $clog2(READY_CLOCKS) + 1;
  localparam int unsigned GW           = $clog2(GAP_CLOCKS);
  localparam logic [4:0]  TRIM_RESET   = 5'd16;

  logic          en_s1, speed_s1, speed_s2;
  logic [RW-1:0] on_cnt;
  logic [GW-1:0] gap;
  logic          want_fast;

  // en synchroniser, resets to on
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      en_s1   <= 1'b1;
      core_on <= 1'b1;
    end else begin
      en_s1   <= en;
      core_on <= en_s1;
    end

  // speed synchroniser, resets to low power
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      speed_s1 <= 1'b0;
      speed_s2 <= 1'b0;
    end else begin
      speed_s1 <= speed;
      speed_s2 <= speed_s1;
    end

  // on-time counter, saturates at its top bit
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n)
      on_cnt <= '0;
    else if (!en_s1)
      on_cnt <= '0;
    else if (core_on && !on_cnt[RW-1])
      on_cnt <= on_cnt + 1'b1;

  assign ready = on_cnt[RW-1];

  // make-before-break: each step waits GAP_CLOCKS in (bias_fast, !cc_small)
  assign want_fast = speed_s2 & core_on;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      bias_fast <= 1'b0;
      cc_small  <= 1'b0;
      gap       <= '0;
    end else if (!en_s1) begin
      bias_fast <= 1'b0;
      cc_small  <= 1'b0;
      gap       <= '0;
    end else if (bias_fast && !cc_small) begin
      gap <= gap + 1'b1;
      if (gap == GW'(GAP_CLOCKS - 1)) begin
        if (want_fast) cc_small  <= 1'b1;
        else           bias_fast <= 1'b0;
      end
    end else if (cc_small) begin
      if (!want_fast || !bias_fast) cc_small <= 1'b0;
    end else if (want_fast) begin
      bias_fast <= 1'b1;
    end

  // trim code, 16 while in reset.
  // each bit is one gate from rst_n, so no bit glitches at a reset edge
  assign trim = rst_n ? trim_in : TRIM_RESET;

endmodule
