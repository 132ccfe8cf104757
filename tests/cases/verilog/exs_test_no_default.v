// ----------------------------------------------------------------------------
// exs_test_no_default.v  AND whose B arc has only a when-group
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_test_no_default (Y, A, B);
  output Y;
  input  A;
  input  B;

  assign Y = A & B;
endmodule
`endcelldefine
