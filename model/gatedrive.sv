`timescale 1ns / 1ps

// Both gate drivers: a leg is high for its own decision alone, otherwise low. A leg that changes
// opens its conducting device edge_delay after the strobe and closes the other one dead_time later.
module gatedrive (
  input  logic       qp,
  input  logic       qn,
  input  real        edge_delay,
  input  real        dead_time,
  output logic [1:0] drive_a,
  output logic [1:0] drive_b
);
  localparam logic [1:0] LOW = 2'd0, HIGH = 2'd1, OFF = 2'd2;
  logic [1:0] target_a, target_b;

  initial begin
    drive_a = LOW;
    drive_b = LOW;
  end

  always @(qp, qn) begin
    target_a = qp && !qn ? HIGH : LOW;
    target_b = qn && !qp ? HIGH : LOW;
    #(edge_delay * 1e9);
    if (drive_a != target_a) drive_a = OFF;
    if (drive_b != target_b) drive_b = OFF;
    #(dead_time * 1e9);
    drive_a = target_a;
    drive_b = target_b;
  end
endmodule
