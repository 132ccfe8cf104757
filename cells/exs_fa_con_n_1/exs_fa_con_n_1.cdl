* ----------------------------------------------------------------------------
* exs_fa_con_n_1.cdl  full adder with an inverted carry out, drive 1
* ----------------------------------------------------------------------------

.SUBCKT exs_fa_con_n_1 CO_N S A B CI VDD VSS
*.PININFO CO_N:O S:O A:I B:I CI:I VDD:B VSS:B

* carry stage, NMOS
MN1  MID_N    B    VSS      VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN2  CO_N     A    MID_N    VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN3  CO_N     CI   CARRY_N  VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN4  CARRY_N  A    VSS      VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN5  CARRY_N  B    VSS      VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1

* carry stage, PMOS
MP1  MID_P    B    VDD      VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1
MP2  CO_N     A    MID_P    VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1
MP3  CO_N     CI   CARRY_P  VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1
MP4  CARRY_P  A    VDD      VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1
MP5  CARRY_P  B    VDD      VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1

* sum stage, NMOS
MN6  SUM_N    A    VSS      VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7  SUM_N    B    VSS      VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8  SUM_N    CI   VSS      VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN9  S_N      CO_N SUM_N    VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN10 S_N      CI   STACK_N1 VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN11 STACK_N1 B    STACK_N2 VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN12 STACK_N2 A    VSS      VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* sum stage, PMOS
MP6  SUM_P    A    VDD      VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP7  SUM_P    B    VDD      VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP8  SUM_P    CI   VDD      VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP9  S_N      CO_N SUM_P    VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP10 S_N      CI   STACK_P1 VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP11 STACK_P1 B    STACK_P2 VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP12 STACK_P2 A    VDD      VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1

* S inverter
MN13 S        S_N  VSS      VSS  sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP13 S        S_N  VDD      VDD  sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1

.ENDS
