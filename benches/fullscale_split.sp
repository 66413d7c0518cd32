* nenbias full-scale split: core, reference copies and units, one mismatch sample a run

.include cells/nenbias.spice
.include benches/vga_load.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* code 1111 on both channels
rsi0 supply seg_i0 1k
rsi1 supply seg_i1 1k
rsi2 supply seg_i2 1k
rsi3 supply seg_i3 1k
rsq0 supply seg_q0 1k
rsq1 supply seg_q1 1k
rsq2 supply seg_q2 1k
rsq3 supply seg_q3 1k

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 0 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

.control
* At slow_cold the operating point is the ramped start-up of the configuration's optran.
op

* Full scale is the product of three ratios: the core current, the two reference copies against
* the core, and 25 output units against the 4 reference units. Each is printed with its spread.
let core_1x = abs(@n.xdut.xopen.xcore.xm1.nsg13_lv_pmos[ids])
let core_8x = abs(@n.xdut.xopen.xcore.xm8.nsg13_lv_pmos[ids])
let reference = abs(@n.xdut.xopen.xbias.xp_ref1.nsg13_lv_pmos[ids]) + abs(@n.xdut.xopen.xbias.xp_ref2.nsg13_lv_pmos[ids])
let core_ua = (core_1x + core_8x) / 2 * 1e6
let copy_ratio = reference / (core_1x + core_8x)
let unit_ratio_i = i(vmeas_i) / (reference * 25 / 4)
let unit_ratio_q = i(vmeas_q) / (reference * 25 / 4)
let branch_ratio = core_8x / core_1x
let offset_uv = (v(xdut.xopen.vb) - v(xdut.xopen.va)) * 1e6

* The core current is delta-VBE over the PTAT resistor, so the two are split as well.
let delta_vbe_mv = (v(xdut.xopen.vb) - v(xdut.xopen.xcore.ve)) * 1e3 - offset_uv * 1e-3
let resistor_kohm = (v(xdut.xopen.vb) - v(xdut.xopen.xcore.ve)) / core_8x / 1e3
let fullscale_i_ua = i(vmeas_i) * 1e6
let fullscale_q_ua = i(vmeas_q) * 1e6
echo "fullscale_i_ua = $&fullscale_i_ua"
echo "fullscale_q_ua = $&fullscale_q_ua"
echo "core_ua = $&core_ua"
echo "branch_ratio = $&branch_ratio"
echo "offset_uv = $&offset_uv"
echo "delta_vbe_mv = $&delta_vbe_mv"
echo "resistor_kohm = $&resistor_kohm"
echo "copy_ratio = $&copy_ratio"
echo "unit_ratio_i = $&unit_ratio_i"
echo "unit_ratio_q = $&unit_ratio_q"
.endc
.end
