* CI to S delay of a CO_N-output mirror core against the CO_N load, tt
* ----------------------------------------------------------------------------
* carry_load.sp  CI to S delay against the CO_N load
* ----------------------------------------------------------------------------
* Run by make probes in build/probes, where make writes probe_con_n.cir from
* the exs_fa_mirror_1 CDL.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include probe_con_n.cir
.temp 25
VDD vdd 0 1.2
VSS vss 0 0
VIN in 0 PULSE(0 1.2 1n 10p 10p 2n 4n)
XI1 n1 in vdd vss sg13g2_inv_1
XI2 ci n1 vdd vss sg13g2_inv_1
* A=1 B=0: CI rising makes CO_N fall and S fall
XD1 con1 s1 vdd vss ci vdd vss probe_con_n
XD64 con64 s64 vdd vss ci vdd vss probe_con_n
XS1 ls1 s1 vdd vss sg13g2_inv_1
XS64 ls64 s64 vdd vss sg13g2_inv_1
XC1 lc1 con1 vdd vss sg13g2_inv_1
XC64 lc64 con64 vdd vss sg13g2_inv_1 m=64
.tran 1p 6n
.control
set num_threads=1
run
meas tran s_fall_co_n_fo1 trig v(ci) val=0.6 rise=1 targ v(s1) val=0.6 fall=1
meas tran s_fall_co_n_fo64 trig v(ci) val=0.6 rise=1 targ v(s64) val=0.6 fall=1
meas tran co_n_fall_fo1 trig v(ci) val=0.6 rise=1 targ v(con1) val=0.6 fall=1
meas tran co_n_fall_fo64 trig v(ci) val=0.6 rise=1 targ v(con64) val=0.6 fall=1
quit
.endc
.end
