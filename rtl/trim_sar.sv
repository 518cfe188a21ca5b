module trim_sar (
  input  logic       CLK,
  input  logic       RESET_N,
  input  logic       Y,
  input  logic       START,
  input  logic       LOAD,
  input  logic [5:0] CODE,
  output logic [5:0] TRIM,
  output logic       DONE
);
  localparam int Settle = 16;
  localparam int Window = 1024;
  localparam int StepCycles = Settle + Window;

  // RESET_N clears everything at once; its release is taken on a clock edge so that
  // every register leaves reset in the same cycle
  logic reset_meta, reset_n_sync;

  always_ff @(posedge CLK or negedge RESET_N)
    if (!RESET_N) {reset_n_sync, reset_meta} <= 2'b00;
    else          {reset_n_sync, reset_meta} <= {reset_meta, 1'b1};

  // search state
  logic        busy;
  logic [2:0]  step;
  logic [10:0] cycle;
  logic [10:0] ones;

  // two-flop synchronisers, third stage for the edge
  // every stage is held high through reset and through a search, so an edge needs a low level
  // sampled after the release or after the search, and a pin already high by then does nothing
  logic [2:0] start_pipe, load_pipe;

  always_ff @(posedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) begin
      start_pipe <= '1;
      load_pipe  <= '1;
    end else if (busy) begin
      start_pipe <= '1;
      load_pipe  <= '1;
    end else begin
      start_pipe <= {start_pipe[1:0], START};
      load_pipe  <= {load_pipe[1:0], LOAD};
    end

  wire start_rise = start_pipe[1] & ~start_pipe[2];
  wire load_rise  = load_pipe[1] & ~load_pipe[2];

  wire         counting = cycle >= 11'(Settle);
  wire         last     = cycle == 11'(StepCycles - 1);
  wire  [10:0] total    = ones + 11'(Y & counting);
  wire  [4:0]  trial    = 5'b10000 >> (step - 3'd1);
  wire         keep     = TRIM[5] ? total <= 11'd514 : total >= 11'd510;
  wire  [4:0]  kept     = keep ? TRIM[4:0] : TRIM[4:0] & ~trial;

  always_ff @(posedge CLK or negedge reset_n_sync)
    if (!reset_n_sync) begin
      busy  <= 1'b0;
      step  <= '0;
      cycle <= '0;
      ones  <= '0;
      TRIM  <= '0;
      DONE  <= 1'b0;
    end else if (!busy) begin
      // LOAD wins over START in the same clock, because the field restores its code with LOAD
      // and must never search on the real bridge
      if (load_rise) begin
        TRIM <= CODE;
        DONE <= 1'b1;
      end else if (start_rise) begin
        busy  <= 1'b1;
        step  <= '0;
        cycle <= '0;
        ones  <= '0;
        TRIM  <= '0;
        DONE  <= 1'b0;
      end
    end else if (!last) begin
      cycle <= cycle + 11'd1;
      ones  <= total;
    end else begin
      cycle <= '0;
      ones  <= '0;
      step  <= step + 3'd1;
      if (step == 3'd0)
        TRIM <= {total <= 11'd512, 5'b10000};
      else
        TRIM[4:0] <= kept | (trial >> 1);
      if (step == 3'd5) begin
        busy <= 1'b0;
        DONE <= 1'b1;
      end
    end
endmodule
