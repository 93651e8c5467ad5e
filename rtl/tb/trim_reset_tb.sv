`timescale 1ns / 1ps
// Power-on reset of the trim search: por_b is its only reset
module trim_reset_tb;

  localparam real PERIOD = 390.625;

  logic       clk = 1'b0;
  logic       clock_on = 1'b0;
  logic       por_b;
  logic       trim_en = 1'b0;
  logic       qp, qn;
  logic       cal, busy, saturated;
  logic [5:0] trim;
  real        vin = 0.0;
  real        vddh = 3.3;
  real        vout;

  always #(PERIOD / 2) if (clock_on) clk = !clk;

  bordrive_model dut (
    .clk(clk), .vin(vin), .vddh(vddh), .cal(cal), .trim(trim),
    .qp(qp), .qn(qn), .vout(vout)
  );

  trim_search search (
    .clk(clk), .por_b(por_b), .trim_en(trim_en), .qp(qp), .qn(qn),
    .cal(cal), .trim(trim), .busy(busy), .saturated(saturated)
  );

  int failures = 0;
  int unknown_outputs = 0;
  bit watching = 1'b0;

  // Every output known at every sample once the power-on reset has acted. Icarus gives 1 for
  // $isunknown of a concatenation even when every bit is known, so we use the reduction XOR.
  always @(negedge clk or posedge watching)
    if (watching && (^{cal, trim, busy, saturated}) === 1'bx) begin
      unknown_outputs++;
      if (unknown_outputs <= 5)
        $display("unknown output at %0t ns: cal %b code %b busy %b saturated %b",
                 $time, cal, trim, busy, saturated);
    end

  task automatic expect_state(input string name, input logic cal_value, input logic [5:0] code,
                              input logic busy_value);
    if (cal !== cal_value || trim !== code || busy !== busy_value) begin
      failures++;
      $display("FAIL %s: cal %b code %0d busy %b, expected cal %b code %0d busy %b", name,
               cal, trim, busy, cal_value, code, busy_value);
    end else
      $display("pass %s: cal %b code %0d busy %b", name, cal, trim, busy);
  endtask

  initial begin
    // The reset cell holds por_b low while VDD ramps, before the clock arrives.
    #50 por_b = 1'b0;
    #200 watching = 1'b1;
    #1 expect_state("reset with no clock", 1'b0, 6'd32, 1'b0);

    #2000 clock_on = 1'b1;
    repeat (8) @(negedge clk);
    expect_state("reset with the clock running", 1'b0, 6'd32, 1'b0);

    por_b = 1'b1;
    repeat (40) @(negedge clk);
    expect_state("after the reset is released", 1'b0, 6'd32, 1'b0);

    // one search from one long trim_en pulse
    trim_en = 1'b1;
    wait (busy);
    wait (!busy);
    @(negedge clk);
    expect_state("trim_en still high after the search", 1'b0, trim, 1'b0);
    repeat (2000) @(negedge clk);
    if (busy !== 1'b0 || cal !== 1'b0) begin
      failures++;
      $display("FAIL a held trim_en started another search");
    end

    // trim_en low holds the code
    begin
      logic [5:0] kept;
      kept = trim;
      trim_en = 1'b0;
      repeat (2000) @(negedge clk);
      expect_state("trim_en low keeps the code", 1'b0, kept, 1'b0);
    end

    // a power-on reset during a search
    trim_en = 1'b1;
    wait (busy);
    repeat (1500) @(negedge clk);
    por_b = 1'b0;
    #100 expect_state("reset during a search", 1'b0, 6'd32, 1'b0);
    trim_en = 1'b0;
    repeat (4) @(negedge clk);
    por_b = 1'b1;
    repeat (40) @(negedge clk);
    expect_state("released after a search was cut", 1'b0, 6'd32, 1'b0);

    $display("unknown_outputs = %0d", unknown_outputs);
    $display("reset_failures = %0d", failures);
    $finish;
  end

endmodule
