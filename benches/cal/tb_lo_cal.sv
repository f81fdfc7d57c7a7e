// Calibration logic testbench

`timescale 1ns / 1fs

module tb_lo_cal;

  localparam real CLK_HALF_NS = 15.625;
  localparam int  TRIAL_CYCLES = 6 + 256;
  localparam int  CAL_LIMIT = 5 * TRIAL_CYCLES + 4;
  localparam int  RUN_LIMIT = 1_000_000;
  localparam int  SHOWN_FAILURES = 40;
  localparam real JITTER_NS = 0.025;
  localparam real COUNT_TOLERANCE = 2.0;
  localparam real VCO_SETTLE_NS = 100.0;

  // Band tables, three corners of sixteen codes
  real tune_low[0:47];
  real tune_mid[0:47];
  real tune_high[0:47];

  // Counts of the corner under test
  int  counts[0:15];
  real exact_counts[0:15];
  int  corner_reach;

  logic        clk = 1'b0;
  logic        rst_n = 1'b1;
  logic        start = 1'b0;
  logic        fdiv4 = 1'b0;
  logic [11:0] target = '0;
  logic [7:0]  reach = '0;
  logic [14:0] band;
  logic [3:0]  code;
  logic        busy;
  logic        done;
  logic        out_of_range;
  logic        error;

  int failures = 0;
  int cycles = 0;
  int calibrations = 0;
  int ties = 0;
  bit monitor_on = 1'b0;
  bit finished = 1'b0;
  bit bad_input = 1'b0;

  lo_cal dut (
    .clk, .rst_n, .start, .fdiv4, .target, .reach,
    .band, .code, .busy, .done, .out_of_range, .error
  );

  always #(CLK_HALF_NS) clk = ~clk;

  // Count failed checks
  task automatic fail(input string message);
    failures++;
    if (failures <= SHOWN_FAILURES)
      $display("FAIL at %0.3f us: %s", $realtime / 1000.0, message);
    if (failures == SHOWN_FAILURES)
      $display("further failures are counted but not shown");
  endtask

  // Report the failed checks
  // A bad table stops the run with a non-zero exit, because the bench could not run. Failed
  // checks of the logic are the bench's result and leave the exit at zero.
  task automatic finish_run();
    if (finished)
      return;
    finished = 1'b1;
    $display("cal_bench.failures = %0d", failures);
    if (bad_input)
      $fatal(1, "calibration bench could not read its band tables");
    $finish;
  endtask

  task automatic input_fail(input string message);
    bad_input = 1'b1;
    fail(message);
  endtask

  function automatic string corner_name(input int corner);
    case (corner)
      0:       return "ss_cold";
      1:       return "tt";
      default: return "ff_hot";
    endcase
  endfunction

  function automatic logic [14:0] thermometer(input int value);
    logic [15:0] lines = (16'd1 << value) - 16'd1;
    return lines[14:0];
  endfunction

  // Test the lines with one addition, since a thermometer code plus one is a power of two
  function automatic bit is_thermometer(input logic [14:0] lines);
    logic [15:0] next = {1'b0, lines} + 16'd1;
    return ^lines !== 1'bx && ({1'b0, lines} & next) == 16'd0;
  endfunction

  function automatic int lines_on(input logic [14:0] lines);
    int total = 0;
    for (int i = 0; i < 15; i++)
      if (lines[i] === 1'b1)
        total++;
    return total;
  endfunction

  int vco_seed = 20261220;

  function automatic real uniform();
    return ($random(vco_seed) & 32'h7fff_ffff) / 2147483648.0;
  endfunction

  // VCO model
  // fdiv4 runs at a quarter of vco_hz for the code on the band lines. In exact
  // mode every frequency is a whole count per window, so the count that the
  // logic measures is known and ties and boundaries can be checked to the count.
  // The VCO keeps its old frequency for VCO_SETTLE_NS after a band change, which
  // a window that opens too early will count.
  real vco_hz[0:15];
  event vco_hz_changed;
  bit  vco_on = 1'b0;
  real jitter_ns = 0.0;
  real phase_kick_ns = 0.0;

  real half_period_ns = 1.0;

  logic [14:0] vco_lines = '0;

  always @(band)
    vco_lines <= #(VCO_SETTLE_NS) band;

  always @(vco_lines or vco_hz_changed)
    half_period_ns = 2.0e9 / vco_hz[lines_on(vco_lines)];

  initial begin : vco
    real next_edge;
    real edge_time;

    forever begin
      if (!vco_on) begin
        @(posedge vco_on);
        next_edge = $realtime + uniform();
      end

      // Stop on a frequency that would stall simulated time
      if (!(half_period_ns > 0.1 && half_period_ns < 100.0)) begin
        fail($sformatf("VCO model half period of %g ns is out of range", half_period_ns));
        finish_run();
      end

      next_edge = next_edge + half_period_ns + phase_kick_ns;
      phase_kick_ns = 0.0;
      edge_time = next_edge;
      if (jitter_ns > 0.0)
        edge_time = edge_time + jitter_ns * (2.0 * uniform() - 1.0);
      if (edge_time > $realtime)
        #(edge_time - $realtime);
      if (vco_on)
        fdiv4 = ~fdiv4;
    end
  end

  // Check every pattern on the band lines
  always @(band)
    if (monitor_on && !is_thermometer(band))
      fail($sformatf("band lines %b are not a thermometer code", band));

  // Check the outputs every cycle
  logic       start_taken = 1'b0;
  logic       done_before = 1'b0;
  logic [3:0] code_before = '0;

  always @(posedge clk)
    start_taken <= start;

  always @(negedge clk) begin
    if (monitor_on) begin
      if ((^{band, code, busy, done, out_of_range, error}) === 1'bx)
        fail($sformatf("an output is unknown: band %b code %b busy %b done %b out_of_range %b error %b",
                       band, code, busy, done, out_of_range, error));
      else begin
        if (is_thermometer(band) && band !== thermometer(code))
          fail($sformatf("band lines %b do not match code %0d", band, code));
        if (busy && done)
          fail("busy and done are both high");
        if (rst_n && done_before && !done && !start_taken)
          fail("done fell without a start");
        if (rst_n && done_before && done && code !== code_before)
          fail("code changed while done");
      end
    end
    done_before = done;
    code_before = code;
  end

  // Limit the whole run
  always @(posedge clk) begin
    cycles++;
    if (cycles > RUN_LIMIT) begin
      fail($sformatf("run exceeded %0d clock cycles", RUN_LIMIT));
      finish_run();
    end
  end

  // Read one band table
  task automatic read_table(input int corner, input string path);
    int    handle;
    int    fields;
    int    line_number;
    int    index;
    bit    seen[0:15];
    string line;
    string word;
    string surplus;
    real   low;
    real   mid;
    real   high;

    foreach (seen[i])
      seen[i] = 1'b0;
    handle = $fopen(path, "r");
    if (handle == 0) begin
      input_fail($sformatf("cannot open band table %s", path));
      return;
    end

    line_number = 0;
    while ($fgets(line, handle) != 0) begin
      line_number++;
      if ($sscanf(line, "%s", word) < 1 || word.substr(0, 0) == "#")
        continue;
      fields = $sscanf(line, "%d %f %f %f %s", index, low, mid, high, surplus);
      if (fields != 4 || index < 0 || index > 15 || seen[index]) begin
        input_fail($sformatf("%s line %0d is not a band row: %s", path, line_number, line));
        continue;
      end
      seen[index] = 1'b1;
      tune_low[16 * corner + index]  = low;
      tune_mid[16 * corner + index]  = mid;
      tune_high[16 * corner + index] = high;
    end
    $fclose(handle);

    foreach (seen[i])
      if (!seen[i])
        input_fail($sformatf("%s holds no row for code %0d", path, i));
  endtask

  // Check one table and derive its counts
  // The logic counts VCO/8 over 256 cycles of 32 MHz, which is one count per MHz.
  task automatic load_corner(input int corner);
    real reach_up;
    real reach_down;

    for (int i = 0; i < 16; i++) begin
      real low  = tune_low[16 * corner + i];
      real mid  = tune_mid[16 * corner + i];
      real high = tune_high[16 * corner + i];

      exact_counts[i] = mid / 1.0e6;
      counts[i] = $rtoi(exact_counts[i] + 0.5);
      if (!(low > 1.0e8 && low < mid && mid < high && high < 1.0e10))
        input_fail($sformatf("%s code %0d: tune points %g %g %g do not rise from 0.5 to 1.3 V",
                       corner_name(corner), i, low, mid, high));
      if (counts[i] <= 256 || counts[i] >= 4096)
        input_fail($sformatf("%s code %0d: count %0d is outside the counter's range",
                       corner_name(corner), i, counts[i]));
      if (i > 0 && counts[i] >= counts[i - 1])
        input_fail($sformatf("%s code %0d: count %0d does not fall from code %0d",
                       corner_name(corner), i, counts[i], i - 1));
    end

    reach_up = (tune_high[16 * corner] - tune_mid[16 * corner]) / 1.0e6;
    reach_down = (tune_mid[16 * corner + 15] - tune_low[16 * corner + 15]) / 1.0e6;
    corner_reach = $rtoi(reach_up < reach_down ? reach_up : reach_down);
    if (corner_reach > 255)
      corner_reach = 255;
    if (corner_reach < 0)
      corner_reach = 0;
  endtask

  task automatic use_exact_counts();
    for (int i = 0; i < 16; i++)
      vco_hz[i] = counts[i] * 1.0e6;
    -> vco_hz_changed;
    jitter_ns = 0.0;
  endtask

  // Expected result, nearest count with ties to the lower code
  function automatic int nearest_code(input int wanted);
    int best = 0;
    for (int i = 1; i < 16; i++) begin
      int distance = counts[i] > wanted ? counts[i] - wanted : wanted - counts[i];
      int best_distance = counts[best] > wanted ? counts[best] - wanted : wanted - counts[best];
      if (distance < best_distance)
        best = i;
    end
    return best;
  endfunction

  function automatic bit beyond_reach(input int wanted, input int limit);
    return wanted > counts[0] + limit || wanted < counts[15] - limit;
  endfunction

  // Start one calibration
  task automatic pulse_start(input int wanted, input int limit);
    @(negedge clk);
    target = wanted[11:0];
    reach = limit[7:0];
    phase_kick_ns = 2.0 * uniform();
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    calibrations++;
  endtask

  // Wait for done and check the protocol on the way
  task automatic wait_done(input string label, input bit fresh, output bit ended);
    int   waited = 0;
    int   visits = 1;
    logic [3:0] trial = code;

    ended = 1'b0;
    if (fresh && (busy !== 1'b1 || done !== 1'b0 || error !== 1'b0 || out_of_range !== 1'b0))
      fail($sformatf("%s: status after start is busy %b done %b error %b out_of_range %b",
                     label, busy, done, error, out_of_range));
    if (fresh && code !== 4'd8)
      fail($sformatf("%s: first trial code is %0d", label, code));

    while (done !== 1'b1 && waited < CAL_LIMIT) begin
      @(negedge clk);
      waited++;
      if (done !== 1'b1 && busy !== 1'b1)
        fail($sformatf("%s: busy fell before done", label));
      if (busy === 1'b1 && code !== trial) begin
        visits++;
        trial = code;
      end
    end

    if (done !== 1'b1) begin
      fail($sformatf("%s: not done within five windows", label));
      return;
    end
    if (visits > 5 || visits == 5 && trial !== 4'd0)
      fail($sformatf("%s: %0d trial codes visited, the last at code %0d", label, visits, trial));
    ended = 1'b1;
  endtask

  // Check that a search is at the given trial
  task automatic expect_trial(input string label, input int trial);
    if (busy !== 1'b1 || done !== 1'b0 || code !== trial[3:0])
      fail($sformatf("%s: busy %b done %b code %0d, expected a search at code %0d",
                     label, busy, done, code, trial));
  endtask

  // Run one calibration and compare with the expected code
  task automatic check_case(input string label, input int wanted, input int limit);
    int expected = nearest_code(wanted);
    bit expected_beyond = beyond_reach(wanted, limit);
    bit ended;

    pulse_start(wanted, limit);
    wait_done(label, 1'b1, ended);
    if (!ended)
      return;
    if (code !== expected[3:0] || out_of_range !== expected_beyond || error !== 1'b0)
      fail($sformatf("%s: target %0d reach %0d gives code %0d out_of_range %b error %b, expected code %0d out_of_range %b",
                     label, wanted, limit, code, out_of_range, error, expected, expected_beyond));
  endtask

  // Same with counts known to within the tolerance
  task automatic check_loose(input string label, input int wanted, input int limit);
    real best = 1.0e9;
    real distance;
    real over_top;
    real under_bottom;
    bit  ended;

    for (int i = 0; i < 16; i++) begin
      distance = exact_counts[i] > wanted ? exact_counts[i] - wanted : wanted - exact_counts[i];
      if (distance < best)
        best = distance;
    end

    pulse_start(wanted, limit);
    wait_done(label, 1'b1, ended);
    if (!ended)
      return;

    distance = exact_counts[code] > wanted ? exact_counts[code] - wanted : wanted - exact_counts[code];
    if (distance > best + COUNT_TOLERANCE || error !== 1'b0)
      fail($sformatf("%s: target %0d gives code %0d error %b, %0.1f counts away against %0.1f",
                     label, wanted, code, error, distance, best));

    over_top = wanted - exact_counts[0] - limit;
    under_bottom = exact_counts[15] - limit - wanted;
    if (over_top > COUNT_TOLERANCE || under_bottom > COUNT_TOLERANCE) begin
      if (out_of_range !== 1'b1)
        fail($sformatf("%s: target %0d is beyond reach but out_of_range is low", label, wanted));
    end else if (over_top < -COUNT_TOLERANCE && under_bottom < -COUNT_TOLERANCE) begin
      if (out_of_range !== 1'b0)
        fail($sformatf("%s: target %0d is within reach but out_of_range is high", label, wanted));
    end
  endtask

  // Sweep the targets of one corner
  task automatic sweep_corner(input int corner);
    string name = corner_name(corner);
    int    failed_so_far = failures;
    int    runs = calibrations;

    for (int i = 0; i < 16; i++)
      check_case($sformatf("%s code %0d own count", name, i), counts[i], corner_reach);

    for (int i = 0; i < 15; i++) begin
      int low_middle = (counts[i] + counts[i + 1]) / 2;
      int high_middle = (counts[i] + counts[i + 1] + 1) / 2;
      if (low_middle == high_middle)
        ties++;
      check_case($sformatf("%s codes %0d and %0d middle", name, i, i + 1), low_middle, corner_reach);
      if (high_middle != low_middle)
        check_case($sformatf("%s codes %0d and %0d middle", name, i, i + 1), high_middle, corner_reach);
    end

    for (int i = 0; i < 16; i += 3) begin
      check_case($sformatf("%s code %0d count plus one", name, i), counts[i] + 1, corner_reach);
      check_case($sformatf("%s code %0d count less one", name, i), counts[i] - 1, corner_reach);
    end

    check_case($sformatf("%s top at reach", name), counts[0] + corner_reach, corner_reach);
    check_case($sformatf("%s top beyond reach", name), counts[0] + corner_reach + 1, corner_reach);
    check_case($sformatf("%s bottom at reach", name), counts[15] - corner_reach, corner_reach);
    check_case($sformatf("%s bottom beyond reach", name), counts[15] - corner_reach - 1, corner_reach);

    $display("%s: %0d calibrations, counts %0d to %0d, reach %0d, %0d failures",
             name, calibrations - runs, counts[15], counts[0], corner_reach, failures - failed_so_far);
  endtask

  // Targets beyond either end and the reach input
  task automatic sweep_ends();
    int failed_so_far = failures;

    check_case("largest target", 4095, corner_reach);
    check_case("target 0", 0, corner_reach);
    check_case("top with no reach", counts[0] + 1, 0);
    check_case("top at no reach", counts[0], 0);
    check_case("bottom with no reach", counts[15] - 1, 0);
    check_case("top at full reach", counts[0] + 255, 255);
    check_case("top beyond full reach", counts[0] + 256, 255);
    check_case("bottom at full reach", counts[15] - 255, 255);
    check_case("bottom beyond full reach", counts[15] - 256, 255);

    $display("ends and reach at tt: %0d failures", failures - failed_so_far);
  endtask

  // Table frequencies with jitter
  task automatic sweep_jitter();
    int failed_so_far = failures;

    for (int i = 0; i < 16; i++)
      vco_hz[i] = tune_mid[16 + i];
    -> vco_hz_changed;
    jitter_ns = JITTER_NS;

    for (int i = 0; i < 15; i += 2)
      check_loose($sformatf("jittered codes %0d and %0d", i, i + 1),
                  $rtoi((exact_counts[i] + 2.0 * exact_counts[i + 1]) / 3.0), corner_reach);
    check_loose("jittered top beyond reach", $rtoi(exact_counts[0]) + corner_reach + 10, corner_reach);
    check_loose("jittered bottom beyond reach", $rtoi(exact_counts[15]) - corner_reach - 10, corner_reach);

    use_exact_counts();
    $display("jittered fdiv4 at tt: %0d failures", failures - failed_so_far);
  endtask

  // Stopped and slow VCO
  task automatic check_error(input string label, input bit fresh);
    bit ended;

    wait_done(label, fresh, ended);
    if (!ended)
      return;
    if (error !== 1'b1 || busy !== 1'b0 || out_of_range !== 1'b0 || code !== 4'd7)
      fail($sformatf("%s: error %b busy %b out_of_range %b code %0d, expected error at code 7",
                     label, error, busy, out_of_range, code));
  endtask

  task automatic sweep_stalls();
    int failed_so_far = failures;

    vco_on = 1'b0;
    pulse_start(counts[7], corner_reach);
    check_error("fdiv4 stopped before start", 1'b1);

    vco_on = 1'b1;
    pulse_start(counts[3], corner_reach);
    repeat (TRIAL_CYCLES + 100)
      @(negedge clk);
    expect_trial("fdiv4 stopped in the second window", 4);
    vco_on = 1'b0;
    check_error("fdiv4 stopped in the second window", 1'b0);

    vco_on = 1'b1;
    check_case("fdiv4 running again", counts[3], corner_reach);

    for (int i = 0; i < 16; i++)
      vco_hz[i] = 255.0e6;
    -> vco_hz_changed;
    pulse_start(255, corner_reach);
    check_error("count of 255", 1'b1);

    for (int i = 0; i < 16; i++)
      vco_hz[i] = 256.0e6;
    -> vco_hz_changed;
    pulse_start(256, corner_reach);
    begin
      bit ended;
      wait_done("count of 256", 1'b1, ended);
      if (ended && (error !== 1'b0 || code !== 4'd15))
        fail($sformatf("count of 256: error %b code %0d, expected code 15 with no error", error, code));
    end

    use_exact_counts();
    $display("stopped and slow fdiv4: %0d failures", failures - failed_so_far);
  endtask

  // Start while busy
  task automatic sweep_restarts();
    int  failed_so_far = failures;
    int  expected;
    bit  ended;

    pulse_start(counts[12], corner_reach);
    repeat (TRIAL_CYCLES + 150)
      @(negedge clk);
    expect_trial("restart in the second window", 12);
    check_case("restart in the second window", counts[2] + 3, corner_reach);

    pulse_start(counts[0] + 2 * corner_reach, corner_reach);
    repeat (4 * TRIAL_CYCLES + 20)
      @(negedge clk);
    expect_trial("restart in the extra window", 0);
    check_case("restart in the extra window", counts[9], corner_reach);

    @(negedge clk);
    target = 12'(counts[5]);
    start = 1'b1;
    repeat (40) begin
      @(negedge clk);
      if (busy !== 1'b1 || done !== 1'b0 || code !== 4'd8)
        fail($sformatf("start held high: busy %b done %b code %0d", busy, done, code));
    end
    start = 1'b0;
    @(negedge clk);
    wait_done("start held high", 1'b1, ended);
    expected = nearest_code(counts[5]);
    if (ended && code !== expected[3:0])
      fail($sformatf("start held high: code %0d, expected %0d", code, expected));

    $display("start while busy: %0d failures", failures - failed_so_far);
  endtask

  // Reset during a search
  task automatic check_reset_state(input string label);
    if (code !== 4'd7 || band !== 15'h007f || busy !== 1'b0 || done !== 1'b0 ||
        out_of_range !== 1'b0 || error !== 1'b0)
      fail($sformatf("%s: code %0d band %b busy %b done %b out_of_range %b error %b",
                     label, code, band, busy, done, out_of_range, error));
  endtask

  task automatic sweep_resets();
    int failed_so_far = failures;

    pulse_start(counts[6], corner_reach);
    repeat (2 * TRIAL_CYCLES + 77)
      @(negedge clk);
    expect_trial("reset in the third window", 6);
    #(7.3);
    rst_n = 1'b0;
    #(1.0);
    check_reset_state("reset in the third window");
    repeat (10)
      @(negedge clk);
    check_reset_state("held in reset");
    #(3.1);
    rst_n = 1'b1;
    repeat (TRIAL_CYCLES + 40)
      @(negedge clk);
    check_reset_state("idle after reset");
    check_case("after a reset in a search", counts[6] - 5, corner_reach);

    pulse_start(counts[0] + 100, 0);
    repeat (5 * TRIAL_CYCLES + 20)
      @(negedge clk);
    if (done !== 1'b1 || out_of_range !== 1'b1 || code !== 4'd0)
      fail($sformatf("before reset: done %b out_of_range %b code %0d, expected code 0 out of range",
                     done, out_of_range, code));
    #(11.0);
    rst_n = 1'b0;
    #(1.0);
    check_reset_state("reset while done and out of range");
    #(20.0);
    rst_n = 1'b1;

    $display("reset during a search: %0d failures", failures - failed_so_far);
  endtask

  initial begin : main
    string folder;

    if (!$value$plusargs("tables=%s", folder)) begin
      fail("no +tables=FOLDER given");
      finish_run();
    end

    for (int corner = 0; corner < 3; corner++)
      read_table(corner, {folder, "/", corner_name(corner), ".tab"});
    for (int corner = 0; corner < 3 && failures == 0; corner++)
      load_corner(corner);
    if (failures > 0) begin
      $display("band tables unusable, no calibration run");
      finish_run();
    end
    $display("band tables read from %s", folder);

    #(5.0);
    rst_n = 1'b0;
    #(40.0);
    monitor_on = 1'b1;
    rst_n = 1'b1;
    @(negedge clk);
    check_reset_state("after power-on reset");

    for (int corner = 0; corner < 3; corner++) begin
      load_corner(corner);
      use_exact_counts();
      vco_on = 1'b1;
      sweep_corner(corner);
    end

    load_corner(1);
    use_exact_counts();
    sweep_ends();
    sweep_jitter();
    sweep_stalls();
    sweep_restarts();
    sweep_resets();

    $display("%0d calibrations in %0d cycles, %0d exact ties", calibrations, cycles, ties);
    finish_run();
  end

endmodule
