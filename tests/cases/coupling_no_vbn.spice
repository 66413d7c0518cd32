* the same cut without a vbn net
.subckt sink_array vdd vss vbx vcas iref iout_i iout_q on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3
X0 iout_i on_i0 tail_i0 vss sg13_lv_nmos w=2u l=0.13u ng=1
X1 vdd off_i0 tail_i0 vss sg13_lv_nmos w=2u l=0.13u ng=1
X2 iout_i on_i1 tail_i1 vss sg13_lv_nmos w=2u l=0.13u ng=1
X3 vdd off_i1 tail_i1 vss sg13_lv_nmos w=2u l=0.13u ng=1
X4 iout_i on_i2 tail_i2 vss sg13_lv_nmos w=2u l=0.13u ng=1
X5 vdd off_i2 tail_i2 vss sg13_lv_nmos w=2u l=0.13u ng=1
X6 iout_i on_i3 tail_i3 vss sg13_lv_nmos w=2u l=0.13u ng=1
X7 vdd off_i3 tail_i3 vss sg13_lv_nmos w=2u l=0.13u ng=1
X8 iout_q on_q0 tail_q0 vss sg13_lv_nmos w=2u l=0.13u ng=1
X9 vdd off_q0 tail_q0 vss sg13_lv_nmos w=2u l=0.13u ng=1
X10 iout_q on_q1 tail_q1 vss sg13_lv_nmos w=2u l=0.13u ng=1
X11 vdd off_q1 tail_q1 vss sg13_lv_nmos w=2u l=0.13u ng=1
X12 iout_q on_q2 tail_q2 vss sg13_lv_nmos w=2u l=0.13u ng=1
X13 vdd off_q2 tail_q2 vss sg13_lv_nmos w=2u l=0.13u ng=1
X14 iout_q on_q3 tail_q3 vss sg13_lv_nmos w=2u l=0.13u ng=1
X15 vdd off_q3 tail_q3 vss sg13_lv_nmos w=2u l=0.13u ng=1
Cw0 on_i1 vbx 2.5e-15
Cw1 vbx on_i1 0.5f
Cw2 vbx off_i1 1e-15
Cw3 vbx__2 on_q2 2.5e-16
Cw4 on_q2 vbx 2.5e-16
Cw5 on_i1 untied_substrate 7e-15
Cw6 off_q2 vcas 3e-15
Cw7 on_i2 on_i3 4e-15
Cw8 untied_substrate vbx 2.7e-15
Cw9 tail_i2 vbx 0.75f
Cw10 vcas tail_q1 1.5f
Cw11 iout_q vcas 0.25f
Cw12 tail_ref vbx 9f
Cw13 iref vcas 9f
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends sink_array
