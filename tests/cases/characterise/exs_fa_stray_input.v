// ----------------------------------------------------------------------------
// exs_fa_stray_input.v  model whose S reads a net that is not an input
// ----------------------------------------------------------------------------

module exs_fa_stray_input (CO, S, A, B, CI);
  output CO;
  output S;
  input  A;
  input  B;
  input  CI;

  assign S  = A ^ B ^ C;
  assign CO = (A & B) | (A & CI) | (B & CI);
endmodule
