* nenbias noise: delivered currents at word 1, 1 Hz to 10 MHz

.include cells/nenbias.spice
.include benches/vga_load.spice

* KLU breaks .noise
.options sparse

* supplies
* vsupply is the input that .noise asks for. Only the output noise is used.
vsupply supply 0 dc {vdd} ac 1
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* static word 1: I 0111 (21 units), Q 0011 (14 units)
xdut vdd 0 iout_i iout_q vdd vdd vdd 0 vdd vdd 0 0 0 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

* unit current per channel
* .noise takes one voltage output at a time, so each meter drives a source scaled to one unit
* (nominal 1/21 and 1/14). v(unit_i, unit_q) is then the difference between I and Q.
hunit_i unit_i 0 vmeas_i {1/21}
hunit_q unit_q 0 vmeas_q {1/14}

.control
* delivered currents at the operating point, carried past the noise plots as shell variables
op
let current_i = i(vmeas_i)
let current_q = i(vmeas_q)
let current_i_ua = current_i * 1e6
let current_q_ua = current_q * 1e6
echo "current_i_ua = $&current_i_ua"
echo "current_q_ua = $&current_q_ua"
set dc_i = $&current_i
set dc_q = $&current_q

* integrated output noise, rms
noise v(unit_i) vsupply dec 20 1 10meg
set total_i = $&onoise_total
noise v(unit_q) vsupply dec 20 1 10meg
set total_q = $&onoise_total
noise v(unit_i, unit_q) vsupply dec 20 1 10meg
set total_between = $&onoise_total

* relative to each channel's own unit current at the operating point
let unit_current_i = $dc_i / 21
let unit_current_q = $dc_q / 14
let noise_i_pct = $total_i / unit_current_i * 100
let noise_q_pct = $total_q / unit_current_q * 100

* The common part is the root of the covariance of dI/I and dQ/Q, taken from the three variances,
* so the nominal scales of the two sources drop out. A negative covariance keeps its sign.
let covariance = ($total_i^2 + $total_q^2 - $total_between^2) / 2 / (unit_current_i * unit_current_q)
let noise_common_pct = sqrt(abs(covariance)) * 100
if covariance < 0
  let noise_common_pct = -noise_common_pct
end
let between = (noise_i_pct / 100)^2 + (noise_q_pct / 100)^2 - 2 * covariance
let noise_between_pct = sqrt(between) * 100

* phase at 33.75 deg, the state of word 1
let phi = 33.75 * pi / 180
let noise_phase_deg = sin(phi) * cos(phi) * sqrt(between) * 180 / pi

echo "noise_i_pct = $&noise_i_pct"
echo "noise_q_pct = $&noise_q_pct"
echo "noise_common_pct = $&noise_common_pct"
echo "noise_between_pct = $&noise_between_pct"
echo "noise_phase_deg = $&noise_phase_deg"
.endc
.end
