`timescale 1ns / 1ps

// a train of 1.2 pC kicks every +period_ns at code 16; prints the worst
// recovery to 1.2 mV, the kicks still outside the band when the next one
// comes, and the lowest VREF
module model_train;

  logic       en = 1'b0;
  logic       speed;
  logic [4:0] trim = 5'd16;
  real        temperature;
  real        vref;
  real        period_ns, target, kicked_at, last_out, worst, lowest;
  integer     fast, kicks, late;

  trabrok dut (.en, .speed, .trim, .temperature, .vref);

  initial begin
    if (!$value$plusargs("fast=%d", fast) ||
        !$value$plusargs("temperature=%f", temperature) ||
        !$value$plusargs("period_ns=%f", period_ns) ||
        !$value$plusargs("kicks=%d", kicks))
      $fatal(1, "model_train: give +fast +temperature +period_ns +kicks");
    speed = fast != 0;

    #(1.0 + dut.STEP_NS / 2) en = 1'b1;
    #(3 * $ceil(dut.start_ns));
    target = dut.static_vref(trim, temperature, speed);
    worst  = 0.0;
    lowest = vref;
    late   = 0;
    for (int k = 0; k < kicks; k++) begin
      kicked_at = $realtime;
      last_out  = kicked_at;
      dut.kick(1e-12 * vref);
      // the kicks and the samples lie half a step off the model's grid
      repeat ($rtoi(period_ns / dut.STEP_NS)) begin
        #(dut.STEP_NS);
        if (vref < lowest) lowest = vref;
        if (vref > target + dut.BAND || vref < target - dut.BAND)
          last_out = $realtime;
      end
      if (last_out >= $realtime) late++;
      else if (last_out - kicked_at > worst) worst = last_out - kicked_at;
    end
    $display("model_train: period_ns = %.1f", period_ns);
    $display("model_train: kicks = %0d", kicks);
    $display("model_train: late = %0d", late);
    $display("model_train: worst_recovery_ns = %.1f", worst);
    $display("model_train: lowest_v = %.6f", lowest);
    $display("model_train: final_offset_mv = %.4f", (vref - target) * 1e3);
    $finish;
  end

endmodule
