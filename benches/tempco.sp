* nenbias full-scale tracking: both outputs at 1111 from -40 to 85 C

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

* absolute temperature
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

* Each temperature starts from the last point's solution. At reltol 1e-4 the sweep stopped up to
* 0.5% off the loop's solution at slow_cold with every node inside its tolerance, so it takes 1e-6.
.option reltol=1e-6

.control
save i(vmeas_i) i(vmeas_q) v(tkelvin) v(xdut.xopen.va) v(xdut.xopen.xcore.ve) v(xdut.xopen.xbias.vr)

* The sweep runs down from 85 C, because at 1e-6 the slow_cold operating point at -40 C fails
* source stepping and would fall back to a transient one.
dc temp 85 -40 -1
set wr_vecnames
wrdata tempco.dat i(vmeas_i) i(vmeas_q)

meas dc fs_i find i(vmeas_i) when v(tkelvin) = 300.15
meas dc fs_q find i(vmeas_q) when v(tkelvin) = 300.15

* A loop that has not started, or a wrong mirror ratio, gives a full scale far from 10 uA at 27 C.
* Rows hold both figures within 7 to 13 uA at every corner (9.1 to 11.2 uA by design).

* deviation from the 27 C value scaled by absolute temperature
let scale = v(tkelvin) / 300.15
let error_i = abs(i(vmeas_i) / (fs_i * scale) - 1) * 100
let error_q = abs(i(vmeas_q) / (fs_q * scale) - 1) * 100
meas dc tracking_i max error_i
meas dc tracking_q max error_q
let tracking_pct = tracking_i
if tracking_q > tracking_i
  let tracking_pct = tracking_q
end
let fullscale_i_ua = fs_i * 1e6
let fullscale_q_ua = fs_q * 1e6
echo "tracking_i_pct = $&tracking_i"
echo "tracking_q_pct = $&tracking_q"
echo "tracking_pct = $&tracking_pct"
echo "fullscale_i_ua = $&fullscale_i_ua"
echo "fullscale_q_ua = $&fullscale_q_ua"

* VBE of the 1x and 8x sides, against the card's stated VBE range
let vbe_1x_cold_v = -1
let vbe_1x_room_v = -1
let vbe_1x_hot_v = -1
let vbe_8x_cold_v = -1
let vbe_8x_room_v = -1
let vbe_8x_hot_v = -1
meas dc vbe_1x_cold_v find v(xdut.xopen.va) at=-40
meas dc vbe_1x_room_v find v(xdut.xopen.va) at=27
meas dc vbe_1x_hot_v find v(xdut.xopen.va) at=85
meas dc vbe_8x_cold_v find v(xdut.xopen.xcore.ve) at=-40
meas dc vbe_8x_room_v find v(xdut.xopen.xcore.ve) at=27
meas dc vbe_8x_hot_v find v(xdut.xopen.xcore.ve) at=85

* vr, the units' drain voltage, which must stay near 0.2 V at both ends
let vr_cold_v = -1
let vr_room_v = -1
let vr_hot_v = -1
meas dc vr_cold_v find v(xdut.xopen.xbias.vr) at=-40
meas dc vr_room_v find v(xdut.xopen.xbias.vr) at=27
meas dc vr_hot_v find v(xdut.xopen.xbias.vr) at=85
.endc
.end
