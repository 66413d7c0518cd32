* nenbias model with one unit left out of I segment 1, four level pairs into ideal loads

.param vdd=1.2
vdd vdd 0 {vdd}
vload vload 0 0.7

* level pair (I level, Q level) = (0, 3) to start
vsi0 seg_i0 0 {vdd}
vsi1 seg_i1 0 {vdd}
vsi2 seg_i2 0 {vdd}
vsi3 seg_i3 0 {vdd}
vsq0 seg_q0 0 {vdd}
vsq1 seg_q1 0 0
vsq2 seg_q2 0 0
vsq3 seg_q3 0 0
vneg_i neg_i 0 0
vneg_q neg_q 0 0

.model nenbias_test nenbias_model iunit=0.4u err_i1={-1/9}
nmodel vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ neg_i neg_q 0 vec_i vec_q nenbias_test

vmeas_i vload iout_i 0
vmeas_q vload iout_q 0

.control
echo "k i_ua q_ua neg_i neg_q" > levels.dat
op
let i_ua = i(vmeas_i) * 1e6
let q_ua = i(vmeas_q) * 1e6
echo "0 $&i_ua $&q_ua 0 0" >> levels.dat

alter vsi3 dc=0
alter vsq1 dc=1.2
op
let i_ua = i(vmeas_i) * 1e6
let q_ua = i(vmeas_q) * 1e6
echo "1 $&i_ua $&q_ua 0 0" >> levels.dat

alter vsi2 dc=0
alter vsq2 dc=1.2
op
let i_ua = i(vmeas_i) * 1e6
let q_ua = i(vmeas_q) * 1e6
echo "2 $&i_ua $&q_ua 0 0" >> levels.dat

alter vsi1 dc=0
alter vsq3 dc=1.2
op
let i_ua = i(vmeas_i) * 1e6
let q_ua = i(vmeas_q) * 1e6
echo "3 $&i_ua $&q_ua 0 0" >> levels.dat
.endc
.end
