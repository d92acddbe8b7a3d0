`timescale 1ns / 1ps

// every trim code over 0 to 110 C in fast mode; "code celsius vref" lines to +out
module model_sweep;

  logic       en = 1'b0;
  logic       speed = 1'b1;
  logic [4:0] trim = 5'd0;
  real        temperature = 25.0;
  real        vref;
  integer     fd;
  string      out;

  trabrok dut (.en, .speed, .trim, .temperature, .vref);

  initial begin
    if (!$value$plusargs("out=%s", out)) $fatal(1, "model_sweep: give +out");
    fd = $fopen(out, "w");
    if (fd == 0) $fatal(1, "model_sweep: cannot write %s", out);

    #(1.0 + dut.STEP_NS / 2) en = 1'b1;
    #(3 * $ceil(dut.start_ns));
    for (int code = 0; code < 32; code++)
      for (int celsius = 0; celsius <= 110; celsius += 5) begin
        trim        = code[4:0];
        temperature = celsius;
        #(2 * dut.STEP_NS);
        $fdisplay(fd, "%0d %0d %.9e", code, celsius, vref);
      end
    $fclose(fd);
    $finish;
  end

endmodule
