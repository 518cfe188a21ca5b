`timescale 1ns / 1ps

module tone_tb;
  localparam real PERIOD = 195.3125;
  localparam real PI = 3.14159265358979;

  logic clk = 1'b0, reset_n = 1'b1;
  logic [5:0] trim;
  logic y;
  real u = 0.0;

  vestrim_model model (.clk, .reset_n, .u, .trim, .y);

  // dc + amplitude sin(2 pi tone n / cycles), bits of cycles skip to skip + cycles - 1, and
  // with +trace x1 and int1's settling residual in volts; +x1_start and +x2_start (full
  // scale) replace the zero states that the reset leaves
  initial begin : run
    real dc, amplitude, x1_start, x2_start;
    integer cycles, tone, skip, code, fd, trace_fd, n;
    string bits, trace;

    if (!$value$plusargs("dc=%f", dc)) dc = 0.0;
    if (!$value$plusargs("amplitude=%f", amplitude)) amplitude = 0.0;
    if (!$value$plusargs("tone=%d", tone)) tone = 0;
    if (!$value$plusargs("skip=%d", skip)) skip = 0;
    if (!$value$plusargs("code=%d", code)) code = 0;
    if (!$value$plusargs("x1_start=%f", x1_start)) x1_start = 0.0;
    if (!$value$plusargs("x2_start=%f", x2_start)) x2_start = 0.0;
    if (!$value$plusargs("cycles=%d", cycles)) $fatal(1, "tone_tb: no +cycles=N");
    if (!$value$plusargs("bits=%s", bits)) $fatal(1, "tone_tb: no +bits=FILE");
    trim = code < 0 ? {1'b1, 5'(-code)} : {1'b0, 5'(code)};
    fd = $fopen(bits, "w");
    if (fd == 0) $fatal(1, "tone_tb: cannot write %s", bits);
    trace_fd = 0;
    if ($value$plusargs("trace=%s", trace)) trace_fd = $fopen(trace, "w");

    #1 reset_n = 1'b0;
    #(PERIOD / 4) reset_n = 1'b1;
    model.x1 = x1_start;
    model.x2 = x2_start;
    for (n = 0; n < skip + cycles; n++) begin
      u = dc + amplitude * $sin(2.0 * PI * tone * (n - skip) / cycles);
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 4) if (n >= skip) begin
        $fwrite(fd, "%0d\n", y);
        if (trace_fd != 0) $fwrite(trace_fd, "%.9e %.9e\n", model.x1 * model.full_scale_v, model.int1_residual_v);
      end
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4);
    end
    $fclose(fd);
    if (trace_fd != 0) $fclose(trace_fd);
    $finish;
  end
endmodule
