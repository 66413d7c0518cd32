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

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 0 nenbias

* output hold, one source behind each 500 Ohm wire
vhold hold 0 0.65
rwire_i hold wire_i 500
rwire_q hold wire_q 500
vmeas_i wire_i iout_i 0
vmeas_q wire_q iout_q 0

* stack replica for the saturation margins
* A copy of I segment 1, 9 units of the unit's sizes on one switch, hangs on the generator's own
* vbn and vcas with its output at 0.4 V. The drawn array's devices lose their names in extraction,
* and the replica's keep theirs, so the margins read the same from either netlist. Its gates add no
* DC load. Its sink's source follows vsrc through a buffer, so it sees the footer's drop without
* adding its own current to it.
vrep_out rep_out 0 0.4
erep_src rep_src 0 xdut.xopen.vsrc 0 1
xrep_switch rep_out vdd rep_tail 0 sg13_lv_nmos w=3u l=0.13u ng=1
xrep_cascode rep_tail xdut.xopen.vcas rep_mid 0 sg13_lv_nmos w=4.5u l=3u ng=1 m=9
xrep_sink rep_mid xdut.xopen.vbn rep_src 0 sg13_lv_nmos w=7u l=6u ng=1 m=9

.control
save i(vmeas_i) i(vmeas_q) rep_out rep_tail rep_mid rep_src xdut.xopen.xbias.vr xdut.xopen.vbn xdut.xopen.vcas xdut.iref
+ @n.xrep_sink.nsg13_lv_nmos[vdss] @n.xrep_cascode.nsg13_lv_nmos[vdss]

* saturation margins, VDS - VDSAT of the replica's sink and cascode at 0.4 V
* The switch is meant to work in triode, so its drop is printed instead.
op
let margin_sink_mv = (v(rep_mid) - v(rep_src) - @n.xrep_sink.nsg13_lv_nmos[vdss]) * 1e3
let margin_cascode_mv = (v(rep_tail) - v(rep_mid) - @n.xrep_cascode.nsg13_lv_nmos[vdss]) * 1e3
let margin_mv = min(margin_sink_mv, margin_cascode_mv)
let switch_drop_mv = (v(rep_out) - v(rep_tail)) * 1e3
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_cascode_mv = $&margin_cascode_mv"
echo "margin_mv = $&margin_mv"
echo "switch_drop_mv = $&switch_drop_mv"

* bias points
let vr_mv = v(xdut.xopen.xbias.vr) * 1e3
let vbn_mv = v(xdut.xopen.vbn) * 1e3
let vcas_mv = v(xdut.xopen.vcas) * 1e3
let iref_mv = v(xdut.iref) * 1e3
let footer_mv = v(rep_src) * 1e3
echo "vr_mv = $&vr_mv"
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"
echo "iref_mv = $&iref_mv"
echo "footer_mv = $&footer_mv"

dc vhold 0.4 0.9 0.005

* compliance_shift_pct is (max - min) of each output over 0.4 to 0.9 V, divided by its value at
* 0.65 V, in percent, the worse of the two outputs. supply_shift_pct is taken the same way.
meas dc i_mid find i(vmeas_i) at=0.65
meas dc i_top max i(vmeas_i) from=0.4 to=0.9
meas dc i_bottom min i(vmeas_i) from=0.4 to=0.9
meas dc q_mid find i(vmeas_q) at=0.65
meas dc q_top max i(vmeas_q) from=0.4 to=0.9
meas dc q_bottom min i(vmeas_q) from=0.4 to=0.9

let shift_i = 100 * (i_top - i_bottom) / i_mid
let shift_q = 100 * (q_top - q_bottom) / q_mid
let compliance_shift_pct = max(shift_i, shift_q)
let fullscale_i_ua = i_mid * 1e6
let fullscale_q_ua = q_mid * 1e6
echo "compliance_shift_pct = $&compliance_shift_pct"
echo "fullscale_i_ua = $&fullscale_i_ua"
echo "fullscale_q_ua = $&fullscale_q_ua"
.endc
.end
