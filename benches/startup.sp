* nenbias start-up: 10 us supply ramp from zero current, code I=1111 Q=0001

.include cells/nenbias.spice
.include benches/vga_load.spice

.param tramp=10u

* supplies, all ramped from 0 V
vsupply supply 0 pwl 0 0 {tramp} {vdd}
rsupply supply vdd 2
vload load_src 0 pwl 0 0 {tramp} {vdd}
rload load_src vload 2
vcopy copy_src 0 pwl 0 0 {tramp} {vdd}
rcopy copy_src vcopy 2
vcopy_drain copy_drain_src 0 pwl 0 0 {tramp} {vdd/2}
rcopy_drain copy_drain_src vcopy_drain 2

* static code, held through 1k to the ramped supply or to ground
rsi0 supply seg_i0 1k
rsi1 supply seg_i1 1k
rsi2 supply seg_i2 1k
rsi3 supply seg_i3 1k
rsq0 supply seg_q0 1k
rsq1 0 seg_q1 1k
rsq2 0 seg_q2 1k
rsq3 0 seg_q3 1k

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 0 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

* absolute temperature
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

.control
save i(vmeas_i) v(tkelvin)
tran 10n 60u 0 20n uic

meas tran final_i avg i(vmeas_i) from=55u to=60u
meas tran final_dev pp i(vmeas_i) from=55u to=60u
meas tran tk find v(tkelvin) at=60u

* started: the end value within 0.8 to 1.2 of 10 uA x T/300 and flat within 1% over the last 5 us
* A core that never started would also sit at a steady end value. The window is wider than the
* rppd corner spread (about 10%).
let ratio = final_i / (10u * tk / 300)
let started = 0
if (ratio >= 0.8) & (ratio <= 1.2) & (final_dev <= 0.01 * final_i)
  let started = 1
end

* last entry into the 1% band, or the run length for a generator that never started
* A started output begins at zero and ends inside the band, so the crossing exists.
let start_us = 60
if started
  let deviation = abs(i(vmeas_i) / final_i - 1)
  meas tran entered when deviation = 0.01 fall=last
  let start_us = entered * 1e6
end

echo "final_ratio = $&ratio"
echo "started = $&started"
echo "start_us = $&start_us"
.endc
.end
