* ----------------------------------------------------------------------------
* exs_fa_cin_n_1.cdl  full adder with an inverted carry in, drive 1
* ----------------------------------------------------------------------------

.SUBCKT exs_fa_cin_n_1 CO S A B CI_N VDD VSS
*.PININFO CO:O S:O A:I B:I CI_N:I VDD:B VSS:B

* input inverters
MN13 A_N      A    VSS      VSS  sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP13 A_N      A    VDD      VDD  sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1
MN14 B_N      B    VSS      VSS  sg13_lv_nmos m=1 w=480.00n l=130.00n ng=1
MP14 B_N      B    VDD      VDD  sg13_lv_pmos m=1 w=620.00n l=130.00n ng=1

* carry stage, NMOS
MN1  MID_N    B_N  VSS      VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN2  CO       A_N  MID_N    VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN3  CO       CI_N CARRY_N  VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN4  CARRY_N  A_N  VSS      VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1
MN5  CARRY_N  B_N  VSS      VSS  sg13_lv_nmos m=1 w=960.00n l=130.00n ng=1

* carry stage, PMOS
MP1  MID_P    B_N  VDD      VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1
MP2  CO       A_N  MID_P    VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1
MP3  CO       CI_N CARRY_P  VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1
MP4  CARRY_P  A_N  VDD      VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1
MP5  CARRY_P  B_N  VDD      VDD  sg13_lv_pmos m=1 w=1240.00n l=130.00n ng=1

* sum stage, NMOS
MN6  SUM_N    A_N  VSS      VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN7  SUM_N    B_N  VSS      VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN8  SUM_N    CI_N VSS      VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN9  S        CO   SUM_N    VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN10 S        CI_N STACK_N1 VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN11 STACK_N1 B_N  STACK_N2 VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1
MN12 STACK_N2 A_N  VSS      VSS  sg13_lv_nmos m=1 w=300.00n l=130.00n ng=1

* sum stage, PMOS
MP6  SUM_P    A_N  VDD      VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP7  SUM_P    B_N  VDD      VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP8  SUM_P    CI_N VDD      VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP9  S        CO   SUM_P    VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP10 S        CI_N STACK_P1 VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP11 STACK_P1 B_N  STACK_P2 VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1
MP12 STACK_P2 A_N  VDD      VDD  sg13_lv_pmos m=1 w=400.00n l=130.00n ng=1

.ENDS
