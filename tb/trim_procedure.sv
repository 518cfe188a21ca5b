`timescale 1ns/1ps

module trim_procedure;
  localparam realtime Period = 195.3125;
  localparam int Counted = 16384;

  logic       clk = 1'b0;
  logic       reset_n, start, load;
  logic [5:0] code;
  real        u;
  logic       model_y, y;
  logic [5:0] trim, trim_late;
  logic       done;

  always #(Period / 2) clk = ~clk;

  // Y is valid 15 ns after PH1 rises, about half a period after CLK
  assign #(Period / 2 + 15.0) y = model_y;
  assign #2 trim_late = trim;

  vestrim_model model (.clk, .reset_n, .u, .trim(trim_late), .y(model_y));

  trim_sar dut (
    .CLK(clk), .RESET_N(reset_n), .Y(y), .START(start), .LOAD(load), .CODE(code),
    .TRIM(trim), .DONE(done)
  );

  int failures = 0;
  int checks = 0;

  task automatic check(input bit ok, input string name);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic string signed_code(input logic [5:0] value);
    return $sformatf("%s%0d", value[5] ? "-" : "+", value[4:0]);
  endfunction

  // the tester's wait for DONE to rise, which gives the time taken or -1 at the time-out
  task automatic wait_done(input realtime limit, output realtime taken);
    realtime begun;
    begun = $realtime;
    taken = -1;
    fork
      begin
        @(posedge done);
        taken = $realtime - begun;
      end
      #(limit);
    join_any
    disable fork;
  endtask

  // ones of Y over Counted rising edges of CLK, and edges where TRIM or DONE left their values
  task automatic count_ones(input logic [5:0] held, output int ones, output int moved);
    ones = 0;
    moved = 0;
    repeat (Counted) begin
      @(posedge clk);
      if (y === 1'b1) ones++;
      if (trim !== held || done !== 1'b1) moved++;
    end
  endtask

  task automatic power_up_and_reset(input real bridge);
    u = bridge;
    start = 1'b0;
    load = 1'b0;
    reset_n = 1'b0;
    #(400ns);
    reset_n = 1'b1;
  endtask

  task automatic find_code(input real bridge, input realtime phase, output logic [5:0] stored);
    string name;
    realtime taken;
    int ones, moved;
    name = $sformatf("finding at %+.4f FS", bridge);
    #(phase);

    // steps 1 and 2
    power_up_and_reset(bridge);

    // step 3
    #(10us);

    // step 4
    check(done === 1'b0 && trim === 6'b000000, {name, ", step 4: DONE low and TRIM = 0"});

    // step 5
    start = 1'b1;

    // step 6
    wait_done(1250us, taken);
    check(taken >= 0, {name, ", step 6: DONE high within 1,250 us"});
    check(taken < 0 || taken >= 1200us, $sformatf("%s, step 6: DONE low until 1,200 us (rose at %.3f us)",
                                                  name, taken / 1us));
    check(taken < 0 || (taken >= 6242 * Period && taken <= 6243 * Period + 1.0),
          $sformatf("%s, step 6: DONE rose 6,242 to 6,243 T after START (%.2f T)", name, taken / Period));

    // step 7
    stored = trim;
    start = 1'b0;

    // step 8
    #(3.2us);
    count_ones(stored, ones, moved);
    $display("case %s code %s ones %0d residual %+.5f", name, signed_code(stored), ones,
             2.0 * ones / Counted - 1.0);
    check(ones >= 8111 && ones <= 8273,
          $sformatf("%s, step 8: %0d ones, 8,111 to 8,273 expected", name, ones));
    check(moved == 0, $sformatf("%s, step 8: TRIM and DONE held through the count (%0d edges differ)",
                                name, moved));
  endtask

  task automatic restore_code(input real bridge, input realtime phase, input logic [5:0] stored);
    string name;
    realtime taken;
    int ones, moved;
    name = $sformatf("restoring %s at %+.4f FS", signed_code(stored), bridge);
    #(phase);

    // step 1
    power_up_and_reset(bridge);

    // step 2
    #(1us);

    // step 3
    check(done === 1'b0, {name, ", step 3: DONE low"});

    // step 4
    code = stored;
    load = 1'b1;

    // step 5
    wait_done(1us, taken);
    check(taken >= 0, {name, ", step 5: DONE high within 1 us"});
    check(taken < 0 || (taken >= 2 * Period && taken <= 3 * Period + 1.0),
          $sformatf("%s, step 5: DONE rose 2 to 3 T after LOAD (%.2f T)", name, taken / Period));

    // step 6
    check(trim === stored, $sformatf("%s, step 6: TRIM = %s", name, signed_code(trim)));
    load = 1'b0;

    // the restored code at work, with no search
    count_ones(stored, ones, moved);
    $display("case %s ones %0d residual %+.5f", name, ones, 2.0 * ones / Counted - 1.0);
    check(moved == 0, $sformatf("%s, after step 6: TRIM and DONE held (%0d edges differ)", name, moved));
    check(ones >= 8111 && ones <= 8273, $sformatf("%s, after step 6: %0d ones, 8,111 to 8,273 expected",
                                                  name, ones));
  endtask

  real bridges[] = '{0.2110, -0.2275, 0.0440, -0.0625};

  initial begin
    logic [5:0] stored[4];
    reset_n = 1'bx;
    start = 1'bx;
    load = 1'bx;
    code = 6'bx;
    u = 0.0;

    // the tester's times fall at a different phase of CLK in every case
    foreach (bridges[i]) find_code(bridges[i], 37.1ns * (i + 1), stored[i]);
    foreach (bridges[i]) restore_code(bridges[i], 53.3ns * (i + 1), stored[i]);

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
