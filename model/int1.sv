`timescale 1ns / 1ps

// First integrator: Cin samples the input and Cfb the filtered tap in p1, both go onto Cint1 in p2.
// y1 is taken in the sense the summer sees it, rising with the input.
module int1 (
  input  logic p1,
  input  logic p2,
  input  logic cal,
  input  real  vin,
  input  real  tap_sample,   // differential tap on the Cfb left plates at the end of p1, V
  input  real  trim_current, // into the summing nodes, vgn less vgp, A
  input  real  period,
  input  real  cin,
  input  real  cfb,
  input  real  cint,
  input  real  c_node,       // unswitched summing-node capacitance, F
  input  real  gain,
  input  real  vos,          // input-referred, vgp less vgn, V
  output real  y1
);
  real x;

  initial y1 = 0;

  always @(negedge p1) x = cal ? 0.0 : vin;

  // Charge balance of the summing node across p2 with a finite-gain OTA, whose inputs sit at
  // vos - y1/gain. The trim current is continuous, and its charge over a period is added here.
  always @(posedge p2) begin : transfer
    real charge, switched, held;
    switched = cin + cfb;
    held = cint + (cint + c_node) / gain;
    charge = cin * x - cfb * tap_sample + trim_current * period + switched * vos;
    y1 = (held * y1 + charge) / (held + switched / gain);
  end
endmodule
