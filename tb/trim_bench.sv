`timescale 1ns/1ps

module trim_bench;
  localparam realtime Period = 195.3125;
  localparam int Settle = 16;
  localparam int StepCycles = 1040;
  localparam int SearchCycles = 6 * StepCycles;

  logic       clk = 1'b0;
  logic       reset_n, start, load;
  logic [5:0] code;
  real        u;
  logic       model_y, model_y_late, pattern_y, from_pattern;
  logic [5:0] trim, trim_late;
  logic       done;
  wire        y = from_pattern ? pattern_y : model_y_late;

  always #(Period / 2) clk = ~clk;

  // Y is valid 15 ns after PH1 rises, about half a period after CLK
  assign #(Period / 2 + 15.0) model_y_late = model_y;
  assign #2 trim_late = trim;

  vestrim_model model (.clk, .reset_n, .u, .trim(trim_late), .y(model_y));

  trim_sar dut (
    .CLK(clk), .RESET_N(reset_n), .Y(y), .START(start), .LOAD(load), .CODE(code),
    .TRIM(trim), .DONE(done)
  );

  int failures = 0;
  int checks = 0;
  int counts[6];
  int seen[6];
  logic [5:0] found;

  task automatic check(input bit ok, input string name);
    checks++;
    if (!ok) begin
      failures++;
      $display("FAIL %s", name);
    end
  endtask

  function automatic real trim_fs(input logic [5:0] value);
    return (value[5] ? -1.0 : 1.0) * value[4:0] / 120.0;
  endfunction

  function automatic string signed_code(input logic [5:0] value);
    return $sformatf("%s%0d", value[5] ? "-" : "+", value[4:0]);
  endfunction

  // pattern bit for cycle g of a search: ones while discarded, then counts[step] ones in the window
  function automatic logic pattern_bit(input int g);
    int step, cycle;
    if (g < 1 || g > SearchCycles) return 1'b0;
    step  = (g - 1) / StepCycles;
    cycle = (g - 1) % StepCycles + 1;
    if (cycle <= Settle) return 1'b1;
    return cycle - Settle - 1 < counts[step];
  endfunction

  task automatic idle(input int cycles);
    repeat (cycles) @(posedge clk);
    #1;
  endtask

  task automatic apply_reset;
    @(negedge clk);
    reset_n = 1'b0;
    @(negedge clk);
    reset_n = 1'b1;
    idle(4);
  endtask

  task automatic hold_check(input string name, input int cycles, input logic [5:0] value,
                            input logic level);
    int wrong = 0;
    repeat (cycles) begin
      @(posedge clk);
      if (trim !== value || done !== level) wrong++;
    end
    #1;
    check(wrong == 0, $sformatf("%s: TRIM %s and DONE %b for %0d cycles (%0d differ)",
                                name, signed_code(value), level, cycles, wrong));
  endtask

  // Follows one search from the edge where START is raised (edge 0). The bench counts the
  // ones of Y in every window, applies the rule itself and checks TRIM on every cycle.
  task automatic search(input string name, input int earliest, input int latest, input bit was_done);
    int accepted = 0;
    int wrong[6];
    int done_high = 0;
    int n = 0;
    logic [5:0] trial = 6'b000000;
    logic [5:0] applied;

    if (was_done) begin
      for (int k = 1; k <= latest + 1 && accepted == 0; k++) begin
        @(posedge clk);
        #1;
        if (done === 1'b0) accepted = k;
      end
      check(accepted >= earliest && accepted <= latest,
            $sformatf("%s: DONE falls at edge %0d after START, %0d to %0d expected",
                      name, accepted, earliest, latest));
      if (accepted == 0) return;
    end else begin
      repeat (latest) @(posedge clk);
      #1;
      check(done === 1'b0, $sformatf("%s: DONE low once START is taken", name));
    end
    check(trim === 6'b000000, $sformatf("%s: TRIM = 0 at the start", name));

    for (int g = 1; g <= SearchCycles; g++) begin
      int step, cycle;
      step  = (g - 1) / StepCycles;
      cycle = (g - 1) % StepCycles + 1;
      if (cycle == 1) begin
        wrong[step] = 0;
        n = 0;
      end
      pattern_y = pattern_bit(g);
      @(posedge clk);
      applied = trim;
      if (trim !== trial) wrong[step]++;
      if (done !== 1'b0) done_high++;
      if (cycle > Settle && y === 1'b1) n++;
      if (cycle == StepCycles) begin
        seen[step] = n;
        check(wrong[step] == 0, $sformatf("%s: step %0d holds TRIM at %s (%0d cycles differ)",
                                          name, step, signed_code(trial), wrong[step]));
        // each decision is judged on the code that was applied, so one slip is reported once
        trial = applied;
        if (step == 0)
          trial = {n <= 512, 5'b10000};
        else begin
          logic [4:0] bit_under_test;
          bit keep;
          bit_under_test = 5'b10000 >> (step - 1);
          keep = trial[5] ? n <= 514 : n >= 510;
          if (!keep) trial[4:0] &= ~bit_under_test;
          trial[4:0] |= bit_under_test >> 1;
        end
      end
      #1;
    end

    pattern_y = 1'b0;
    found = trim;
    check(done_high == 0, $sformatf("%s: DONE low through the %0d cycles (%0d high)",
                                    name, SearchCycles, done_high));
    check(done === 1'b1, $sformatf("%s: DONE rises after %0d cycles", name, SearchCycles));
    check(trim === trial, $sformatf("%s: code %s, reference %s", name, signed_code(trim),
                                    signed_code(trial)));
    $display("case %s counts %0d %0d %0d %0d %0d %0d code %s", name, seen[0], seen[1], seen[2],
             seen[3], seen[4], seen[5], signed_code(trim));
  endtask

  task automatic model_search(input real offset);
    string name;
    real residual;
    name = $sformatf("search %+.5f", offset);
    from_pattern = 1'b0;
    u = offset;
    apply_reset;
    start = 1'b1;
    search(name, 3, 3, 1'b0);
    start = 1'b0;
    residual = offset - trim_fs(found);
    $display("case %s residual %+.5f", name, residual);
    check(residual <= 0.01 && residual >= -0.01,
          $sformatf("%s: residual %+.5f FS beyond 0.01", name, residual));
  endtask

  task automatic pattern_search(input string name, input int c0, input int c1, input int c2,
                                input int c3, input int c4, input int c5, input logic [5:0] expected);
    counts = '{c0, c1, c2, c3, c4, c5};
    from_pattern = 1'b1;
    apply_reset;
    start = 1'b1;
    search(name, 3, 3, 1'b0);
    start = 1'b0;
    check(found === expected, $sformatf("%s: code %s, %s expected", name, signed_code(found),
                                        signed_code(expected)));
    from_pattern = 1'b0;
  endtask

  task automatic load_code(input logic [5:0] value);
    code = value;
    @(negedge clk);
    load = 1'b1;
    idle(4);
    load = 1'b0;
    idle(4);
  endtask

  // START or LOAD raised on a falling CLK edge, ahead - 0.5 clocks before the edge that ends the
  // search, so 0 and -1 fall after it and only -1 may be taken
  task automatic late_edge(input bit is_load, input int ahead);
    string name;
    if (ahead > 1) name = $sformatf("%0d clocks before the end", ahead);
    else if (ahead == 1) name = "1 clock before the end";
    else if (ahead == 0) name = "half a clock after the end";
    else name = "1.5 clocks after the end";
    name = {is_load ? "load" : "start", " raised ", name};
    u = 0.137;
    code = 6'b110110;
    apply_reset;
    @(negedge clk);
    start = 1'b1;
    fork
      search(name, 3, 3, 1'b0);
      begin
        // the search ends on edge 3 + SearchCycles after START
        idle(2 * StepCycles);
        start = 1'b0;
        repeat (3 + SearchCycles - 2 * StepCycles - ahead) @(posedge clk);
        @(negedge clk);
        if (is_load) load = 1'b1;
        else start = 1'b1;
      end
    join

    if (ahead >= 0)
      hold_check({name, ": dropped"}, 2 * StepCycles, found, 1'b1);
    else if (is_load) begin
      idle(3);
      check(trim === code && done === 1'b1, {name, ": TRIM = -22 and DONE high at the third edge"});
    end else
      search({name, ": taken"}, 3, 3, 1'b1);
    start = 1'b0;
    load = 1'b0;
    idle(4);
  endtask

  real offsets[] = '{0.01025, 0.2110, -0.2275, 0.25, -0.25, 11.0 / 120.0,
                     0.0, -0.01025, 0.0440, -0.0625, 0.1353, -0.1520, 0.1792, -0.2030,
                     0.2436, -0.2449};

  initial begin
    reset_n = 1'bx;
    start = 1'b0;
    load = 1'b0;
    code = 6'b000000;
    u = 0.0;
    from_pattern = 1'b0;
    pattern_y = 1'b0;
    counts = '{0, 0, 0, 0, 0, 0};

    // reset
    #(Period / 4) reset_n = 1'b0;
    #(Period / 8);
    check(trim === 6'b000000 && done === 1'b0, "reset: TRIM = 0 and DONE low before any clock");
    idle(3);
    check(trim === 6'b000000 && done === 1'b0, "reset: TRIM = 0 and DONE low with the clock running");
    @(negedge clk);
    reset_n = 1'b1;
    hold_check("reset: idle after release", 2 * StepCycles, 6'b000000, 1'b0);

    u = 0.2;
    @(negedge clk);
    start = 1'b1;
    idle(3 * StepCycles + 100);
    #(Period / 8) reset_n = 1'b0;
    #1;
    check(trim === 6'b000000 && done === 1'b0, "reset: TRIM = 0 and DONE low at once in a search");
    start = 1'b0;
    @(negedge clk);
    reset_n = 1'b1;
    hold_check("reset: a cut search does not resume", SearchCycles, 6'b000000, 1'b0);

    load_code(6'b001001);
    check(trim === 6'b001001 && done === 1'b1, "reset: LOAD of +9 before reset");
    @(negedge clk);
    #(Period / 8) reset_n = 1'b0;
    #1;
    check(trim === 6'b000000 && done === 1'b0, "reset: TRIM = 0 and DONE low after a LOAD");
    @(negedge clk);
    reset_n = 1'b1;
    idle(4);

    // searches with the model
    foreach (offsets[i]) model_search(offsets[i]);

    // exact counts from a pattern in place of the model
    pattern_search("last count 511, positive", 600, 500, 530, 520, 505, 511, 6'b001101);
    pattern_search("last count 512, positive", 600, 500, 530, 520, 505, 512, 6'b001101);
    pattern_search("last count 513, positive", 600, 500, 530, 520, 505, 513, 6'b001101);
    pattern_search("last count 511, negative", 400, 530, 500, 505, 520, 511, 6'b101101);
    pattern_search("last count 512, negative", 400, 530, 500, 505, 520, 512, 6'b101101);
    pattern_search("last count 513, negative", 400, 530, 500, 505, 520, 513, 6'b101101);
    pattern_search("sign count 512", 512, 600, 600, 600, 600, 600, 6'b100000);
    pattern_search("sign count 513", 513, 600, 600, 600, 600, 600, 6'b011111);
    pattern_search("counts 510 and 509, positive", 600, 510, 509, 600, 600, 600, 6'b010111);
    pattern_search("counts 514 and 515, negative", 400, 514, 515, 400, 400, 400, 6'b110111);
    pattern_search("all ones", 1024, 1024, 1024, 1024, 1024, 1024, 6'b011111);
    pattern_search("all zeros", 0, 0, 0, 0, 0, 0, 6'b111111);

    // START held high through a search
    u = 0.137;
    apply_reset;
    start = 1'b1;
    search("start held", 3, 3, 1'b0);
    hold_check("start held: one search only", 3 * StepCycles, found, 1'b1);
    start = 1'b0;
    hold_check("start held: released", 100, found, 1'b1);

    // START and LOAD toggled inside a search
    u = -0.061;
    code = 6'b000111;
    apply_reset;
    start = 1'b1;
    fork
      search("start and load in a search", 3, 3, 1'b0);
      begin
        idle(2 * StepCycles + 300);
        start = 1'b0;
        idle(10);
        start = 1'b1;
        idle(StepCycles);
        load = 1'b1;
      end
    join
    hold_check("start and load in a search: no load or search after it", 2 * StepCycles, found, 1'b1);
    start = 1'b0;
    load = 1'b0;
    idle(4);

    // LOAD of +30 after reset, held until the next START
    u = 0.25;
    code = 6'b011110;
    apply_reset;
    @(negedge clk);
    load = 1'b1;
    idle(2);
    check(trim === 6'b000000 && done === 1'b0, "load +30: nothing before the synchroniser");
    idle(1);
    check(trim === 6'b011110 && done === 1'b1, "load +30: TRIM = +30 and DONE high at the third edge");
    hold_check("load +30: held with LOAD high", 4 * StepCycles, 6'b011110, 1'b1);

    // START after the LOAD, DONE already high
    @(negedge clk);
    start = 1'b1;
    search("start after load", 3, 3, 1'b1);
    hold_check("start after load: no reload while LOAD stays high", 2 * StepCycles, found, 1'b1);
    start = 1'b0;
    load = 1'b0;
    idle(4);

    // START and LOAD changing at a clock edge
    u = -0.117;
    apply_reset;
    load_code(6'b100101);
    @(posedge clk);
    start = 1'b1;
    search("start at a clock edge", 2, 3, 1'b1);
    start = 1'b0;
    idle(4);

    code = 6'b110001;
    apply_reset;
    @(posedge clk);
    load = 1'b1;
    begin : edge_load
      int loaded;
      bit clean;
      loaded = 0;
      clean = 1;
      for (int k = 1; k <= 5; k++) begin
        @(posedge clk);
        #1;
        if (loaded == 0 && trim === 6'b110001 && done === 1'b1) loaded = k;
        if (loaded == 0 && !(trim === 6'b000000 && done === 1'b0)) clean = 0;
      end
      check(loaded >= 2 && loaded <= 3 && clean,
            $sformatf("load at a clock edge: TRIM = -17 and DONE high at edge %0d, 2 to 3 expected", loaded));
    end
    hold_check("load at a clock edge: held", 100, 6'b110001, 1'b1);
    load = 1'b0;

    // START and LOAD rising in one cycle: LOAD wins, and no search follows
    u = 0.183;
    apply_reset;
    load_code(6'b001001);
    code = 6'b110110;
    @(negedge clk);
    load = 1'b1;
    #(Period / 4) start = 1'b1;
    idle(2);
    check(trim === 6'b001001 && done === 1'b1, "start and load together: +9 kept before the third edge");
    idle(1);
    check(trim === code && done === 1'b1,
          "start and load together: TRIM = -22 and DONE high at the third edge");
    hold_check("start and load together: no search with both held high", SearchCycles + StepCycles,
               code, 1'b1);
    start = 1'b0;
    load = 1'b0;
    idle(4);

    code = 6'b000101;
    apply_reset;
    @(negedge clk);
    start = 1'b1;
    load = 1'b1;
    idle(3);
    check(trim === code && done === 1'b1,
          "start and load together after reset: TRIM = +5 and DONE high at the third edge");
    hold_check("start and load together after reset: no search with both held high",
               SearchCycles + StepCycles, code, 1'b1);
    start = 1'b0;
    load = 1'b0;
    idle(4);

    // START high through the release of reset: no search, then a LOAD
    u = -0.196;
    code = 6'b001001;
    @(negedge clk);
    reset_n = 1'b0;
    #(Period / 4) start = 1'b1;
    idle(3);
    @(negedge clk);
    reset_n = 1'b1;
    hold_check("start through reset: no search", SearchCycles + StepCycles, 6'b000000, 1'b0);
    @(negedge clk);
    load = 1'b1;
    idle(3);
    check(trim === code && done === 1'b1, "start through reset: LOAD of +9 taken at the third edge");
    hold_check("start through reset: +9 held with START high", 2 * StepCycles, code, 1'b1);
    start = 1'b0;
    load = 1'b0;
    idle(4);
    @(negedge clk);
    start = 1'b1;
    search("start through reset: START raised again", 3, 3, 1'b1);
    start = 1'b0;
    idle(4);

    // LOAD high through the release of reset: nothing until it is raised again
    code = 6'b011110;
    @(negedge clk);
    reset_n = 1'b0;
    #(Period / 4) load = 1'b1;
    idle(3);
    @(negedge clk);
    reset_n = 1'b1;
    hold_check("load through reset: nothing loaded", 2 * StepCycles, 6'b000000, 1'b0);
    load = 1'b0;
    idle(4);
    @(negedge clk);
    load = 1'b1;
    idle(3);
    check(trim === code && done === 1'b1, "load through reset: +30 taken once LOAD is raised again");
    load = 1'b0;
    idle(4);

    // START or LOAD raised in the last clocks of a search, or just after it
    for (int ahead = 3; ahead >= -1; ahead--) begin
      late_edge(1'b0, ahead);
      late_edge(1'b1, ahead);
    end

    $display("%0d checks", checks);
    $display("failures = %0d", failures);
    $finish;
  end
endmodule
