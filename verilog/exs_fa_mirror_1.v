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
    (A => CO) = (0.195, 0.213);
    (B => CO) = (0.194, 0.210);
    (CI => CO) = (0.189, 0.203);
    (A => S) = (0.289, 0.272);
    (B => S) = (0.286, 0.282);
    (CI => S) = (0.276, 0.274);
  endspecify
endmodule
`endcelldefine
