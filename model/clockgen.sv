`timescale 1ns / 1ps

// Phases of one clock period: strobe at the rise, p1 in the high half, p2 in the low half
module clockgen (
  input  logic clk,
  input  real  gap,        // non-overlap on each side of a phase edge, s
  output logic strobe,
  output logic p1,
  output logic p2,
  output real  period      // measured between rising edges, s
);
  realtime last_rise = -1;

  initial begin
    strobe = 0;
    p1 = 0;
    p2 = 0;
    period = 390.625e-9;
  end

  always @(posedge clk) begin
    if (last_rise >= 0) period = ($realtime - last_rise) * 1e-9;
    last_rise = $realtime;
    p2 = 0;
    strobe = 1;
    #(gap * 1e9) p1 = 1;
    strobe = 0;
  end

  always @(negedge clk) begin
    p1 = 0;
    #(2 * gap * 1e9) p2 = 1;
    #((period / 2 - 3 * gap) * 1e9) p2 = 0;
  end
endmodule
