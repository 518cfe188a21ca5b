`timescale 1ns/1ps

module trim_reset;
  localparam realtime Period = 195.3125;

  logic       clk, reset_n, y, start, load;
  logic [5:0] code;
  logic [5:0] trim;
  logic       done;
  logic       clock_on = 1'b0;
  logic [7:0] lfsr = 8'h5a;
  int         unknown = 0;
  int         points = 0;

  trim_sar dut (
    .CLK(clk), .RESET_N(reset_n), .Y(y), .START(start), .LOAD(load), .CODE(code),
    .TRIM(trim), .DONE(done)
  );

  always begin
    wait (clock_on);
    #(Period / 2) clk = 1'b0;
    #(Period / 2) clk = 1'b1;
  end

  task automatic probe(input string name);
    logic [6:0] outputs;
    outputs = {done, trim};
    points++;
    for (int i = 0; i < 7; i++)
      if ($isunknown(outputs[i])) begin
        unknown++;
        if (i == 6) $display("UNKNOWN %s: DONE = %b", name, outputs[i]);
        else $display("UNKNOWN %s: TRIM[%0d] = %b", name, i, outputs[i]);
      end
  endtask

  task automatic cycles(input int count);
    repeat (count) @(negedge clk);
  endtask

  // every input, the clock too, starts unknown
  initial begin
    #20 reset_n = 1'b0;
    #30 probe("reset, no clock");
    #100 probe("reset, clock still unknown");

    clock_on = 1'b1;
    cycles(5);
    probe("reset, clock running, inputs unknown");

    // START and LOAD must be known once reset is released; Y and CODE may stay unknown while idle
    start = 1'b0;
    load = 1'b0;
    #(Period / 8) reset_n = 1'b1;
    #1 probe("release");
    for (int after = 1; after <= 1000; after++) begin
      cycles(1);
      if (after <= 3 || after == 10 || after == 100 || after == 1000)
        probe($sformatf("idle, %0d cycles after release", after));
    end

    code = 6'b101010;
    load = 1'b1;
    cycles(4);
    probe("load");
    load = 1'b0;
    cycles(2);
    code = 6'bx;
    cycles(10);
    probe("after load, CODE unknown again");

    y = 1'b0;
    start = 1'b1;
    cycles(2);
    probe("start in the synchroniser");
    cycles(1);
    probe("search taken");
    for (int i = 1; i <= 6; i++) begin
      cycles(1040);
      probe($sformatf("search, step %0d", i));
    end
    cycles(10);
    probe("search done");
    start = 1'b0;
    cycles(5);

    start = 1'b1;
    cycles(2000);
    y = 1'bx;
    start = 1'bx;
    #(Period / 8) reset_n = 1'b0;
    #1 probe("reset inside a search, Y and START unknown");
    cycles(3);
    probe("reset held inside a search");
    start = 1'b0;
    cycles(1);
    reset_n = 1'b1;
    cycles(3);
    probe("release after a cut search");
    cycles(7000);
    probe("idle after a cut search");

    $display("checked %0d points, %0d output bits each", points, 7);
    $display("unknown_outputs = %0d", unknown);
    $finish;
  end

  always @(posedge clk) if (start === 1'b1) begin
    lfsr <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
    y <= lfsr[7];
  end
endmodule
