* nenbias model at full scale on both channels, with pd high and then low, into ideal loads

.param vdd=1.2
vdd vdd 0 {vdd}
vload vload 0 0.7

* all segments on, I negative; the output resistance makes the off state cover its term too
vsi0 seg_i0 0 {vdd}
vsi1 seg_i1 0 {vdd}
vsi2 seg_i2 0 {vdd}
vsi3 seg_i3 0 {vdd}
vsq0 seg_q0 0 {vdd}
vsq1 seg_q1 0 {vdd}
vsq2 seg_q2 0 {vdd}
vsq3 seg_q3 0 {vdd}
vneg_i neg_i 0 {vdd}
vneg_q neg_q 0 0
vpd pd 0 {vdd}

.model nenbias_test nenbias_model iunit=0.4u rout=250meg vref=0.65
nmodel vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ neg_i neg_q pd vec_i vec_q nenbias_test

vmeas_i vload iout_i 0
vmeas_q vload iout_q 0

.control
echo "pd i_ua q_ua vec_i vec_q" > powerdown.dat
op
let i_ua = i(vmeas_i) * 1e6
let q_ua = i(vmeas_q) * 1e6
let vec_i_v = v(vec_i)
let vec_q_v = v(vec_q)
echo "1 $&i_ua $&q_ua $&vec_i_v $&vec_q_v" >> powerdown.dat

alter vpd dc=0
op
let i_ua = i(vmeas_i) * 1e6
let q_ua = i(vmeas_q) * 1e6
let vec_i_v = v(vec_i)
let vec_q_v = v(vec_q)
echo "0 $&i_ua $&q_ua $&vec_i_v $&vec_q_v" >> powerdown.dat
.endc
.end
