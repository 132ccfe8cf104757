// ----------------------------------------------------------------------------
// exs_fa_mirror_2.v  mirror full adder, drive 2, functional model
// ----------------------------------------------------------------------------

`timescale 1ns / 1ps

`celldefine
module exs_fa_mirror_2 (CO, S, A, B, CI);
  output CO;
  output S;
  input  A;
  input  B;
  input  CI;

  assign S  = A ^ B ^ CI;
  assign CO = (A & B) | (A & CI) | (B & CI);

  specify
    // written by exsumma.verilog from the tt Liberty exsumma_tt_1p20V_25C at 0.0966 ns input transition and 0.0234 pF load
    (A => CO) = (0.161, 0.193);
    if (B == 1'b0 && CI == 1'b1) (A => CO) = (0.153, 0.182);
    if (B == 1'b1 && CI == 1'b0) (A => CO) = (0.155, 0.170);
    (B => CO) = (0.161, 0.191);
    if (A == 1'b0 && CI == 1'b1) (B => CO) = (0.155, 0.179);
    if (A == 1'b1 && CI == 1'b0) (B => CO) = (0.154, 0.178);
    (CI => CO) = (0.156, 0.183);
    if (A == 1'b0 && B == 1'b1) (CI => CO) = (0.149, 0.167);
    if (A == 1'b1 && B == 1'b0) (CI => CO) = (0.148, 0.172);
    (A => S) = (0.349, 0.352);
    if (B == 1'b0 && CI == 1'b0) (A => S) = (0.221, 0.325);
    if (B == 1'b0 && CI == 1'b1) (A => S) = (0.323, 0.311);
    if (B == 1'b1 && CI == 1'b0) (A => S) = (0.317, 0.308);
    if (B == 1'b1 && CI == 1'b1) (A => S) = (0.270, 0.257);
    (B => S) = (0.345, 0.369);
    if (A == 1'b0 && CI == 1'b0) (B => S) = (0.225, 0.342);
    if (A == 1'b0 && CI == 1'b1) (B => S) = (0.317, 0.314);
    if (A == 1'b1 && CI == 1'b0) (B => S) = (0.321, 0.302);
    if (A == 1'b1 && CI == 1'b1) (B => S) = (0.284, 0.265);
    (CI => S) = (0.336, 0.353);
    if (A == 1'b0 && B == 1'b0) (CI => S) = (0.218, 0.327);
    if (A == 1'b0 && B == 1'b1) (CI => S) = (0.309, 0.309);
    if (A == 1'b1 && B == 1'b0) (CI => S) = (0.311, 0.301);
    if (A == 1'b1 && B == 1'b1) (CI => S) = (0.267, 0.245);
  endspecify
endmodule
`endcelldefine
