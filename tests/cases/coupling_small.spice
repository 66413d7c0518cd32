* sink_array cut down to two steering pairs, in the form of Magic's extraction
.subckt sink_array vdd vss vbn vcas iout_i iout_q on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3
X0 iout_i on_i1 tail_i1 vss sg13_lv_nmos w=2u l=0.13u ng=1
X1 vdd off_i1 tail_i1 vss sg13_lv_nmos w=2u l=0.13u ng=1
X2 iout_q on_q2 tail_q2 vss sg13_lv_nmos w=2u l=0.13u ng=1
X3 vdd off_q2 tail_q2 vss sg13_lv_nmos w=2u l=0.13u ng=1
Cw0 on_i1 vbn 2.5e-15
Cw1 vbn on_i1 0.5f
Cw2 vbn off_i1 1e-15
Cw3 vbn__2 on_q2 2.5e-16
Cw4 on_q2 vbn 2.5e-16
Cw5 on_i1 untied_substrate 7e-15
Cw6 off_q2 vcas 3e-15
Cw7 on_i2 on_i3 4e-15
Cw8 untied_substrate vbn 2.7e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends sink_array
