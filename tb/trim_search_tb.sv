`timescale 1ns/1ps

module trim_search_tb;
  localparam realtime Period = 195.3125;
  localparam int SearchCycles = 6 * 1040;
  localparam int Settle = 16;
  localparam int Counted = 2 ** 14;

  logic       clk = 1'b0;
  logic       reset_n = 1'b1;
  logic       start = 1'b0;
  logic       load = 1'b0;
  logic [5:0] code = 6'b000000;
  real        u = 0.0;
  logic       model_y, model_y_late;
  logic [5:0] trim, trim_late;
  logic       done;

  always #(Period / 2) clk = ~clk;

  // Y is valid 15 ns after PH1 rises, about half a period after CLK
  assign #(Period / 2 + 15.0) model_y_late = model_y;
  assign #2 trim_late = trim;

  vestrim_model model (.clk, .reset_n, .u, .trim(trim_late), .y(model_y));

  trim_sar dut (
    .CLK(clk), .RESET_N(reset_n), .Y(model_y_late), .START(start), .LOAD(load), .CODE(code),
    .TRIM(trim), .DONE(done)
  );

  function automatic bit blank(input string text);
    for (int i = 0; i < text.len(); i++)
      if (text[i] != " " && text[i] != "\t" && text[i] != "\n" && text[i] != "\r") return 1'b0;
    return 1'b1;
  endfunction

  // waits up to limit cycles for DONE to reach level; returns the cycles taken, or -1
  task automatic wait_done(input logic level, input int limit, output int taken);
    taken = -1;
    for (int k = 1; k <= limit && taken < 0; k++) begin
      @(negedge clk);
      if (done === level) taken = k;
    end
  endtask

  initial begin
    string cases_file, line;
    int handle, line_number, fields, ones, fall, rise, timeouts, total;
    real bridge, offset_v, residual;

    if (!$value$plusargs("cases=%s", cases_file)) $fatal(1, "no +cases=FILE");
    handle = $fopen(cases_file, "r");
    if (handle == 0) $fatal(1, "cannot open %s", cases_file);

    line_number = 0;
    timeouts = 0;
    total = 0;
    while ($fgets(line, handle)) begin
      line_number++;
      if (blank(line)) continue;
      fields = $sscanf(line, "%f %f", bridge, offset_v);
      if (fields != 2) $fatal(1, "%s:%0d: expected a bridge offset in FS and an ota1 offset in V",
                              cases_file, line_number);
      total++;

      // reset, then a LOAD of code 0 so that DONE is high and its fall can be seen
      @(negedge clk);
      reset_n = 1'b0;
      model.ota1_offset_v = offset_v;
      u = bridge;
      @(negedge clk);
      reset_n = 1'b1;
      repeat (4) @(negedge clk);
      load = 1'b1;
      repeat (4) @(negedge clk);
      load = 1'b0;

      start = 1'b1;
      wait_done(1'b0, 8, fall);
      if (fall > 0) wait_done(1'b1, SearchCycles + 8, rise);
      start = 1'b0;
      if (fall < 0 || rise < 0) begin
        timeouts++;
        $display("timeout %.6f %.6g: DONE %s", bridge, offset_v,
                 fall < 0 ? "did not fall" : "did not rise");
        continue;
      end

      repeat (Settle) @(negedge clk);
      ones = 0;
      repeat (Counted) begin
        @(negedge clk);
        if (model_y === 1'b1) ones++;
      end
      residual = (2.0 * ones - Counted) / Counted;
      $display("case %.6f %.6g %0d %.6f", bridge, offset_v, trim[5] ? -int'(trim[4:0]) : int'(trim[4:0]),
               residual);
    end
    $fclose(handle);

    if (total == 0) $fatal(1, "%s holds no case", cases_file);
    if (timeouts > 0) $fatal(1, "%0d of %0d cases timed out", timeouts, total);
    $finish;
  end
endmodule
