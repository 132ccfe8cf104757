// ----------------------------------------------------------------------------
// exs_test_no_fall.v  buffer without cell_fall
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_test_no_fall (Y, A);
  output Y;
  input  A;

  assign Y = A;
endmodule
`endcelldefine
