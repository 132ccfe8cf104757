// ----------------------------------------------------------------------------
// exs_test_when.v  XOR with when-groups beside its defaults
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_test_when (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = A ^ B;
endmodule
`endcelldefine
