* fan-out bench of exs_fa_mirror_2, FO4 to FO64
* ----------------------------------------------------------------------------
* fanout_mirror_2.sp  fan-out bench of exs_fa_mirror_2, FO4 to FO64
* ----------------------------------------------------------------------------
* Written by exsumma.benches from benches/bench.sp.in; regenerate, never edit.
* signoff supplies the models, the corner and every cell; the deck and the
* drives of the inputs share the measured supply vdut.

vsupply vdd  0 {vdd}
vdut    vdut 0 {vdd}
vground vss  0 0

* ideal sources
va a_in 0 PWL(0 0 40.0000n 0 40.0200n {vdd} 80.0000n {vdd} 80.0200n 0 90.0000n 0 90.0200n {vdd} 110.0000n {vdd} 110.0200n 0 120.0000n 0 120.0200n {vdd} 150.0000n {vdd} 150.0200n 0 160.0000n 0 160.0200n {vdd} 180.0000n {vdd} 180.0200n 0 270.0000n 0 270.0200n {vdd})
vb b_in 0 PWL(0 0 20.0000n 0 20.0200n {vdd} 40.0000n {vdd} 40.0200n 0 60.0000n 0 60.0200n {vdd} 100.0000n {vdd} 100.0200n 0 130.0000n 0 130.0200n {vdd} 170.0000n {vdd} 170.0200n 0 190.0000n 0 190.0200n {vdd} 200.0000n {vdd} 200.0200n 0 220.0000n 0 220.0200n {vdd} 250.0000n {vdd} 250.0200n 0 300.0000n 0 300.0200n {vdd})
vci ci_in 0 PWL(0 0 10.0000n 0 10.0200n {vdd} 20.0000n {vdd} 20.0200n 0 30.0000n 0 30.0200n {vdd} 40.0000n {vdd} 40.0200n 0 50.0000n 0 50.0200n {vdd} 60.0000n {vdd} 60.0200n 0 70.0000n 0 70.0200n {vdd} 140.0000n {vdd} 140.0200n 0 210.0000n 0 210.0200n {vdd} 230.0000n {vdd} 230.0200n 0 240.0000n 0 240.0200n {vdd} 260.0000n {vdd} 260.0200n 0 280.0000n 0 280.0200n {vdd} 290.0000n {vdd} 290.0200n 0 310.0000n 0 310.0200n {vdd})

* two-inverter input drives, the second on vdut
xd1_a4 a4_n a_in vdd  vss sg13g2_inv_1
xd2_a4 a4   a4_n vdut vss sg13g2_inv_1
xd1_b4 b4_n b_in vdd  vss sg13g2_inv_1
xd2_b4 b4   b4_n vdut vss sg13g2_inv_1
xd1_ci4 ci4_n ci_in vdd  vss sg13g2_inv_1
xd2_ci4 ci4   ci4_n vdut vss sg13g2_inv_1
xd1_a8 a8_n a_in vdd  vss sg13g2_inv_1
xd2_a8 a8   a8_n vdut vss sg13g2_inv_1
xd1_b8 b8_n b_in vdd  vss sg13g2_inv_1
xd2_b8 b8   b8_n vdut vss sg13g2_inv_1
xd1_ci8 ci8_n ci_in vdd  vss sg13g2_inv_1
xd2_ci8 ci8   ci8_n vdut vss sg13g2_inv_1
xd1_a16 a16_n a_in vdd  vss sg13g2_inv_1
xd2_a16 a16   a16_n vdut vss sg13g2_inv_1
xd1_b16 b16_n b_in vdd  vss sg13g2_inv_1
xd2_b16 b16   b16_n vdut vss sg13g2_inv_1
xd1_ci16 ci16_n ci_in vdd  vss sg13g2_inv_1
xd2_ci16 ci16   ci16_n vdut vss sg13g2_inv_1
xd1_a32 a32_n a_in vdd  vss sg13g2_inv_1
xd2_a32 a32   a32_n vdut vss sg13g2_inv_1
xd1_b32 b32_n b_in vdd  vss sg13g2_inv_1
xd2_b32 b32   b32_n vdut vss sg13g2_inv_1
xd1_ci32 ci32_n ci_in vdd  vss sg13g2_inv_1
xd2_ci32 ci32   ci32_n vdut vss sg13g2_inv_1
xd1_a64 a64_n a_in vdd  vss sg13g2_inv_1
xd2_a64 a64   a64_n vdut vss sg13g2_inv_1
xd1_b64 b64_n b_in vdd  vss sg13g2_inv_1
xd2_b64 b64   b64_n vdut vss sg13g2_inv_1
xd1_ci64 ci64_n ci_in vdd  vss sg13g2_inv_1
xd2_ci64 ci64   ci64_n vdut vss sg13g2_inv_1

* devices under test
xdut4 co4 s4 a4 b4 ci4 vdut vss exs_fa_mirror_2
xdut8 co8 s8 a8 b8 ci8 vdut vss exs_fa_mirror_2
xdut16 co16 s16 a16 b16 ci16 vdut vss exs_fa_mirror_2
xdut32 co32 s32 a32 b32 ci32 vdut vss exs_fa_mirror_2
xdut64 co64 s64 a64 b64 ci64 vdut vss exs_fa_mirror_2

* loads
xls4_0 ls4_0 s4 vdd vss sg13g2_inv_1
xls4_1 ls4_1 s4 vdd vss sg13g2_inv_1
xls4_2 ls4_2 s4 vdd vss sg13g2_inv_1
xls4_3 ls4_3 s4 vdd vss sg13g2_inv_1
xlco4_0 lco4_0 co4 vdd vss sg13g2_inv_1
xlco4_1 lco4_1 co4 vdd vss sg13g2_inv_1
xlco4_2 lco4_2 co4 vdd vss sg13g2_inv_1
xlco4_3 lco4_3 co4 vdd vss sg13g2_inv_1
xls8_0 ls8_0 s8 vdd vss sg13g2_inv_1
xls8_1 ls8_1 s8 vdd vss sg13g2_inv_1
xls8_2 ls8_2 s8 vdd vss sg13g2_inv_1
xls8_3 ls8_3 s8 vdd vss sg13g2_inv_1
xls8_4 ls8_4 s8 vdd vss sg13g2_inv_1
xls8_5 ls8_5 s8 vdd vss sg13g2_inv_1
xls8_6 ls8_6 s8 vdd vss sg13g2_inv_1
xls8_7 ls8_7 s8 vdd vss sg13g2_inv_1
xlco8_0 lco8_0 co8 vdd vss sg13g2_inv_1
xlco8_1 lco8_1 co8 vdd vss sg13g2_inv_1
xlco8_2 lco8_2 co8 vdd vss sg13g2_inv_1
xlco8_3 lco8_3 co8 vdd vss sg13g2_inv_1
xlco8_4 lco8_4 co8 vdd vss sg13g2_inv_1
xlco8_5 lco8_5 co8 vdd vss sg13g2_inv_1
xlco8_6 lco8_6 co8 vdd vss sg13g2_inv_1
xlco8_7 lco8_7 co8 vdd vss sg13g2_inv_1
xls16_0 ls16_0 s16 vdd vss sg13g2_inv_1
xls16_1 ls16_1 s16 vdd vss sg13g2_inv_1
xls16_2 ls16_2 s16 vdd vss sg13g2_inv_1
xls16_3 ls16_3 s16 vdd vss sg13g2_inv_1
xls16_4 ls16_4 s16 vdd vss sg13g2_inv_1
xls16_5 ls16_5 s16 vdd vss sg13g2_inv_1
xls16_6 ls16_6 s16 vdd vss sg13g2_inv_1
xls16_7 ls16_7 s16 vdd vss sg13g2_inv_1
xls16_8 ls16_8 s16 vdd vss sg13g2_inv_1
xls16_9 ls16_9 s16 vdd vss sg13g2_inv_1
xls16_10 ls16_10 s16 vdd vss sg13g2_inv_1
xls16_11 ls16_11 s16 vdd vss sg13g2_inv_1
xls16_12 ls16_12 s16 vdd vss sg13g2_inv_1
xls16_13 ls16_13 s16 vdd vss sg13g2_inv_1
xls16_14 ls16_14 s16 vdd vss sg13g2_inv_1
xls16_15 ls16_15 s16 vdd vss sg13g2_inv_1
xlco16_0 lco16_0 co16 vdd vss sg13g2_inv_1
xlco16_1 lco16_1 co16 vdd vss sg13g2_inv_1
xlco16_2 lco16_2 co16 vdd vss sg13g2_inv_1
xlco16_3 lco16_3 co16 vdd vss sg13g2_inv_1
xlco16_4 lco16_4 co16 vdd vss sg13g2_inv_1
xlco16_5 lco16_5 co16 vdd vss sg13g2_inv_1
xlco16_6 lco16_6 co16 vdd vss sg13g2_inv_1
xlco16_7 lco16_7 co16 vdd vss sg13g2_inv_1
xlco16_8 lco16_8 co16 vdd vss sg13g2_inv_1
xlco16_9 lco16_9 co16 vdd vss sg13g2_inv_1
xlco16_10 lco16_10 co16 vdd vss sg13g2_inv_1
xlco16_11 lco16_11 co16 vdd vss sg13g2_inv_1
xlco16_12 lco16_12 co16 vdd vss sg13g2_inv_1
xlco16_13 lco16_13 co16 vdd vss sg13g2_inv_1
xlco16_14 lco16_14 co16 vdd vss sg13g2_inv_1
xlco16_15 lco16_15 co16 vdd vss sg13g2_inv_1
xls32_0 ls32_0 s32 vdd vss sg13g2_inv_1
xls32_1 ls32_1 s32 vdd vss sg13g2_inv_1
xls32_2 ls32_2 s32 vdd vss sg13g2_inv_1
xls32_3 ls32_3 s32 vdd vss sg13g2_inv_1
xls32_4 ls32_4 s32 vdd vss sg13g2_inv_1
xls32_5 ls32_5 s32 vdd vss sg13g2_inv_1
xls32_6 ls32_6 s32 vdd vss sg13g2_inv_1
xls32_7 ls32_7 s32 vdd vss sg13g2_inv_1
xls32_8 ls32_8 s32 vdd vss sg13g2_inv_1
xls32_9 ls32_9 s32 vdd vss sg13g2_inv_1
xls32_10 ls32_10 s32 vdd vss sg13g2_inv_1
xls32_11 ls32_11 s32 vdd vss sg13g2_inv_1
xls32_12 ls32_12 s32 vdd vss sg13g2_inv_1
xls32_13 ls32_13 s32 vdd vss sg13g2_inv_1
xls32_14 ls32_14 s32 vdd vss sg13g2_inv_1
xls32_15 ls32_15 s32 vdd vss sg13g2_inv_1
xls32_16 ls32_16 s32 vdd vss sg13g2_inv_1
xls32_17 ls32_17 s32 vdd vss sg13g2_inv_1
xls32_18 ls32_18 s32 vdd vss sg13g2_inv_1
xls32_19 ls32_19 s32 vdd vss sg13g2_inv_1
xls32_20 ls32_20 s32 vdd vss sg13g2_inv_1
xls32_21 ls32_21 s32 vdd vss sg13g2_inv_1
xls32_22 ls32_22 s32 vdd vss sg13g2_inv_1
xls32_23 ls32_23 s32 vdd vss sg13g2_inv_1
xls32_24 ls32_24 s32 vdd vss sg13g2_inv_1
xls32_25 ls32_25 s32 vdd vss sg13g2_inv_1
xls32_26 ls32_26 s32 vdd vss sg13g2_inv_1
xls32_27 ls32_27 s32 vdd vss sg13g2_inv_1
xls32_28 ls32_28 s32 vdd vss sg13g2_inv_1
xls32_29 ls32_29 s32 vdd vss sg13g2_inv_1
xls32_30 ls32_30 s32 vdd vss sg13g2_inv_1
xls32_31 ls32_31 s32 vdd vss sg13g2_inv_1
xlco32_0 lco32_0 co32 vdd vss sg13g2_inv_1
xlco32_1 lco32_1 co32 vdd vss sg13g2_inv_1
xlco32_2 lco32_2 co32 vdd vss sg13g2_inv_1
xlco32_3 lco32_3 co32 vdd vss sg13g2_inv_1
xlco32_4 lco32_4 co32 vdd vss sg13g2_inv_1
xlco32_5 lco32_5 co32 vdd vss sg13g2_inv_1
xlco32_6 lco32_6 co32 vdd vss sg13g2_inv_1
xlco32_7 lco32_7 co32 vdd vss sg13g2_inv_1
xlco32_8 lco32_8 co32 vdd vss sg13g2_inv_1
xlco32_9 lco32_9 co32 vdd vss sg13g2_inv_1
xlco32_10 lco32_10 co32 vdd vss sg13g2_inv_1
xlco32_11 lco32_11 co32 vdd vss sg13g2_inv_1
xlco32_12 lco32_12 co32 vdd vss sg13g2_inv_1
xlco32_13 lco32_13 co32 vdd vss sg13g2_inv_1
xlco32_14 lco32_14 co32 vdd vss sg13g2_inv_1
xlco32_15 lco32_15 co32 vdd vss sg13g2_inv_1
xlco32_16 lco32_16 co32 vdd vss sg13g2_inv_1
xlco32_17 lco32_17 co32 vdd vss sg13g2_inv_1
xlco32_18 lco32_18 co32 vdd vss sg13g2_inv_1
xlco32_19 lco32_19 co32 vdd vss sg13g2_inv_1
xlco32_20 lco32_20 co32 vdd vss sg13g2_inv_1
xlco32_21 lco32_21 co32 vdd vss sg13g2_inv_1
xlco32_22 lco32_22 co32 vdd vss sg13g2_inv_1
xlco32_23 lco32_23 co32 vdd vss sg13g2_inv_1
xlco32_24 lco32_24 co32 vdd vss sg13g2_inv_1
xlco32_25 lco32_25 co32 vdd vss sg13g2_inv_1
xlco32_26 lco32_26 co32 vdd vss sg13g2_inv_1
xlco32_27 lco32_27 co32 vdd vss sg13g2_inv_1
xlco32_28 lco32_28 co32 vdd vss sg13g2_inv_1
xlco32_29 lco32_29 co32 vdd vss sg13g2_inv_1
xlco32_30 lco32_30 co32 vdd vss sg13g2_inv_1
xlco32_31 lco32_31 co32 vdd vss sg13g2_inv_1
xls64_0 ls64_0 s64 vdd vss sg13g2_inv_1
xls64_1 ls64_1 s64 vdd vss sg13g2_inv_1
xls64_2 ls64_2 s64 vdd vss sg13g2_inv_1
xls64_3 ls64_3 s64 vdd vss sg13g2_inv_1
xls64_4 ls64_4 s64 vdd vss sg13g2_inv_1
xls64_5 ls64_5 s64 vdd vss sg13g2_inv_1
xls64_6 ls64_6 s64 vdd vss sg13g2_inv_1
xls64_7 ls64_7 s64 vdd vss sg13g2_inv_1
xls64_8 ls64_8 s64 vdd vss sg13g2_inv_1
xls64_9 ls64_9 s64 vdd vss sg13g2_inv_1
xls64_10 ls64_10 s64 vdd vss sg13g2_inv_1
xls64_11 ls64_11 s64 vdd vss sg13g2_inv_1
xls64_12 ls64_12 s64 vdd vss sg13g2_inv_1
xls64_13 ls64_13 s64 vdd vss sg13g2_inv_1
xls64_14 ls64_14 s64 vdd vss sg13g2_inv_1
xls64_15 ls64_15 s64 vdd vss sg13g2_inv_1
xls64_16 ls64_16 s64 vdd vss sg13g2_inv_1
xls64_17 ls64_17 s64 vdd vss sg13g2_inv_1
xls64_18 ls64_18 s64 vdd vss sg13g2_inv_1
xls64_19 ls64_19 s64 vdd vss sg13g2_inv_1
xls64_20 ls64_20 s64 vdd vss sg13g2_inv_1
xls64_21 ls64_21 s64 vdd vss sg13g2_inv_1
xls64_22 ls64_22 s64 vdd vss sg13g2_inv_1
xls64_23 ls64_23 s64 vdd vss sg13g2_inv_1
xls64_24 ls64_24 s64 vdd vss sg13g2_inv_1
xls64_25 ls64_25 s64 vdd vss sg13g2_inv_1
xls64_26 ls64_26 s64 vdd vss sg13g2_inv_1
xls64_27 ls64_27 s64 vdd vss sg13g2_inv_1
xls64_28 ls64_28 s64 vdd vss sg13g2_inv_1
xls64_29 ls64_29 s64 vdd vss sg13g2_inv_1
xls64_30 ls64_30 s64 vdd vss sg13g2_inv_1
xls64_31 ls64_31 s64 vdd vss sg13g2_inv_1
xls64_32 ls64_32 s64 vdd vss sg13g2_inv_1
xls64_33 ls64_33 s64 vdd vss sg13g2_inv_1
xls64_34 ls64_34 s64 vdd vss sg13g2_inv_1
xls64_35 ls64_35 s64 vdd vss sg13g2_inv_1
xls64_36 ls64_36 s64 vdd vss sg13g2_inv_1
xls64_37 ls64_37 s64 vdd vss sg13g2_inv_1
xls64_38 ls64_38 s64 vdd vss sg13g2_inv_1
xls64_39 ls64_39 s64 vdd vss sg13g2_inv_1
xls64_40 ls64_40 s64 vdd vss sg13g2_inv_1
xls64_41 ls64_41 s64 vdd vss sg13g2_inv_1
xls64_42 ls64_42 s64 vdd vss sg13g2_inv_1
xls64_43 ls64_43 s64 vdd vss sg13g2_inv_1
xls64_44 ls64_44 s64 vdd vss sg13g2_inv_1
xls64_45 ls64_45 s64 vdd vss sg13g2_inv_1
xls64_46 ls64_46 s64 vdd vss sg13g2_inv_1
xls64_47 ls64_47 s64 vdd vss sg13g2_inv_1
xls64_48 ls64_48 s64 vdd vss sg13g2_inv_1
xls64_49 ls64_49 s64 vdd vss sg13g2_inv_1
xls64_50 ls64_50 s64 vdd vss sg13g2_inv_1
xls64_51 ls64_51 s64 vdd vss sg13g2_inv_1
xls64_52 ls64_52 s64 vdd vss sg13g2_inv_1
xls64_53 ls64_53 s64 vdd vss sg13g2_inv_1
xls64_54 ls64_54 s64 vdd vss sg13g2_inv_1
xls64_55 ls64_55 s64 vdd vss sg13g2_inv_1
xls64_56 ls64_56 s64 vdd vss sg13g2_inv_1
xls64_57 ls64_57 s64 vdd vss sg13g2_inv_1
xls64_58 ls64_58 s64 vdd vss sg13g2_inv_1
xls64_59 ls64_59 s64 vdd vss sg13g2_inv_1
xls64_60 ls64_60 s64 vdd vss sg13g2_inv_1
xls64_61 ls64_61 s64 vdd vss sg13g2_inv_1
xls64_62 ls64_62 s64 vdd vss sg13g2_inv_1
xls64_63 ls64_63 s64 vdd vss sg13g2_inv_1
xlco64_0 lco64_0 co64 vdd vss sg13g2_inv_1
xlco64_1 lco64_1 co64 vdd vss sg13g2_inv_1
xlco64_2 lco64_2 co64 vdd vss sg13g2_inv_1
xlco64_3 lco64_3 co64 vdd vss sg13g2_inv_1
xlco64_4 lco64_4 co64 vdd vss sg13g2_inv_1
xlco64_5 lco64_5 co64 vdd vss sg13g2_inv_1
xlco64_6 lco64_6 co64 vdd vss sg13g2_inv_1
xlco64_7 lco64_7 co64 vdd vss sg13g2_inv_1
xlco64_8 lco64_8 co64 vdd vss sg13g2_inv_1
xlco64_9 lco64_9 co64 vdd vss sg13g2_inv_1
xlco64_10 lco64_10 co64 vdd vss sg13g2_inv_1
xlco64_11 lco64_11 co64 vdd vss sg13g2_inv_1
xlco64_12 lco64_12 co64 vdd vss sg13g2_inv_1
xlco64_13 lco64_13 co64 vdd vss sg13g2_inv_1
xlco64_14 lco64_14 co64 vdd vss sg13g2_inv_1
xlco64_15 lco64_15 co64 vdd vss sg13g2_inv_1
xlco64_16 lco64_16 co64 vdd vss sg13g2_inv_1
xlco64_17 lco64_17 co64 vdd vss sg13g2_inv_1
xlco64_18 lco64_18 co64 vdd vss sg13g2_inv_1
xlco64_19 lco64_19 co64 vdd vss sg13g2_inv_1
xlco64_20 lco64_20 co64 vdd vss sg13g2_inv_1
xlco64_21 lco64_21 co64 vdd vss sg13g2_inv_1
xlco64_22 lco64_22 co64 vdd vss sg13g2_inv_1
xlco64_23 lco64_23 co64 vdd vss sg13g2_inv_1
xlco64_24 lco64_24 co64 vdd vss sg13g2_inv_1
xlco64_25 lco64_25 co64 vdd vss sg13g2_inv_1
xlco64_26 lco64_26 co64 vdd vss sg13g2_inv_1
xlco64_27 lco64_27 co64 vdd vss sg13g2_inv_1
xlco64_28 lco64_28 co64 vdd vss sg13g2_inv_1
xlco64_29 lco64_29 co64 vdd vss sg13g2_inv_1
xlco64_30 lco64_30 co64 vdd vss sg13g2_inv_1
xlco64_31 lco64_31 co64 vdd vss sg13g2_inv_1
xlco64_32 lco64_32 co64 vdd vss sg13g2_inv_1
xlco64_33 lco64_33 co64 vdd vss sg13g2_inv_1
xlco64_34 lco64_34 co64 vdd vss sg13g2_inv_1
xlco64_35 lco64_35 co64 vdd vss sg13g2_inv_1
xlco64_36 lco64_36 co64 vdd vss sg13g2_inv_1
xlco64_37 lco64_37 co64 vdd vss sg13g2_inv_1
xlco64_38 lco64_38 co64 vdd vss sg13g2_inv_1
xlco64_39 lco64_39 co64 vdd vss sg13g2_inv_1
xlco64_40 lco64_40 co64 vdd vss sg13g2_inv_1
xlco64_41 lco64_41 co64 vdd vss sg13g2_inv_1
xlco64_42 lco64_42 co64 vdd vss sg13g2_inv_1
xlco64_43 lco64_43 co64 vdd vss sg13g2_inv_1
xlco64_44 lco64_44 co64 vdd vss sg13g2_inv_1
xlco64_45 lco64_45 co64 vdd vss sg13g2_inv_1
xlco64_46 lco64_46 co64 vdd vss sg13g2_inv_1
xlco64_47 lco64_47 co64 vdd vss sg13g2_inv_1
xlco64_48 lco64_48 co64 vdd vss sg13g2_inv_1
xlco64_49 lco64_49 co64 vdd vss sg13g2_inv_1
xlco64_50 lco64_50 co64 vdd vss sg13g2_inv_1
xlco64_51 lco64_51 co64 vdd vss sg13g2_inv_1
xlco64_52 lco64_52 co64 vdd vss sg13g2_inv_1
xlco64_53 lco64_53 co64 vdd vss sg13g2_inv_1
xlco64_54 lco64_54 co64 vdd vss sg13g2_inv_1
xlco64_55 lco64_55 co64 vdd vss sg13g2_inv_1
xlco64_56 lco64_56 co64 vdd vss sg13g2_inv_1
xlco64_57 lco64_57 co64 vdd vss sg13g2_inv_1
xlco64_58 lco64_58 co64 vdd vss sg13g2_inv_1
xlco64_59 lco64_59 co64 vdd vss sg13g2_inv_1
xlco64_60 lco64_60 co64 vdd vss sg13g2_inv_1
xlco64_61 lco64_61 co64 vdd vss sg13g2_inv_1
xlco64_62 lco64_62 co64 vdd vss sg13g2_inv_1
xlco64_63 lco64_63 co64 vdd vss sg13g2_inv_1

.tran 20p 320n 0 20p
.save v(a4) v(b4) v(ci4) v(s4) v(co4) v(a8) v(b8) v(ci8) v(s8) v(co8) v(a16) v(b16) v(ci16) v(s16) v(co16) v(a32) v(b32) v(ci32) v(s32) v(co32) v(a64) v(b64) v(ci64) v(s64) v(co64)
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(a4) v(b4) v(ci4) v(s4) v(co4) v(a8) v(b8) v(ci8) v(s8) v(co8) v(a16) v(b16) v(ci16) v(s16) v(co16) v(a32) v(b32) v(ci32) v(s32) v(co32) v(a64) v(b64) v(ci64) v(s64) v(co64)
quit
.endc
.end
