// Calibration logic reset test

`timescale 1ns / 1fs

module tb_reset;

  localparam int CAL_LIMIT = 5 * (6 + 256) + 4;

  logic        clk = 1'b0;
  logic        rst_n;
  logic        start = 1'b0;
  logic        fdiv4 = 1'b0;
  logic [11:0] target = 12'd1800;
  logic [7:0]  reach = 8'd40;
  logic [14:0] band;
  logic [3:0]  code;
  logic        busy;
  logic        done;
  logic        out_of_range;
  logic        error;

  logic [22:0] unknown = '0;
  int          samples = 0;

  lo_cal dut (
    .clk, .rst_n, .start, .fdiv4, .target, .reach,
    .band, .code, .busy, .done, .out_of_range, .error
  );

  always #(15.625) clk = ~clk;

  // FDIV4 of a 1.8 GHz VCO when running
  bit fdiv4_on = 1'b0;

  initial forever begin
    if (!fdiv4_on) begin
      fdiv4 = 1'b0;
      @(posedge fdiv4_on);
      #(0.37);
    end
    #(1.111111) fdiv4 = ~fdiv4;
  end

  // Record the output bits that are not 0 or 1
  task automatic sample(input string label);
    logic [22:0] outputs = {band, code, busy, done, out_of_range, error};
    logic [22:0] found = '0;

    for (int i = 0; i < 23; i++)
      if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
        found[i] = 1'b1;
    if (found != '0)
      $display("unknown output bits %b %s", found, label);
    unknown |= found;
    samples++;
  endtask

  task automatic sample_cycles(input int total, input string label);
    repeat (total) begin
      @(negedge clk);
      sample(label);
    end
  endtask

  // Run one calibration to its end
  task automatic calibrate(input string label);
    int waited = 0;

    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    while (done !== 1'b1 && waited < CAL_LIMIT) begin
      sample(label);
      @(negedge clk);
      waited++;
    end
    if (done !== 1'b1) begin
      $display("%s: not done within %0d cycles", label, CAL_LIMIT);
      $fatal(1, "reset test could not finish a calibration");
    end
    sample_cycles(4, {label, ", done"});
  endtask

  initial begin
    // Reset before any clock edge
    #(1.0);
    rst_n = 1'b0;
    #(3.0);
    sample("in reset before the first clock edge");

    // Hold reset with FDIV4 idle, then running
    sample_cycles(10, "in reset with fdiv4 idle");
    fdiv4_on = 1'b1;
    sample_cycles(10, "in reset with fdiv4 running");
    $display("held in reset: %0d samples", samples);

    // Release and calibrate
    #(5.2);
    rst_n = 1'b1;
    sample_cycles(20, "after release");
    calibrate("calibration after release");
    $display("calibration after release: code %0d, %0d samples", code, samples);

    // Reset in the middle of a search
    @(negedge clk);
    start = 1'b1;
    @(negedge clk);
    start = 1'b0;
    repeat (400)
      @(negedge clk);
    #(9.7);
    rst_n = 1'b0;
    #(0.5);
    sample("just after reset in a search");
    sample_cycles(10, "in reset after a search");
    #(2.9);
    rst_n = 1'b1;
    sample_cycles(20, "after release from a search");
    calibrate("calibration after a reset in a search");
    $display("reset in a search: code %0d, %0d samples", code, samples);

    // Calibrate with FDIV4 stopped
    fdiv4_on = 1'b0;
    #(13.3);
    rst_n = 1'b0;
    sample_cycles(10, "in reset with fdiv4 stopped");
    rst_n = 1'b1;
    calibrate("calibration with fdiv4 stopped");
    $display("fdiv4 stopped: error %b, %0d samples", error, samples);

    $display("cal_bench.unknown_outputs = %0d", $countones(unknown));
    $finish;
  end

endmodule
