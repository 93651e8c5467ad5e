`timescale 1ns / 1ps

// Charge-sharing summer: both comparator inputs at the end of p2, in volts. The threshold plates
// take the VDDH tap in opposite phases, so each input carries twice their charge. The tap plates
// take the divider taps as they stand at the end of p2, against the loop's sign.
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
  input  real  tap,        // differential divider tap at the end of p2, V
  input  real  ctap,
  output real  cmp_p,      // S - Vth at comparator P
  output real  cmp_n       // -(S + Vth) at comparator N
);
  initial begin
    cmp_p = 0;
    cmp_n = 0;
  end

  // #0 lets the bridge set the tap of the same instant first
  always @(negedge p2) begin : sample
    real signal, threshold;
    #0;
    signal = ca1 * y1 + ca2 * y2 + cx * vin - ctap * tap;
    threshold = 2 * cth * vth_ratio * vddh;
    cmp_p = (signal - threshold) / ctotal;
    cmp_n = (-signal - threshold) / ctotal;
  end
endmodule
