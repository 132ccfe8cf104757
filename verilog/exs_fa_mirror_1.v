// ----------------------------------------------------------------------------
// exs_fa_mirror_1.v  mirror full adder, functional model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_fa_mirror_1 (CO, S, A, B, CI);
  output CO;
  output S;
  input  A;
  input  B;
  input  CI;

  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
`endcelldefine
