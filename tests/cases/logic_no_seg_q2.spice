* seg_drivers ports without seg_q2, with an empty body
.subckt seg_drivers vdd vss pdb
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3
.ends seg_drivers
