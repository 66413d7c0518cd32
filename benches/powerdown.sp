* nenbias power-down: supply ramp in power-down, wake, a short pulse, and a power-down with a strobe

.include cells/nenbias.spice
.include benches/vga_load.spice
.include benches/register_pins.spice

* supplies, ramped over 10 us with pd already high
vsupply supply 0 pwl 0 0 10u {vdd}
rsupply supply vdd 2
vload load_src 0 pwl 0 0 10u {vdd}
rload load_src vload 2
vcopy copy_src 0 pwl 0 0 10u {vdd}
rcopy copy_src vcopy 2
vcopy_drain copy_drain_src 0 pwl 0 0 10u {vdd/2}
rcopy_drain copy_drain_src vcopy_drain 2

* controller
* pd follows the supply up and falls at 12 us (wake after the ramp), pulses for 200 ns at 36 us
* (too short for va and vb to discharge), then holds from 60 to 84 us. Word 1 is latched at 11 us
* with pd high, word 2 at 66 us in the middle of the last power-down.
vpd pd_src 0 pwl 0 0 10u {vdd}
+ 12u {vdd} 12.0002u 0
+ 36u 0 36.0002u {vdd} 36.2u {vdd} 36.2002u 0
+ 60u 0 60.0002u {vdd} 84u {vdd} 84.0002u 0
vrst rst_src 0 pwl 0 0 10.5u 0 10.5002u {vdd}
vstrobe strobe_src 0 pwl 0 0
+ 11u 0 11.0002u {vdd} 11.1u {vdd} 11.1002u 0
+ 66u 0 66.0002u {vdd} 66.1u {vdd} 66.1002u 0
vp0 p0_src 0 pwl 0 0 10.8u 0 10.8002u {vdd} 65.8u {vdd} 65.8002u 0
vp1 p1_src 0 pwl 0 0 65.8u 0 65.8002u {vdd}

* controller output impedance
rpd pd_src pd 1k
rrst rst_src rst_n 1k
rstrobe strobe_src strobe 1k
rp0 p0_src phase0 1k
rp1 p1_src phase1 1k
rp2 0 phase2 1k
rp3 0 phase3 1k
cpd pd 0 5f

* phase register
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model phase_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_register.vvp"]
xregister strobe rst_n phase3 phase2 phase1 phase0
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 neg_i neg_q register_pins

* quadrant switch inputs
cneg_i neg_i 0 10f
cneg_q neg_q 0 10f

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 pd nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

* absolute temperature
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

* The run starts from 0 V everywhere, as the supply ramp does.
.control
save i(vsupply) i(vmeas_i) i(vmeas_q) v(tkelvin)
tran 10n 108u 0 20n uic
set wr_vecnames
wrdata powerdown.dat i(vmeas_i) i(vmeas_q)
meas tran tk find v(tkelvin) at=108u

* A failed meas keeps its old value, so every figure starts from one that fails its row.
let fullscale = 10u * tk / 300

* power-down supply, vdd pin and both delivered currents, 21 to 24 us into the last power-down
let total = i(vmeas_i) + i(vmeas_q) - i(vsupply)
let pd_i = 1
let pd_q = 1
let pd_total = 1
meas tran pd_i avg i(vmeas_i) from=81u to=84u
meas tran pd_q avg i(vmeas_q) from=81u to=84u
meas tran pd_total avg total from=81u to=84u
let supply_pd_na = pd_total * 1e9
let delivered_pd_na = (abs(pd_i) + abs(pd_q) + abs(abs(pd_i) - abs(pd_q))) / 2 * 1e9

* sleep: pd rising at 60 us to both currents below 1% of full scale, read before the strobe at 66 us
let larger = (abs(i(vmeas_i)) + abs(i(vmeas_q)) + abs(abs(i(vmeas_i)) - abs(i(vmeas_q)))) / 2
let slept_peak = 1
let slept = 66u
meas tran slept_peak max larger from=65.5u to=65.9u
if slept_peak < 0.01 * fullscale
  let threshold = 0.01 * fullscale
  meas tran slept when larger = $&threshold fall=last from=60u to=65.9u
end
let sleep_us = (slept - 60u) * 1e6

* final values of the three wakes, each over the last 3 us before the next event
let ramp_i = 0
let ramp_q = 0
let pulse_i = 0
let pulse_q = 0
let final_i = 0
let final_q = 0
let final_dev_i = 1
let final_dev_q = 1
meas tran ramp_i avg i(vmeas_i) from=33u to=36u
meas tran ramp_q avg i(vmeas_q) from=33u to=36u
meas tran pulse_i avg i(vmeas_i) from=57u to=60u
meas tran pulse_q avg i(vmeas_q) from=57u to=60u
meas tran final_i avg i(vmeas_i) from=105u to=108u
meas tran final_q avg i(vmeas_q) from=105u to=108u
meas tran final_dev_i pp i(vmeas_i) from=105u to=108u
meas tran final_dev_q pp i(vmeas_q) from=105u to=108u

* awake: word 2 (I 14 units, Q 21 units) with full scale within 0.8 to 1.2 of 10 uA x T/300, flat
let ratio_i = final_i / (14 / 25 * fullscale)
let ratio_q = final_q / (21 / 25 * fullscale)
let awake = 0
if (ratio_i >= 0.8) & (ratio_i <= 1.2) & (ratio_q >= 0.8) & (ratio_q <= 1.2)
  if (final_dev_i <= 0.01 * final_i) & (final_dev_q <= 0.01 * final_q)
    let awake = 1
  end
end

* wake times, the last exit from the 1% band of either current, or the run's length without it
let woke = 108u
if awake
  let dev_i = abs(i(vmeas_i) / final_i - 1)
  let dev_q = abs(i(vmeas_q) / final_q - 1)
  let dev = (dev_i + dev_q + abs(dev_i - dev_q)) / 2
  meas tran woke when dev = 0.01 fall=last from=84u to=108u
end
let wake_us = (woke - 84u) * 1e6

* the two earlier wakes, word 1 (I 21 units, Q 14 units), judged as the last one
let ramp_woke = 36u
let ramp_ratio_i = ramp_i / (21 / 25 * fullscale)
let ramp_ratio_q = ramp_q / (14 / 25 * fullscale)
if (ramp_ratio_i >= 0.8) & (ramp_ratio_i <= 1.2) & (ramp_ratio_q >= 0.8) & (ramp_ratio_q <= 1.2)
  let dev_i = abs(i(vmeas_i) / ramp_i - 1)
  let dev_q = abs(i(vmeas_q) / ramp_q - 1)
  let dev = (dev_i + dev_q + abs(dev_i - dev_q)) / 2
  meas tran ramp_woke when dev = 0.01 fall=last from=12u to=36u
end
let ramp_wake_us = (ramp_woke - 12u) * 1e6

let pulse_woke = 60u
let pulse_ratio_i = pulse_i / (21 / 25 * fullscale)
let pulse_ratio_q = pulse_q / (14 / 25 * fullscale)
if (pulse_ratio_i >= 0.8) & (pulse_ratio_i <= 1.2) & (pulse_ratio_q >= 0.8) & (pulse_ratio_q <= 1.2)
  let dev_i = abs(i(vmeas_i) / pulse_i - 1)
  let dev_q = abs(i(vmeas_q) / pulse_q - 1)
  let dev = (dev_i + dev_q + abs(dev_i - dev_q)) / 2
  meas tran pulse_woke when dev = 0.01 fall=last from=36u to=60u
end
let pulse_wake_us = (pulse_woke - 36.2u) * 1e6

* overshoot of each wake, counted from the edge of pd that starts it
* The switches close as pd falls, so a tail that sat at vss shows here within the first ns.
let overshoot_pct = 100
let over_worst = -1
let peak_i = 1
let peak_q = 1
let starts = vector(3)
let levels_i = vector(3)
let levels_q = vector(3)
let starts[0] = 12u
let starts[1] = 36.2u
let starts[2] = 84u
let levels_i[0] = ramp_i
let levels_i[1] = pulse_i
let levels_i[2] = final_i
let levels_q[0] = ramp_q
let levels_q[1] = pulse_q
let levels_q[2] = final_q
let wake = 0
while wake < 3
  let start = starts[wake]
  let stop = start + 21u
  meas tran peak_i max i(vmeas_i) from=$&start to=$&stop
  meas tran peak_q max i(vmeas_q) from=$&start to=$&stop
  let over_i = peak_i / levels_i[wake] - 1
  let over_q = peak_q / levels_q[wake] - 1
  let over = (over_i + over_q + abs(over_i - over_q)) / 2
  let over_worst = (over + over_worst + abs(over - over_worst)) / 2
  let wake = wake + 1
end
if awake
  let overshoot_pct = over_worst * 100
end

* peak drawn while waking, vdd pin and both outputs together, over the three wakes
let wake_peak = 1
let peak_ramp = 1
let peak_pulse = 1
let peak_final = 1
meas tran peak_ramp max total from=12u to=33u
meas tran peak_pulse max total from=36.2u to=57u
meas tran peak_final max total from=84u to=105u
let wake_peak = (peak_ramp + peak_pulse + abs(peak_ramp - peak_pulse)) / 2
let wake_peak = (wake_peak + peak_final + abs(wake_peak - peak_final)) / 2
let wake_peak_ua = wake_peak * 1e6

* charge drawn from the pins in the first 100 ns of the last wake
let wake_charge = 1
meas tran wake_charge integ total from=84u to=84.1u
let wake_charge_fc = wake_charge * 1e15

echo "supply_pd_na = $&supply_pd_na"
echo "delivered_pd_na = $&delivered_pd_na"
echo "sleep_us = $&sleep_us"
echo "wake_us = $&wake_us"
echo "overshoot_pct = $&overshoot_pct"
echo "awake = $&awake"
echo "ramp_wake_us = $&ramp_wake_us"
echo "pulse_wake_us = $&pulse_wake_us"
echo "wake_charge_fc = $&wake_charge_fc"
echo "wake_peak_ua = $&wake_peak_ua"
.endc
.end
