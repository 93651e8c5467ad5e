`timescale 1ns / 1ps

// Trim bench on the model: output offset at the power-on code, one search, offset at the code found
module trim_tb;
  logic clk = 0;
  real vin = 0, vddh = 3.3, vout;
  logic por_b = 0, trim_en = 0, qp, qn, cal, busy, saturated;
  logic [5:0] trim;

  bordrive_model dut (.clk, .vin, .vddh, .cal, .trim, .qp, .qn, .vout);
  trim_search search (.clk, .por_b, .trim_en, .qp, .qn, .cal, .trim, .busy, .saturated);

  always begin
    #195.312 clk = 1;
    #195.313 clk = 0;
  end

  real noise = 0;
  int seed = 1, half = 1024, settle = 256;

  // circuit noise at the input, one seeded value a period as in the idle deck
  always @(posedge clk) begin
    #97.656;
    vin = noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
  end

  // Mean output over a triangular window of two boxcars of half periods each, the way the loop
  // bench weights its window, so the result does not depend on where the limit cycle starts.
  task automatic window_mean(output real mean);
    real weighted = 0, weights = 0, weight;
    repeat (settle) @(posedge clk);
    for (int k = 0; k < 2 * half; k++) begin
      @(posedge clk);
      #1;
      weight = k < half ? k + 1 : 2 * half - 1 - k;
      weighted += weight * vout;
      weights += weight;
    end
    mean = weighted / weights;
  endtask

  real offset_before, offset_after;

  // busy at a level within a number of periods, or the run stops
  task automatic wait_busy(input logic level, input int periods, input string what);
    for (int k = 0; k < periods && busy !== level; k++) @(posedge clk);
    if (busy !== level) $fatal(1, "trim_tb: the search did not %s within %0d periods", what, periods);
  endtask

  initial begin
    void'($value$plusargs("vddh=%f", vddh));
    void'($value$plusargs("noise=%f", noise));
    void'($value$plusargs("seed=%d", seed));

    repeat (8) @(posedge clk);
    por_b = 1;
    repeat (8) @(posedge clk);
    if (cal !== 1'b0 || trim !== 6'd32) $fatal(1, "trim_tb: after power-on reset cal is %b and the code %0d", cal, trim);
    window_mean(offset_before);

    trim_en = 1;
    wait_busy(1'b1, 16, "start");
    wait_busy(1'b0, 40000, "end");
    trim_en = 0;
    window_mean(offset_after);

    $display("offset_before_mv = %.6f", 1e3 * offset_before);
    $display("offset_after_mv = %.6f", 1e3 * offset_after);
    $display("code = %0d", trim);
    $display("saturated = %0d", saturated);
    $finish;
  end
endmodule
