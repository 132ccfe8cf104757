// ----------------------------------------------------------------------------
// exs_test_absent.v  module that the Liberty lacks
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_test_absent (Y, A);
  output Y;
  input  A;

  assign Y = A;
endmodule
`endcelldefine
