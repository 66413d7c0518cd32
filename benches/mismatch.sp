* nenbias mismatch: the four level pairs of the first quadrant, one sample a run

.include cells/nenbias.spice
.include benches/vga_load.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* static codes of words 0 to 3, 1.5 us each
vsi0 si0_src 0 {vdd}
vsi1 si1_src 0 pwl 0 {vdd} 4.5u {vdd} 4.5002u 0
vsi2 si2_src 0 pwl 0 {vdd} 3u {vdd} 3.0002u 0
vsi3 si3_src 0 pwl 0 {vdd} 1.5u {vdd} 1.5002u 0
vsq0 sq0_src 0 {vdd}
vsq1 sq1_src 0 pwl 0 0 1.5u 0 1.5002u {vdd}
vsq2 sq2_src 0 pwl 0 0 3u 0 3.0002u {vdd}
vsq3 sq3_src 0 pwl 0 0 4.5u 0 4.5002u {vdd}
rsi0 si0_src seg_i0 1k
rsi1 si1_src seg_i1 1k
rsi2 si2_src seg_i2 1k
rsi3 si3_src seg_i3 1k
rsq0 sq0_src seg_q0 1k
rsq1 sq1_src seg_q1 1k
rsq2 sq2_src seg_q2 1k
rsq3 sq3_src seg_q3 1k

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 0 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

.control
save i(vmeas_i) i(vmeas_q)
* At slow_cold the operating point is the ramped start-up of the configuration's optran.
tran 2n 6u 0 20n
echo "k i_ua q_ua neg_i neg_q" > mismatch.dat
let k = 0
while k < 4
  let from = k * 1.5u + 1.0u
  let to = k * 1.5u + 1.45u

  * a failed meas keeps its old value, so start each from a value the measurement refuses
  let i_avg = 0
  let q_avg = 0
  meas tran i_avg avg i(vmeas_i) from=$&from to=$&to
  meas tran q_avg avg i(vmeas_q) from=$&from to=$&to
  let i_ua = i_avg * 1e6
  let q_ua = q_avg * 1e6
  echo "$&k $&i_ua $&q_ua 0 0" >> mismatch.dat
  let k = k + 1
end
.endc
.end
