* 4-bit ripple chain of exs_fa_cin_n_1 and exs_fa_con_n_1
* ----------------------------------------------------------------------------
* chain4_alt.sp  4-bit ripple chain of exs_fa_cin_n_1 and exs_fa_con_n_1
* ----------------------------------------------------------------------------
* Written by exsumma.benches from benches/bench.sp.in; regenerate, never edit.
* signoff supplies the models, the corner and every cell; the deck and the
* drives of the inputs share the measured supply vdut.

vsupply vdd  0 {vdd}
vdut    vdut 0 {vdd}
vground vss  0 0

* ideal sources
vc0 c0_in 0 PWL(0 0 20.0000n 0 20.0200n {vdd} 40.0000n {vdd} 40.0200n 0 60.0000n 0 60.0200n {vdd} 80.0000n {vdd} 80.0200n 0 120.0000n 0 120.0200n {vdd} 160.0000n {vdd} 160.0200n 0 200.0000n 0 200.0200n {vdd})
va0 a0_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
vb0 b0_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 180.0000n 0 180.0200n {vdd})
va1 a1_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 180.0000n {vdd} 180.0200n 0)
vb1 b1_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd} 160.0000n {vdd} 160.0200n 0 180.0000n 0 180.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
va2 a2_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 200.0000n 0 200.0200n {vdd})
vb2 b2_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 180.0000n 0 180.0200n {vdd} 200.0000n {vdd} 200.0200n 0)
va3 a3_in 0 PWL(0 {vdd} 60.0000n {vdd} 60.0200n 0 100.0000n 0 100.0200n {vdd} 120.0000n {vdd} 120.0200n 0 180.0000n 0 180.0200n {vdd})
vb3 b3_in 0 PWL(0 0 60.0000n 0 60.0200n {vdd} 120.0000n {vdd} 120.0200n 0 140.0000n 0 140.0200n {vdd})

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

* devices under test
xbit0 c1 s0 a0 b0 c0 vdut vss exs_fa_con_n_1
xbit1 c2 s1 a1 b1 c1 vdut vss exs_fa_cin_n_1
xbit2 c3 s2 a2 b2 c2 vdut vss exs_fa_con_n_1
xbit3 c4 s3 a3 b3 c3 vdut vss exs_fa_cin_n_1

* loads
xls0 ls0 s0 vdd vss sg13g2_inv_1
xls1 ls1 s1 vdd vss sg13g2_inv_1
xls2 ls2 s2 vdd vss sg13g2_inv_1
xls3 ls3 s3 vdd vss sg13g2_inv_1
xlc lc c4 vdd vss sg13g2_inv_1

.tran 20p 220n 0 20p
.save v(c0) v(c1) v(c2) v(c3) v(c4) v(s0) v(s1) v(s2) v(s3) i(vdut)
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(c0) v(c1) v(c2) v(c3) v(c4) v(s0) v(s1) v(s2) v(s3) i(vdut)
quit
.endc
.end
