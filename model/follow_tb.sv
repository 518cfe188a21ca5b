`timescale 1ns / 1ps

module follow_tb;
  localparam real PERIOD = 195.3125;

  logic clk = 1'b0, reset_n = 1'b1;
  logic y;
  real u = 0.0;

  vestrim_model model (.clk, .reset_n, .u, .trim(6'b0), .y);

  // one `input_fs bit x1_v` line a cycle from +cycles=FILE; the model's int1 takes the
  // transistor loop's bit and input, and its x1 at the start of every cycle up to +start=N,
  // or of every cycle with +seeded. Writes `x1_end_ph2_v x1_v` a cycle to +out=FILE
  initial begin : run
    string cycles, out;
    integer in_fd, out_fd, n, bit_value, seeded, start;
    real input_fs, x1_v;

    if (!$value$plusargs("cycles=%s", cycles)) $fatal(1, "follow_tb: no +cycles=FILE");
    if (!$value$plusargs("out=%s", out)) $fatal(1, "follow_tb: no +out=FILE");
    seeded = $test$plusargs("seeded");
    if (!$value$plusargs("start=%d", start)) start = 0;
    in_fd = $fopen(cycles, "r");
    if (in_fd == 0) $fatal(1, "follow_tb: cannot open %s", cycles);
    out_fd = $fopen(out, "w");
    if (out_fd == 0) $fatal(1, "follow_tb: cannot write %s", out);

    #1 reset_n = 1'b0;
    #(PERIOD / 4) reset_n = 1'b1;
    n = 0;
    while ($fscanf(in_fd, "%f %d %f", input_fs, bit_value, x1_v) == 3) begin
      u = input_fs;
      model.y = bit_value > 0;
      if (seeded || n <= start) model.x1 = x1_v / model.full_scale_v;
      #(PERIOD / 4) clk = 1'b1;
      #(PERIOD / 4) $fwrite(out_fd, "%.9e %.9e\n", model.int1_end_ph2_v, model.x1 * model.full_scale_v);
      #(PERIOD / 4) clk = 1'b0;
      #(PERIOD / 4);
      n++;
    end
    if (!$feof(in_fd)) $fatal(1, "follow_tb: unreadable line %0d in %s", n + 1, cycles);
    $fclose(in_fd);
    $fclose(out_fd);
    $finish;
  end
endmodule
