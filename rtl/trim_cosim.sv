`timescale 1ns / 1ps
// trim_search with a scalar port for each bit, as ngspice's d_cosim connects them
module trim_cosim (
  input  logic clk,
  input  logic por_b,
  input  logic trim_en,
  input  logic qp,
  input  logic qn,
  output logic cal,
  output logic trim0, trim1, trim2, trim3, trim4, trim5,
  output logic busy,
  output logic saturated
);
  trim_search search (
    .clk(clk), .por_b(por_b), .trim_en(trim_en), .qp(qp), .qn(qn), .cal(cal),
    .trim({trim5, trim4, trim3, trim2, trim1, trim0}), .busy(busy), .saturated(saturated)
  );
endmodule
