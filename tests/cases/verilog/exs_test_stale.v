// ----------------------------------------------------------------------------
// exs_test_stale.v  XOR with an outdated specify block
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_test_when (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = A ^ B;

  specify
    // written by exsumma.verilog from an older Liberty
    (A => Y) = (0.500, 0.600);
    (B => Y) = (0.700, 0.800);
  endspecify
endmodule
`endcelldefine
