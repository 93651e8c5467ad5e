`timescale 1ns / 1ps

// Testbench of the model bench: drives the input and VDDH, and writes one line a period
module loop_tb;
  logic clk = 0;
  real vin = 0, vddh = 3.3, vout;
  logic cal = 0, qp, qn;
  logic [5:0] trim = 32;

  bordrive_model dut (.clk, .vin, .vddh, .cal, .trim, .qp, .qn, .vout);

  // 390.625 ns in whole picoseconds
  always begin
    #195.312 clk = 1;
    #195.313 clk = 0;
  end

  real period = 390.625e-9;
  real offset = 0, amplitude = 0, frequency = 1e3, ripple = 0, ripple_frequency = 217, noise = 0, kick = 0;
  int periods = 300, seed = 1, settle = 0, segment = 0, file;
  string path = "model.txt";
  real supply_dc = 3.3;

  initial begin
    void'($value$plusargs("vin=%f", offset));
    void'($value$plusargs("amplitude=%f", amplitude));
    void'($value$plusargs("frequency=%f", frequency));
    void'($value$plusargs("vddh=%f", vddh));
    void'($value$plusargs("ripple=%f", ripple));
    void'($value$plusargs("ripple_frequency=%f", ripple_frequency));
    void'($value$plusargs("noise=%f", noise));
    void'($value$plusargs("seed=%d", seed));
    void'($value$plusargs("periods=%d", periods));
    void'($value$plusargs("kick=%f", kick));
    void'($value$plusargs("settle=%d", settle));
    void'($value$plusargs("segment=%d", segment));
    void'($value$plusargs("out=%s", path));
    supply_dc = vddh;
    file = $fopen(path, "w");
    if (file == 0) $fatal(1, "loop_tb: cannot write %s", path);
    $fwrite(file, "period vout supply state vin vddh load\n");
  end

  // Input and supply a quarter period after each rise, as the idle deck steps its noise. The
  // kicks give int1 a quarter step in the last period of each of the first three segments.
  real step_noise;
  int count = 0;
  always @(posedge clk) begin : stimulus
    real now, pulse;
    #(period / 4 * 1e9);
    now = $realtime * 1e-9;
    step_noise = noise * $dist_normal(seed, 0, 1000000) / 1.0e6;
    pulse = 0;
    if (segment > 0)
      for (int k = 1; k <= 3; k++)
        if (count == settle + k * segment) pulse = kick;
    vin = offset + amplitude * $sin(2 * 3.14159265358979 * frequency * now) + step_noise + pulse;
    vddh = supply_dc + ripple * $sin(2 * 3.14159265358979 * ripple_frequency * now);
  end

  // one line a period: the last period's mean output and supply current, this period's state
  always @(posedge clk) begin
    #1;
    $fwrite(file, "%0d %.9e %.9e %0d %.9e %.9e %.9e\n", count, vout, dut.supply_current, int'(qp) - int'(qn), vin, vddh,
            dut.load_mean);
    count++;
    if (count > periods) begin
      $fclose(file);
      $finish;
    end
  end
endmodule
