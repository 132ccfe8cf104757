* ----------------------------------------------------------------------------
* probe_con_n.cir  mirror core with CO_N as output, S inverter only
* ----------------------------------------------------------------------------
* Made from exs_fa_mirror_1.cdl less the CO inverter, as a stand-in for
* exs_fa_con_n_1 until that cell is drawn.

.SUBCKT probe_con_n CO_N S A B CI VDD VSS
*.PININFO CO_N:O S:O A:I B:I CI:I VDD:B VSS:B

* carry stage, NMOS
XN1  MID_N   B    VSS     VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XN2  CO_N    A    MID_N   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XN3  CO_N    CI   CARRY_N VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XN4  CARRY_N A    VSS     VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XN5  CARRY_N B    VSS     VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1

* carry stage, PMOS
XP1  MID_P   B    VDD     VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1
XP2  CO_N    A    MID_P   VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1
XP3  CO_N    CI   CARRY_P VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1
XP4  CARRY_P A    VDD     VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1
XP5  CARRY_P B    VDD     VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1

* sum stage, NMOS
XN6  SUM_N   A    VSS     VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XN7  SUM_N   B    VSS     VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XN8  SUM_N   CI   VSS     VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XN9  S_N     CO_N SUM_N   VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XN10 S_N     B    STACK_N1 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN11 STACK_N1 A   STACK_N2 VSS sg13_lv_nmos w=0.72u l=0.13u ng=1
XN12 STACK_N2 CI  VSS     VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1

* sum stage, PMOS
XP6  SUM_P   A    VDD     VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1
XP7  SUM_P   B    VDD     VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1
XP8  SUM_P   CI   VDD     VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1
XP9  S_N     CO_N SUM_P   VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1
XP10 S_N     B    STACK_P1 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
XP11 STACK_P1 A   STACK_P2 VDD sg13_lv_pmos w=0.92u l=0.13u ng=1
XP12 STACK_P2 CI  VDD     VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1

* output inverters
XN14 S       S_N  VSS     VSS  sg13_lv_nmos w=0.72u l=0.13u ng=1
XP14 S       S_N  VDD     VDD  sg13_lv_pmos w=0.92u l=0.13u ng=1

.ENDS
