* 16-bit ripple chain of exs_fa_cin_n_1 and exs_fa_con_n_1
* ----------------------------------------------------------------------------
* chain16_alt.sp  16-bit ripple chain of exs_fa_cin_n_1 and exs_fa_con_n_1
* ----------------------------------------------------------------------------
* Written by exsumma.benches from benches/bench.sp.in; regenerate, never edit.
* signoff supplies the models, the corner and every cell; the deck and the
* drives of the inputs share the measured supply vdut.

vsupply vdd  0 {vdd}
vdut    vdut 0 {vdd}
vground vss  0 0

* ideal sources
vc0 c0_in 0 PWL(0 0 20.0000n 0 20.0200n {vdd} 40.0000n {vdd} 40.0200n 0 60.0000n 0 60.0200n {vdd} 80.0000n {vdd} 80.0200n 0 120.0000n 0 120.0200n {vdd} 140.0000n {vdd} 140.0200n 0 160.0000n 0 160.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
va0 a0_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 200.0000n 0 200.0200n {vdd})
vb0 b0_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 180.0000n 0 180.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
va1 a1_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
vb1 b1_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd} 180.0000n {vdd} 180.0200n 0)
va2 a2_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd} 180.0000n {vdd} 180.0200n 0 200.0000n 0 200.0200n {vdd})
vb2 b2_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0)
va3 a3_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd})
vb3 b3_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 200.0000n 0 200.0200n {vdd})
va4 a4_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 180.0000n 0 180.0200n {vdd})
vb4 b4_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0)
va5 a5_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
vb5 b5_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 180.0000n {vdd} 180.0200n 0 200.0000n 0 200.0200n {vdd})
va6 a6_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 200.0000n 0 200.0200n {vdd})
vb6 b6_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 180.0000n 0 180.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
va7 a7_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 200.0000n 0 200.0200n {vdd})
vb7 b7_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 180.0000n 0 180.0200n {vdd})
va8 a8_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 200.0000n 0 200.0200n {vdd})
vb8 b8_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 180.0000n {vdd} 180.0200n 0)
va9 a9_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 180.0000n 0 180.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
vb9 b9_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
va10 a10_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 180.0000n 0 180.0200n {vdd})
vb10 b10_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd} 180.0000n {vdd} 180.0200n 0 200.0000n 0 200.0200n {vdd})
va11 a11_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 200.0000n 0 200.0200n {vdd})
vb11 b11_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
va12 a12_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd} 180.0000n {vdd} 180.0200n 0 200.0000n 0 200.0200n {vdd})
vb12 b12_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 200.0000n 0 200.0200n {vdd})
va13 a13_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd} 180.0000n {vdd} 180.0200n 0)
vb13 b13_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 180.0000n {vdd} 180.0200n 0)
va14 a14_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd})
vb14 b14_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 200.0000n 0 200.0200n {vdd})
va15 a15_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 160.0000n 0 160.0200n {vdd} 180.0000n {vdd} 180.0200n 0)
vb15 b15_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 180.0000n {vdd} 180.0200n 0)

* two-inverter input drives, the second on vdut
xd1_c0 c0_n c0_in vdd  vss sg13g2_inv_1
xd2_c0 c0   c0_n vdut vss sg13g2_inv_1
xd1_a0 a0_n a0_in vdd  vss sg13g2_inv_1
xd2_a0 a0   a0_n vdut vss sg13g2_inv_1
xd1_b0 b0_n b0_in vdd  vss sg13g2_inv_1
xd2_b0 b0   b0_n vdut vss sg13g2_inv_1
xd1_a1 a1_n a1_in vdd  vss sg13g2_inv_1
xd2_a1 a1   a1_n vdut vss sg13g2_inv_1
xd1_b1 b1_n b1_in vdd  vss sg13g2_inv_1
xd2_b1 b1   b1_n vdut vss sg13g2_inv_1
xd1_a2 a2_n a2_in vdd  vss sg13g2_inv_1
xd2_a2 a2   a2_n vdut vss sg13g2_inv_1
xd1_b2 b2_n b2_in vdd  vss sg13g2_inv_1
xd2_b2 b2   b2_n vdut vss sg13g2_inv_1
xd1_a3 a3_n a3_in vdd  vss sg13g2_inv_1
xd2_a3 a3   a3_n vdut vss sg13g2_inv_1
xd1_b3 b3_n b3_in vdd  vss sg13g2_inv_1
xd2_b3 b3   b3_n vdut vss sg13g2_inv_1
xd1_a4 a4_n a4_in vdd  vss sg13g2_inv_1
xd2_a4 a4   a4_n vdut vss sg13g2_inv_1
xd1_b4 b4_n b4_in vdd  vss sg13g2_inv_1
xd2_b4 b4   b4_n vdut vss sg13g2_inv_1
xd1_a5 a5_n a5_in vdd  vss sg13g2_inv_1
xd2_a5 a5   a5_n vdut vss sg13g2_inv_1
xd1_b5 b5_n b5_in vdd  vss sg13g2_inv_1
xd2_b5 b5   b5_n vdut vss sg13g2_inv_1
xd1_a6 a6_n a6_in vdd  vss sg13g2_inv_1
xd2_a6 a6   a6_n vdut vss sg13g2_inv_1
xd1_b6 b6_n b6_in vdd  vss sg13g2_inv_1
xd2_b6 b6   b6_n vdut vss sg13g2_inv_1
xd1_a7 a7_n a7_in vdd  vss sg13g2_inv_1
xd2_a7 a7   a7_n vdut vss sg13g2_inv_1
xd1_b7 b7_n b7_in vdd  vss sg13g2_inv_1
xd2_b7 b7   b7_n vdut vss sg13g2_inv_1
xd1_a8 a8_n a8_in vdd  vss sg13g2_inv_1
xd2_a8 a8   a8_n vdut vss sg13g2_inv_1
xd1_b8 b8_n b8_in vdd  vss sg13g2_inv_1
xd2_b8 b8   b8_n vdut vss sg13g2_inv_1
xd1_a9 a9_n a9_in vdd  vss sg13g2_inv_1
xd2_a9 a9   a9_n vdut vss sg13g2_inv_1
xd1_b9 b9_n b9_in vdd  vss sg13g2_inv_1
xd2_b9 b9   b9_n vdut vss sg13g2_inv_1
xd1_a10 a10_n a10_in vdd  vss sg13g2_inv_1
xd2_a10 a10   a10_n vdut vss sg13g2_inv_1
xd1_b10 b10_n b10_in vdd  vss sg13g2_inv_1
xd2_b10 b10   b10_n vdut vss sg13g2_inv_1
xd1_a11 a11_n a11_in vdd  vss sg13g2_inv_1
xd2_a11 a11   a11_n vdut vss sg13g2_inv_1
xd1_b11 b11_n b11_in vdd  vss sg13g2_inv_1
xd2_b11 b11   b11_n vdut vss sg13g2_inv_1
xd1_a12 a12_n a12_in vdd  vss sg13g2_inv_1
xd2_a12 a12   a12_n vdut vss sg13g2_inv_1
xd1_b12 b12_n b12_in vdd  vss sg13g2_inv_1
xd2_b12 b12   b12_n vdut vss sg13g2_inv_1
xd1_a13 a13_n a13_in vdd  vss sg13g2_inv_1
xd2_a13 a13   a13_n vdut vss sg13g2_inv_1
xd1_b13 b13_n b13_in vdd  vss sg13g2_inv_1
xd2_b13 b13   b13_n vdut vss sg13g2_inv_1
xd1_a14 a14_n a14_in vdd  vss sg13g2_inv_1
xd2_a14 a14   a14_n vdut vss sg13g2_inv_1
xd1_b14 b14_n b14_in vdd  vss sg13g2_inv_1
xd2_b14 b14   b14_n vdut vss sg13g2_inv_1
xd1_a15 a15_n a15_in vdd  vss sg13g2_inv_1
xd2_a15 a15   a15_n vdut vss sg13g2_inv_1
xd1_b15 b15_n b15_in vdd  vss sg13g2_inv_1
xd2_b15 b15   b15_n vdut vss sg13g2_inv_1

* devices under test
xbit0 c1 s0 a0 b0 c0 vdut vss exs_fa_con_n_1
xbit1 c2 s1 a1 b1 c1 vdut vss exs_fa_cin_n_1
xbit2 c3 s2 a2 b2 c2 vdut vss exs_fa_con_n_1
xbit3 c4 s3 a3 b3 c3 vdut vss exs_fa_cin_n_1
xbit4 c5 s4 a4 b4 c4 vdut vss exs_fa_con_n_1
xbit5 c6 s5 a5 b5 c5 vdut vss exs_fa_cin_n_1
xbit6 c7 s6 a6 b6 c6 vdut vss exs_fa_con_n_1
xbit7 c8 s7 a7 b7 c7 vdut vss exs_fa_cin_n_1
xbit8 c9 s8 a8 b8 c8 vdut vss exs_fa_con_n_1
xbit9 c10 s9 a9 b9 c9 vdut vss exs_fa_cin_n_1
xbit10 c11 s10 a10 b10 c10 vdut vss exs_fa_con_n_1
xbit11 c12 s11 a11 b11 c11 vdut vss exs_fa_cin_n_1
xbit12 c13 s12 a12 b12 c12 vdut vss exs_fa_con_n_1
xbit13 c14 s13 a13 b13 c13 vdut vss exs_fa_cin_n_1
xbit14 c15 s14 a14 b14 c14 vdut vss exs_fa_con_n_1
xbit15 c16 s15 a15 b15 c15 vdut vss exs_fa_cin_n_1

* loads
xls0 ls0 s0 vdd vss sg13g2_inv_1
xls1 ls1 s1 vdd vss sg13g2_inv_1
xls2 ls2 s2 vdd vss sg13g2_inv_1
xls3 ls3 s3 vdd vss sg13g2_inv_1
xls4 ls4 s4 vdd vss sg13g2_inv_1
xls5 ls5 s5 vdd vss sg13g2_inv_1
xls6 ls6 s6 vdd vss sg13g2_inv_1
xls7 ls7 s7 vdd vss sg13g2_inv_1
xls8 ls8 s8 vdd vss sg13g2_inv_1
xls9 ls9 s9 vdd vss sg13g2_inv_1
xls10 ls10 s10 vdd vss sg13g2_inv_1
xls11 ls11 s11 vdd vss sg13g2_inv_1
xls12 ls12 s12 vdd vss sg13g2_inv_1
xls13 ls13 s13 vdd vss sg13g2_inv_1
xls14 ls14 s14 vdd vss sg13g2_inv_1
xls15 ls15 s15 vdd vss sg13g2_inv_1
xlc lc c16 vdd vss sg13g2_inv_1

.tran 20p 220n 0 20p
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15) i(vdut)
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(c5) v(c6) v(c7) v(c8) v(c9) v(c10) v(c11) v(c12) v(c13) v(c14) v(c15) v(c16) v(s0) v(s1) v(s2) v(s3) v(s4) v(s5) v(s6) v(s7) v(s8) v(s9) v(s10) v(s11) v(s12) v(s13) v(s14) v(s15) i(vdut)
quit
.endc
.end
