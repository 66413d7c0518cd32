* ota loop gain: the drawn OTA in the generator's loop, Tian's probe between its output and vbp

* Only the OTA is listed in its configuration. The core, start-up, array bias, drivers and array come
* from their schematics, so vbp carries the generator's own PMOS copies.
.include cells/nenbias.spice
.include cells/ptat_core.spice
.include cells/startup.spice
.include cells/array_bias.spice
.include cells/seg_drivers.spice
.include cells/sink_array.spice
.include benches/vga_load.spice

* supplies
vdd vdd 0 {vdd}
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* static code of word 0: I at 25 units, Q at 5
vseg_high seg_high 0 {vdd}
vseg_low seg_low 0 0
rsi0 seg_high seg_i0 1k
rsi1 seg_high seg_i1 1k
rsi2 seg_high seg_i2 1k
rsi3 seg_high seg_i3 1k
rsq0 seg_high seg_q0 1k
rsq1 seg_low seg_q1 1k
rsq2 seg_low seg_q2 1k
rsq3 seg_low seg_q3 1k

* the top, with the OTA output apart from every vbp load
xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ 0 ota_out vbp iref nenbias_open

* probe, ahead of every load on vbp
* vprobe carries the injected voltage (v(vbp) - v(ota_out)), iprobe the injected current into ota_out.
vprobe vbp ota_out dc 0 ac 0
iprobe 0 ota_out dc 0 ac 0

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

.control
save ota_out vbp xdut.va xdut.vb vprobe#branch
op
let vbp_v = v(vbp)
let offset_uv = (v(xdut.vb) - v(xdut.va)) * 1e6
echo "vbp_v = $&vbp_v"
echo "offset_uv = $&offset_uv"

* run 1 injects voltage, run 2 current
alter @vprobe[acmag] = 1
ac dec 40 1 1g
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 40 1 1g

* Middlebrook's two ratios, combined as Tian et al. show to give the exact return ratio.
* tv is the voltage ratio across the probe, ti the ratio of the currents into the OTA and into the loads.
let tv = -ac1.v(ota_out) / ac1.v(vbp)
let ti = (1 + ac2.i(vprobe)) / (-ac2.i(vprobe))
let loop = (tv * ti - 1) / (tv + ti + 2)
let loop_mag = abs(loop)
let loop_phase = 180 / pi * cph(loop)
let loop_re = real(loop)
let loop_db = db(loop)

* The DC loop gain must be positive: vbp must rise when vb rises above va.
meas ac dc_re find loop_re at=1
meas ac dc_db find loop_db at=1
meas ac loop_min min loop_mag

* A loop with positive feedback at DC, or whose gain never falls through 1, has no margin to
* measure. It prints 0 deg, which fails the row. Otherwise the crossover exists, and both measures
* below must succeed.
let phase_margin = 0
let ugf_mhz = 0
if (dc_re > 1) & (loop_min < 1)
  meas ac ugf_hz when loop_mag=1 fall=last
  meas ac phase_at_ugf find loop_phase when loop_mag=1 fall=last
  let phase_margin = 180 + phase_at_ugf
  let ugf_mhz = ugf_hz / 1e6
end
echo "phase_margin_deg = $&phase_margin"
echo "ugf_mhz = $&ugf_mhz"
echo "dc_loop_gain_db = $&dc_db"
.endc
.end
