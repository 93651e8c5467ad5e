`timescale 1ns / 1ps

// Charge-sharing summer: both comparator inputs at the end of p2, in volts. The threshold plates
// take the VDDH tap in opposite phases, so each input carries twice their charge.
module summer (
  input  logic p2,
  input  real  y1,
  input  real  y2,
  input  real  vin,
  input  real  vddh,
  input  real  ca1,
  input  real  ca2,
  input  real  cx,
  input  real  cth,
  input  real  ctotal,     // all capacitance on one comparator input, F
  input  real  vth_ratio,  // threshold tap as a share of VDDH
  output real  cmp_p,      // S - Vth at comparator P
  output real  cmp_n       // -(S + Vth) at comparator N
);
  initial begin
    cmp_p = 0;
    cmp_n = 0;
  end

  always @(negedge p2) begin : sample
    real signal, threshold;
    signal = ca1 * y1 + ca2 * y2 + cx * vin;
    threshold = 2 * cth * vth_ratio * vddh;
    cmp_p = (signal - threshold) / ctotal;
    cmp_n = (-signal - threshold) / ctotal;
  end
endmodule
