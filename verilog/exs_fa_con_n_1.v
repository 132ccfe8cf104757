// ----------------------------------------------------------------------------
// exs_fa_con_n_1.v  full adder with an inverted carry out, functional model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_fa_con_n_1 (CO_N, S, A, B, CI);
  output CO_N;
  output S;
  input  A;
  input  B;
  input  CI;

  assign S    = A ^ B ^ CI;
  assign CO_N = ~((A & B) | (A & CI) | (B & CI));
endmodule
`endcelldefine
