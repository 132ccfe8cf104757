// ----------------------------------------------------------------------------
// exs_fa_cin_n_1.v  full adder with an inverted carry in, functional model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_fa_cin_n_1 (CO, S, A, B, CI_N);
  output CO;
  output S;
  input  A;
  input  B;
  input  CI_N;

  assign S  = A ^ B ^ ~CI_N;
  assign CO = (A & B) | (A & ~CI_N) | (B & ~CI_N);
endmodule
`endcelldefine
