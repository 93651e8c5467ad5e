`timescale 1ns / 1ps

// Bipolar binary trim DAC: each bit steers its current to one summing node or the other
module trimdac (
  input  logic [5:0] code,
  input  real        bit0, bit1, bit2, bit3, bit4, bit5,  // steered current of each bit, A
  input  real        half,                                // the half-LSB unit, A
  output real        current                              // vgn less vgp, A
);
  function automatic real steered(logic set, real unit);
    return set ? unit : -unit;
  endfunction

  assign current = half + steered(code[0], bit0) + steered(code[1], bit1) + steered(code[2], bit2)
                   + steered(code[3], bit3) + steered(code[4], bit4) + steered(code[5], bit5);
endmodule
