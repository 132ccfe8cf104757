// ----------------------------------------------------------------------------
// exs_test_tie.v  buffer with tied table points
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_test_tie (Y, A);
  output Y;
  input  A;

  assign Y = A;
endmodule
`endcelldefine
