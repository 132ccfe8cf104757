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

  specify
    // written by exsumma.verilog from the tt Liberty exsumma_tt_1p20V_25C at 0.0966 ns input transition and 0.0234 pF load
    (A => CO) = (0.189, 0.202);
    if (B == 1'b0 && CI == 1'b1) (A => CO) = (0.183, 0.192);
    if (B == 1'b1 && CI == 1'b0) (A => CO) = (0.185, 0.180);
    (B => CO) = (0.189, 0.200);
    if (A == 1'b0 && CI == 1'b1) (B => CO) = (0.185, 0.189);
    if (A == 1'b1 && CI == 1'b0) (B => CO) = (0.184, 0.188);
    (CI => CO) = (0.183, 0.192);
    if (A == 1'b0 && B == 1'b1) (CI => CO) = (0.179, 0.178);
    if (A == 1'b1 && B == 1'b0) (CI => CO) = (0.178, 0.182);
    (A => S) = (0.351, 0.350);
    if (B == 1'b0 && CI == 1'b0) (A => S) = (0.260, 0.323);
    if (B == 1'b0 && CI == 1'b1) (A => S) = (0.338, 0.308);
    if (B == 1'b1 && CI == 1'b0) (A => S) = (0.332, 0.307);
    if (B == 1'b1 && CI == 1'b1) (A => S) = (0.300, 0.269);
    (B => S) = (0.347, 0.366);
    if (A == 1'b0 && CI == 1'b0) (B => S) = (0.263, 0.339);
    if (A == 1'b0 && CI == 1'b1) (B => S) = (0.332, 0.312);
    if (A == 1'b1 && CI == 1'b0) (B => S) = (0.336, 0.300);
    if (A == 1'b1 && CI == 1'b1) (B => S) = (0.313, 0.275);
    (CI => S) = (0.337, 0.350);
    if (A == 1'b0 && B == 1'b0) (CI => S) = (0.257, 0.323);
    if (A == 1'b0 && B == 1'b1) (CI => S) = (0.323, 0.306);
    if (A == 1'b1 && B == 1'b0) (CI => S) = (0.325, 0.298);
    if (A == 1'b1 && B == 1'b1) (CI => S) = (0.297, 0.257);
  endspecify
endmodule
`endcelldefine
