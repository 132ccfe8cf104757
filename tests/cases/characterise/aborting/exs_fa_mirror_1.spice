* exs_fa_mirror_1 with a device of no model, so that ngspice aborts
.subckt exs_fa_mirror_1 CO S A B CI VDD VSS
X0 S A VDD VDD sg13_lv_pmos_unknown w=0.92u l=0.13u
X1 CO B VSS VSS sg13_lv_nmos w=0.72u l=0.13u
.ends
