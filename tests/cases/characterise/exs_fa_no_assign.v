// ----------------------------------------------------------------------------
// exs_fa_no_assign.v  model whose CO has no assign
// ----------------------------------------------------------------------------

module exs_fa_no_assign (CO, S, A, B, CI);
  output CO;
  output S;
  input  A;
  input  B;
  input  CI;

  assign S = A ^ B ^ CI;
endmodule
