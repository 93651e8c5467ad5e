`timescale 1ns / 1ps
// Trim search on the model: offsets at code boundaries, near the span ends and beyond them
module trim_search_tb;

  localparam real PERIOD = 390.625;

  logic       clk = 1'b0;
  logic       por_b = 1'b0;
  logic       trim_en = 1'b0;
  logic       qp, qn;
  logic       cal, busy, saturated;
  logic [5:0] trim;
  real        vin = 0.0;
  real        vddh = 3.3;
  real        vout;

  // The bench takes over cal and the code to measure the residue after each search.
  logic       bench_drives = 1'b0;
  logic [5:0] bench_code = 6'd32;
  logic       model_cal;
  logic [5:0] model_trim;

  assign model_cal = bench_drives ? 1'b1 : cal;
  assign model_trim = bench_drives ? bench_code : trim;

  always #(PERIOD / 2) clk = !clk;

  bordrive_model dut (
    .clk(clk), .vin(vin), .vddh(vddh), .cal(model_cal), .trim(model_trim),
    .qp(qp), .qn(qn), .vout(vout)
  );

  trim_search search (
    .clk(clk), .por_b(por_b), .trim_en(trim_en), .qp(qp), .qn(qn),
    .cal(cal), .trim(trim), .busy(busy), .saturated(saturated)
  );

  int failures = 0;

  // Mean output at one code, triangular window of two 2048-period halves: twice the search's own
  // window, so the bench reads the residue more closely than the search does.
  task automatic measure(input logic [5:0] code, output real mean);
    real total, weight_sum;
    int  weight;
    bench_code = code;
    bench_drives = 1'b1;
    repeat (64) @(posedge clk);
    total = 0.0;
    weight_sum = 0.0;
    for (int n = 0; n < 4095; n++) begin
      @(posedge clk);
      #1;
      weight = n < 2048 ? n + 1 : 4095 - n;
      total += weight * vout;
      weight_sum += weight;
    end
    mean = total / weight_sum;
  endtask

  // output offset per volt of OTA1 offset, trim step, and output at mid-scale
  real out_per_vos, step, out_mid;

  task automatic calibrate;
    real low, high, mid, shifted;
    dut.ota1_vos = 0.0;
    measure(6'd0, low);
    measure(6'd63, high);
    measure(6'd32, mid);
    dut.ota1_vos = 10e-3;
    measure(6'd32, shifted);
    dut.ota1_vos = 0.0;
    step = (high - low) / 63.0;
    out_mid = mid;
    out_per_vos = (shifted - mid) / 10e-3;
    $display("calibration: step %.3f mV, mid-scale %.3f mV, %.2f V/V from OTA1 offset",
             step * 1e3, mid * 1e3, out_per_vos);
    if (step <= 0.0 || out_per_vos == 0.0) begin
      $display("FAIL calibration: the code or the offset does not move the output");
      failures++;
    end
  endtask

  // One search with the output at code `code` placed `target` steps from zero, then the residue
  // at the found code and both neighbours, measured by the bench.
  task automatic run_case(input string name, input int code, input real target,
                          input bit expect_saturated);
    real  offset_out, residue, below, above;
    logic [5:0] found;
    bit   ok;

    offset_out = target * step - (out_mid + (code - 32) * step);
    dut.ota1_vos = offset_out / out_per_vos;

    bench_drives = 1'b0;
    @(negedge clk) trim_en = 1'b1;
    @(negedge clk);
    wait (busy);
    @(negedge clk) trim_en = 1'b0;
    wait (!busy);
    found = trim;

    measure(found, residue);
    if (found != 6'd0) measure(found - 1'b1, below);
    if (found != 6'd63) measure(found + 1'b1, above);

    // nearest code, or an end code flagged when it leaves more than half a step
    if (expect_saturated)
      ok = saturated && (found == 6'd0 || found == 6'd63) &&
           (found == 6'd63 ? residue < -0.5 * (residue - below) : residue > 0.5 * (above - residue));
    else
      ok = !saturated && (found == 6'd0 || $abs(residue) <= $abs(below)) &&
           (found == 6'd63 || $abs(residue) <= $abs(above));

    if (!ok) failures++;
    $display("%s %-28s offset %8.2f mV  code %2d  residue %7.3f mV (%5.2f step)  saturated %0d",
             ok ? "pass" : "FAIL", name, (offset_out + out_mid) * 1e3, found, residue * 1e3,
             residue / step, saturated);
    bench_drives = 1'b0;
  endtask

  initial begin
    repeat (4) @(negedge clk);
    por_b = 1'b1;
    repeat (4) @(negedge clk);
    if (cal !== 1'b0 || trim !== 6'd32 || busy !== 1'b0) begin
      $display("FAIL power-on state: cal %b, code %0d, busy %b", cal, trim, busy);
      failures++;
    end

    calibrate();

    run_case("boundary 31|32, nearer 31", 31, -0.4, 0);
    run_case("boundary 31|32, nearer 32", 31, -0.6, 0);
    run_case("boundary 40|41, nearer 40", 40, -0.4, 0);
    run_case("boundary 40|41, nearer 41", 40, -0.6, 0);
    run_case("boundary 21|22, nearer 21", 21, -0.4, 0);
    run_case("boundary 21|22, nearer 22", 21, -0.6, 0);
    run_case("boundary 15|16, nearer 16", 15, -0.6, 0);
    run_case("boundary 47|48, nearer 47", 47, -0.4, 0);
    run_case("boundary 32|33, nearer 33", 32, -0.6, 0);
    run_case("top code, 0.3 step left", 63, -0.3, 0);
    run_case("top code, 0.7 step left", 63, -0.7, 1);
    run_case("bottom code, 0.3 step left", 0, 0.3, 0);
    run_case("bottom code, 0.7 step left", 0, 0.7, 1);
    run_case("beyond the span, negative", 63, -30.0, 1);
    run_case("beyond the span, positive", 0, 30.0, 1);

    $display("failures = %0d", failures);
    $finish;
  end

endmodule
