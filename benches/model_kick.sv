`timescale 1ns / 1ps

// one kick of the model at code 16; vref written every step to +out
module model_kick;

  logic       en = 1'b0;
  logic       speed;
  logic [4:0] trim = 5'd16;
  real        temperature;
  real        vref;
  real        charge;
  real        before_ns, after_ns;
  integer     fast, fd;
  string      out;

  trabrok dut (.en, .speed, .trim, .temperature, .vref);

  initial begin
    if (!$value$plusargs("fast=%d", fast) ||
        !$value$plusargs("temperature=%f", temperature) ||
        !$value$plusargs("before_ns=%f", before_ns) ||
        !$value$plusargs("after_ns=%f", after_ns) ||
        !$value$plusargs("out=%s", out))
      $fatal(1, "model_kick: give +fast +temperature +before_ns +after_ns +out");
    speed = fast != 0;
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_kick: cannot write %s", out);

    #(1.0 + dut.STEP_NS / 2) en = 1'b1;
    #(3 * $ceil(dut.start_ns));
    repeat ($rtoi(before_ns / dut.STEP_NS)) begin
      $fdisplay(fd, "%.6e %.9e", $realtime * 1e-9, vref);
      #(dut.STEP_NS);
    end
    // the kick capacitor, 1 pF at 0 V, takes its share of VREF
    charge = 1e-12 * vref;
    dut.kick(charge);
    $fdisplay(fd, "kick %.6e %.6e", $realtime * 1e-9, charge);
    // the kick and the samples lie half a step off the model's grid
    repeat ($rtoi(after_ns / dut.STEP_NS)) begin
      $fdisplay(fd, "%.6e %.9e", $realtime * 1e-9, vref);
      #(dut.STEP_NS);
    end
    $fclose(fd);
    $finish;
  end

endmodule
