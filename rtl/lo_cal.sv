// Start-up band calibration

module lo_cal (
  input  logic        clk,
  input  logic        rst_n,
  input  logic        start,
  input  logic        fdiv4,
  input  logic [11:0] target,
  input  logic [7:0]  reach,
  output logic [14:0] band,
  output logic [3:0]  code,
  output logic        busy,
  output logic        done,
  output logic        out_of_range,
  output logic        error
);

  localparam logic [3:0]  RESET_CODE = 4'd7;
  localparam logic [3:0]  FIRST_TRIAL = 4'd8;
  localparam logic [8:0]  WINDOW_OPEN = 9'd5;
  localparam logic [8:0]  WINDOW_CLOSE = 9'd261;
  localparam logic [11:0] MIN_COUNT = 12'd256;

  function automatic logic [14:0] thermometer(input logic [3:0] value);
    logic [14:0] lines;
    for (int i = 0; i < 15; i++)
      lines[i] = value > i;
    return lines;
  endfunction

  function automatic logic [11:0] gray_to_binary(input logic [11:0] gray);
    logic [11:0] binary;
    for (int i = 0; i < 12; i++)
      binary[i] = ^(gray >> i);
    return binary;
  endfunction

  // Divide FDIV4 by two
  // rst_n is released without a synchroniser in both clock domains. The search
  // leaves idle only on start, and the VCO count is only read as the difference
  // of two samples, so a flop that leaves reset a cycle late does no harm.
  logic vco_div8;

  always_ff @(posedge fdiv4 or negedge rst_n)
    if (!rst_n)
      vco_div8 <= 1'b0;
    else
      vco_div8 <= ~vco_div8;

  // Count VCO/8 cycles
  // The Gray register is loaded from a binary counter rather than incremented in
  // Gray code, which keeps the next-state logic to an adder at VCO/8.
  logic [11:0] vco_count;
  logic [11:0] vco_gray;

  always_ff @(posedge vco_div8 or negedge rst_n)
    if (!rst_n) begin
      vco_count <= '0;
      vco_gray  <= '0;
    end else begin
      vco_count <= vco_count + 12'd1;
      vco_gray  <= vco_count ^ (vco_count >> 1);
    end

  // Synchronise the Gray count
  logic [11:0] gray_meta;
  logic [11:0] gray_sync;
  logic [11:0] sampled;

  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      gray_meta <= '0;
      gray_sync <= '0;
    end else begin
      gray_meta <= vco_gray;
      gray_sync <= gray_meta;
    end

  assign sampled = gray_to_binary(gray_sync);

  // Search state
  logic        running;
  logic        extra;
  logic [1:0]  step;
  logic [8:0]  timer;
  logic [3:0]  found;
  logic [11:0] window_base;
  logic [11:0] count_above;
  logic [11:0] count_below;
  logic        have_above;
  logic        have_below;

  // Judge the window
  // The window opens six cycles after a band change, because the synchroniser
  // delays the count by two cycles and the VCO is given four to settle. A window
  // of fewer than 256 counts ends the search at once with error high and the
  // band back at the reset code.
  logic        window_end;
  logic [11:0] count;
  logic        stalled;
  logic        pass;
  logic [3:0]  found_next;
  logic [11:0] above_next;
  logic [11:0] below_next;
  logic        have_above_next;
  logic        have_below_next;
  logic        last_trial;
  logic        need_extra;

  assign window_end      = running && timer == WINDOW_CLOSE;
  assign count           = sampled - window_base;
  assign stalled         = count < MIN_COUNT;
  assign pass            = count >= target;
  assign found_next      = pass ? code : found;
  assign above_next      = pass ? count : count_above;
  assign below_next      = pass ? count_below : count;
  assign have_above_next = have_above | pass;
  assign have_below_next = have_below | ~pass;
  assign last_trial      = extra || step == 2'd0;
  assign need_extra      = !extra && step == 2'd0 && found_next == 4'd0;

  // Pick the nearer neighbour
  // A tie keeps the code whose count is at or above the target, the faster of
  // the two bands. out_of_range is only set at code 0 or 15.
  logic [11:0] above_gap;
  logic [11:0] below_gap;
  logic [3:0]  result;
  logic        beyond;

  assign above_gap = above_next - target;
  assign below_gap = target - below_next;

  always_comb begin
    result = found_next;
    beyond = 1'b0;
    if (have_above_next && have_below_next) begin
      if (below_gap < above_gap)
        result = found_next + 4'd1;
    end else if (have_above_next) begin
      beyond = above_gap > {4'd0, reach};
    end else begin
      beyond = below_gap > {4'd0, reach};
    end
  end

  // Choose the next band code
  // The first trial is code 8, and each later one sets the next lower bit on top
  // of the highest code that passed so far. Code 0 is never a trial, so a search
  // in which nothing passed counts code 0 itself in a fifth window.
  logic [3:0] code_next;

  always_comb begin
    code_next = code;
    if (start)
      code_next = FIRST_TRIAL;
    else if (window_end) begin
      if (stalled)
        code_next = RESET_CODE;
      else if (!last_trial)
        code_next = found_next | (4'd1 << (step - 2'd1));
      else if (need_extra)
        code_next = 4'd0;
      else
        code_next = result;
    end
  end

  // Drive the band lines
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      code <= RESET_CODE;
      band <= thermometer(RESET_CODE);
    end else begin
      code <= code_next;
      band <= thermometer(code_next);
    end

  // Step the search
  // A start while busy abandons the search and begins again at the first trial,
  // and a start held high holds it there. code follows the trial band while busy,
  // and done stays high with the result until the next start. target and reach
  // must be held steady while busy.
  always_ff @(posedge clk or negedge rst_n)
    if (!rst_n) begin
      running      <= 1'b0;
      extra        <= 1'b0;
      step         <= 2'd3;
      timer        <= '0;
      found        <= '0;
      window_base  <= '0;
      count_above  <= '0;
      count_below  <= '0;
      have_above   <= 1'b0;
      have_below   <= 1'b0;
      busy         <= 1'b0;
      done         <= 1'b0;
      out_of_range <= 1'b0;
      error        <= 1'b0;
    end else if (start) begin
      running      <= 1'b1;
      extra        <= 1'b0;
      step         <= 2'd3;
      timer        <= '0;
      found        <= '0;
      have_above   <= 1'b0;
      have_below   <= 1'b0;
      busy         <= 1'b1;
      done         <= 1'b0;
      out_of_range <= 1'b0;
      error        <= 1'b0;
    end else if (running) begin
      timer <= timer + 9'd1;

      if (timer == WINDOW_OPEN)
        window_base <= sampled;

      if (window_end) begin
        timer       <= '0;
        found       <= found_next;
        count_above <= above_next;
        count_below <= below_next;
        have_above  <= have_above_next;
        have_below  <= have_below_next;

        if (stalled) begin
          running <= 1'b0;
          busy    <= 1'b0;
          done    <= 1'b1;
          error   <= 1'b1;
        end else if (!last_trial) begin
          step <= step - 2'd1;
        end else if (need_extra) begin
          extra <= 1'b1;
        end else begin
          running      <= 1'b0;
          busy         <= 1'b0;
          done         <= 1'b1;
          out_of_range <= beyond;
        end
      end
    end

endmodule
