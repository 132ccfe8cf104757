* CI to S delay of exs_fa_mirror_1 in two side states, tt
* ----------------------------------------------------------------------------
* side_states.sp  CI to S delay against the side state
* ----------------------------------------------------------------------------
* Run by make probes in build/probes, after signoff extract.

.lib cornerMOSlv.lib mos_tt
.include sg13g2_stdcell.spice
.include ../../build/extracted/exs_fa_mirror_1.spice
.temp 25
VDD vdd 0 1.2
VSS vss 0 0
VIN in 0 PULSE(0 1.2 1n 10p 10p 2n 4n)
XI1 n1 in vdd vss sg13g2_inv_1
XI2 ci n1 vdd vss sg13g2_inv_1
* A=0 B=0 and A=1 B=0
XD0 co0 s0 vss vss ci vdd vss exs_fa_mirror_1
XD1 co1 s1 vdd vss ci vdd vss exs_fa_mirror_1
XL0 l0 s0 vdd vss sg13g2_buf_1
XL1 l1 s1 vdd vss sg13g2_buf_1
XL2 l2 co0 vdd vss sg13g2_buf_1
XL3 l3 co1 vdd vss sg13g2_buf_1
.tran 1p 6n
.control
set num_threads=1
run
meas tran s_rise_a0b0 trig v(ci) val=0.6 rise=1 targ v(s0) val=0.6 rise=1
meas tran s_fall_a0b0 trig v(ci) val=0.6 fall=1 targ v(s0) val=0.6 fall=1
meas tran s_rise_a1b0 trig v(ci) val=0.6 fall=1 targ v(s1) val=0.6 rise=1
meas tran s_fall_a1b0 trig v(ci) val=0.6 rise=1 targ v(s1) val=0.6 fall=1
quit
.endc
.end
