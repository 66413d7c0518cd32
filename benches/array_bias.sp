* array_bias alone: output stack margins on its vbn and vcas, and vr from -40 to 85 C

.include cells/sink_array.spice

* supply
vsupply supply 0 {vdd}
rsupply supply vdd 2

* vbp
* A diode of the core's PMOS carries the core's current, the simulated delta-VBE of 55.1 mV at
* 27 C, PTAT, across the core's eight rppd legs, so that the resistor corner moves it as in the core.
bdvbe dvbe 0 v = 55.1m * (temper + 273.15) / 300.15
vptat dvbe ptat0 0
xrptat1 ptat0 ptat1 0 rppd w=0.5u l=16.69u b=0
xrptat2 ptat1 ptat2 0 rppd w=0.5u l=16.69u b=0
xrptat3 ptat2 ptat3 0 rppd w=0.5u l=16.69u b=0
xrptat4 ptat3 ptat4 0 rppd w=0.5u l=16.69u b=0
xrptat5 ptat4 ptat5 0 rppd w=0.5u l=16.69u b=0
xrptat6 ptat5 ptat6 0 rppd w=0.5u l=16.69u b=0
xrptat7 ptat6 ptat7 0 rppd w=0.5u l=16.69u b=0
xrptat8 ptat7 0 0 rppd w=0.5u l=16.69u b=0
fcore vbp 0 vptat 1
xp_core vbp vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* running: pd low through the register's source resistance
vpd pd_src 0 0
rpd pd_src pd 1k

xdut vdd 0 vbp vbn vcas iref pd pdh pdb array_bias

* the array, every segment on into its output
von on 0 {vdd}
voff off 0 0
xarray vdd 0 vsrc pdb vbn vcas iref iout_i iout_q
+ on off on off on off on off on off on off on off on off sink_array

* outputs held behind the 500 Ohm wire
vhold hold 0 0.65
rwire_i hold iout_i 500
rwire_q hold iout_q 500

* wire loads of the top
cw_vbp vbp 0 40f
cw_vbn vbn 0 20f
cw_vcas vcas 0 20f
cw_pdh pdh 0 20f
cw_pdb pdb 0 40f

* stack replica, as in the generator's compliance bench: I segment 1 on the block's vbn and
* vcas with its output at 0.4 V, its sink's source on vsrc through a buffer
vrep_out rep_out 0 0.4
erep_src rep_src 0 vsrc 0 1
xrep_switch rep_out vdd rep_tail 0 sg13_lv_nmos w=3u l=0.13u ng=1
xrep_cascode rep_tail vcas rep_mid 0 sg13_lv_nmos w=4.5u l=3u ng=1 m=9
xrep_sink rep_mid vbn rep_src 0 sg13_lv_nmos w=7u l=6u ng=1 m=9

.control
save vbn vcas iref vbp rep_out rep_tail rep_mid rep_src xdut.vr i(vptat)
+ @n.xrep_sink.nsg13_lv_nmos[vdss] @n.xrep_cascode.nsg13_lv_nmos[vdss]

* margins at the corner's temperature
op
let margin_sink_mv = (v(rep_mid) - v(rep_src) - @n.xrep_sink.nsg13_lv_nmos[vdss]) * 1e3
let margin_cascode_mv = (v(rep_tail) - v(rep_mid) - @n.xrep_cascode.nsg13_lv_nmos[vdss]) * 1e3
let margin_mv = min(margin_sink_mv, margin_cascode_mv)
let vr_mv = v(xdut.vr) * 1e3
let vbn_mv = v(vbn) * 1e3
let vcas_mv = v(vcas) * 1e3
let core_ua = i(vptat) * 1e6
echo "margin_sink_mv = $&margin_sink_mv"
echo "margin_cascode_mv = $&margin_cascode_mv"
echo "margin_mv = $&margin_mv"
echo "vr_mv = $&vr_mv"
echo "vbn_mv = $&vbn_mv"
echo "vcas_mv = $&vcas_mv"
echo "core_ua = $&core_ua"

* vr over temperature, swept down from 85 C as the generator's tempco bench is
dc temp 85 -40 -5
let vr = v(xdut.vr)
meas dc vr_hot find vr at=85
meas dc vr_cold find vr at=-40
meas dc vr_top max vr
meas dc vr_bottom min vr
let vr_spread_mv = (vr_top - vr_bottom) * 1e3
let vr_cold_mv = vr_cold * 1e3
let vr_hot_mv = vr_hot * 1e3
echo "vr_cold_mv = $&vr_cold_mv"
echo "vr_hot_mv = $&vr_hot_mv"
echo "vr_spread_mv = $&vr_spread_mv"
.endc
.end
