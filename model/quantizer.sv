`timescale 1ns / 1ps

// Two StrongARM comparators and their SR latches, deciding at the strobe
module quantizer (
  input  logic strobe,
  input  real  cmp_p,
  input  real  cmp_n,
  input  real  vos_p,    // at the comparator input, V
  input  real  vos_n,
  output logic qp,
  output logic qn
);
  initial begin
    qp = 0;
    qn = 0;
  end

  always @(posedge strobe) begin
    qp = cmp_p + vos_p > 0;
    qn = cmp_n + vos_n > 0;
  end
endmodule
