* nenbias compliance: full scale on both outputs held from 0.4 to 0.9 V

.include cells/nenbias.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 2

* every segment on, I 1111 and Q 1111, through the register's source resistance
vseg seg_src 0 {vdd}
rsi0 seg_src seg_i0 1k
rsi1 seg_src seg_i1 1k
rsi2 seg_src seg_i2 1k
rsi3 seg_src seg_i3 1k
rsq0 seg_src seg_q0 1k
rsq1 seg_src seg_q1 1k
rsq2 seg_src seg_q2 1k
rsq3 seg_src seg_q3 1k

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 nenbias

* output hold, one source behind each 500 Ohm wire
vhold hold 0 0.65
rwire_i hold wire_i 500
rwire_q hold wire_q 500
vmeas_i wire_i iout_i 0
vmeas_q wire_q iout_q 0

.control
save i(vmeas_i) i(vmeas_q)
dc vhold 0.4 0.9 0.005

* compliance_shift_pct is max |I(V) - I(0.65 V)| / I(0.65 V) * 100 over 0.4 to 0.9 V,
* the worse of the two outputs, which the extremes of each sweep give exactly.
meas dc i_mid find i(vmeas_i) at=0.65
meas dc i_top max i(vmeas_i) from=0.4 to=0.9
meas dc i_bottom min i(vmeas_i) from=0.4 to=0.9
meas dc q_mid find i(vmeas_q) at=0.65
meas dc q_top max i(vmeas_q) from=0.4 to=0.9
meas dc q_bottom min i(vmeas_q) from=0.4 to=0.9

let shift_i = 100 * max(i_top - i_mid, i_mid - i_bottom) / i_mid
let shift_q = 100 * max(q_top - q_mid, q_mid - q_bottom) / q_mid
let compliance_shift_pct = max(shift_i, shift_q)
let fullscale_i_ua = i_mid * 1e6
let fullscale_q_ua = q_mid * 1e6
echo "compliance_shift_pct = $&compliance_shift_pct"
echo "fullscale_i_ua = $&fullscale_i_ua"
echo "fullscale_q_ua = $&fullscale_q_ua"
.endc
.end
