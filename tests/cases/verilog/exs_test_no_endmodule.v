// ----------------------------------------------------------------------------
// exs_test_no_endmodule.v  buffer cut off before endmodule
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_test_tie (Y, A);
  output Y;
  input  A;

  assign Y = A;
`endcelldefine
