* nenbias reference loop: a step of the reference current at iref, up and back down

.include cells/nenbias.spice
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

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ 0 vbp vbp iref nenbias_open

* reference step
* 16 nA is 1% of the 1.6 uA feed at typical. The step is fixed, so the delivered step is about
* 25/4 of it at every corner, and both figures are taken relative to the measured step.
istep 0 iref pulse 0 16n 5u 10n 10n 10u 30u

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

.control
save i(vmeas_i)

* The settling band is 1% of a step of about 100 nA, so 1 nA, which reltol 1e-4 on 10 uA
* would blur.
option reltol=1e-6
* At slow_cold the operating point is the ramped start-up of the configuration's optran.
tran 5n 25u 0 10n
let current = i(vmeas_i)

* up at 5 us, down at 15 us, each read against the mean of its last microsecond
let before = 0
let high = 0
let low = 0
meas tran before avg current from=4u to=5u
meas tran high avg current from=14u to=15u
meas tran low avg current from=24u to=25u
let step_na = (high - before) * 1e9

* A dead or frozen loop moves the output by far less than the injected step. Its figures then
* read as a full overshoot and a settling time of the whole window.
let overshoot_pct = 100
let settle_us = 10
if (step_na > 50) & (step_na < 200)
  let peak = 0
  let trough = 0
  meas tran peak max current from=5u to=15u
  meas tran trough min current from=15u to=25u
  let over_up = (peak - high) / (high - before) * 100
  let over_down = (low - trough) / (high - low) * 100
  let overshoot_pct = (over_up + over_down + abs(over_up - over_down)) / 2

  * last exit from the band of 1% of the step around each final value
  let band = 0.01 * (high - before)
  let error_up = abs(current - high) - band
  let error_down = abs(current - low) - band
  * a failed meas keeps its old value, so both start at the end of their window
  let left_up = 15u
  let left_down = 25u
  meas tran left_up when error_up=0 fall=last from=5u to=15u
  meas tran left_down when error_down=0 fall=last from=15u to=25u
  let took_up = (left_up - 5u) * 1e6
  let took_down = (left_down - 15u) * 1e6
  let settle_us = (took_up + took_down + abs(took_up - took_down)) / 2
  echo "up: overshoot $&over_up %, settled in $&took_up us; down: overshoot $&over_down %, settled in $&took_down us"
end

echo "step_na = $&step_na"
echo "overshoot_pct = $&overshoot_pct"
echo "settle_us = $&settle_us"
.endc
.end
