`timescale 1ns / 1ps

// Second integrator: Cs2 samples y1 in p1 and moves its charge onto Cint2 in p2
module int2 (
  input  logic p1,
  input  logic p2,
  input  real  y1,
  input  real  cs2,
  input  real  cint,
  input  real  gain,
  input  real  vos,
  output real  y2
);
  real sample;

  initial y2 = 0;

  always @(negedge p1) sample = y1;

  always @(posedge p2) begin : transfer
    real held;
    held = cint * (1 + 1 / gain);
    y2 = (held * y2 + cs2 * sample + cs2 * vos) / (held + cs2 / gain);
  end
endmodule
