// ----------------------------------------------------------------------------
// exs_test_near.v  XOR whose tables hold extra grid points
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_test_near (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = A ^ B;
endmodule
`endcelldefine
