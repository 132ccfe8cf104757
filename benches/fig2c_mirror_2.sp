* Fig. 2c bench of exs_fa_mirror_2
* ----------------------------------------------------------------------------
* fig2c_mirror_2.sp  Fig. 2c bench of exs_fa_mirror_2
* ----------------------------------------------------------------------------
* Written by exsumma.benches from benches/bench.sp.in; regenerate, never edit.
* signoff supplies the models, the corner and every cell; the deck and the
* drives of the inputs share the measured supply vdut.

vsupply vdd  0 {vdd}
vdut    vdut 0 {vdd}
vground vss  0 0

* ideal sources
va a_in 0 PWL(0 0 8.0000n 0 8.0200n {vdd} 16.0000n {vdd} 16.0200n 0 18.0000n 0 18.0200n {vdd} 22.0000n {vdd} 22.0200n 0 24.0000n 0 24.0200n {vdd} 30.0000n {vdd} 30.0200n 0 32.0000n 0 32.0200n {vdd} 36.0000n {vdd} 36.0200n 0 54.0000n 0 54.0200n {vdd})
vb b_in 0 PWL(0 0 4.0000n 0 4.0200n {vdd} 8.0000n {vdd} 8.0200n 0 12.0000n 0 12.0200n {vdd} 20.0000n {vdd} 20.0200n 0 26.0000n 0 26.0200n {vdd} 34.0000n {vdd} 34.0200n 0 38.0000n 0 38.0200n {vdd} 40.0000n {vdd} 40.0200n 0 44.0000n 0 44.0200n {vdd} 50.0000n {vdd} 50.0200n 0 60.0000n 0 60.0200n {vdd})
vci ci_in 0 PWL(0 0 2.0000n 0 2.0200n {vdd} 4.0000n {vdd} 4.0200n 0 6.0000n 0 6.0200n {vdd} 8.0000n {vdd} 8.0200n 0 10.0000n 0 10.0200n {vdd} 12.0000n {vdd} 12.0200n 0 14.0000n 0 14.0200n {vdd} 28.0000n {vdd} 28.0200n 0 42.0000n 0 42.0200n {vdd} 46.0000n {vdd} 46.0200n 0 48.0000n 0 48.0200n {vdd} 52.0000n {vdd} 52.0200n 0 56.0000n 0 56.0200n {vdd} 58.0000n {vdd} 58.0200n 0 62.0000n 0 62.0200n {vdd})

* two-inverter input drives, the second on vdut
xd1_a a_n a_in vdd  vss sg13g2_inv_1
xd2_a a   a_n vdut vss sg13g2_inv_1
xd1_b b_n b_in vdd  vss sg13g2_inv_1
xd2_b b   b_n vdut vss sg13g2_inv_1
xd1_ci ci_n ci_in vdd  vss sg13g2_inv_1
xd2_ci ci   ci_n vdut vss sg13g2_inv_1

* devices under test
xdut co s a b ci vdut vss exs_fa_mirror_2

* loads
xls ls s  vdd vss sg13g2_buf_1
xlc lc co vdd vss sg13g2_buf_1

.tran 10p 64n 0 10p
.save v(a) v(b) v(ci) v(s) v(co) i(vdut)
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(a) v(b) v(ci) v(s) v(co) i(vdut)
quit
.endc
.end
