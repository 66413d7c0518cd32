* nenbias settle: both outputs on the VGA loads across code changes

.include cells/nenbias.spice
.include benches/vga_load.spice
.include benches/register_pins.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy_i vcopy_i 0 {vdd}
vcopy_q vcopy_q 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* controller
* The words run k = 0 3 2 1 0 2 3 1 2 0 1 3 0, a strobe every 1.5 us from 4 us, each word set up
* 200 ns ahead. That is every change among words 0 to 3 in both directions, once each.
vrst rst_src 0 pwl 0 {vdd} 1n {vdd} 1.2n 0 100n 0 100.2n {vdd}
vstrobe strobe_src 0 pulse 0 {vdd} 4u 0.2n 0.2n 100n 1.5u
vp0 p0_src 0 pwl 0 0
+ 3800n 0 3800.2n {vdd}
+ 5300n {vdd} 5300.2n 0
+ 6800n 0 6800.2n {vdd}
+ 8300n {vdd} 8300.2n 0
+ 11300n 0 11300.2n {vdd}
+ 14300n {vdd} 14300.2n 0
+ 17300n 0 17300.2n {vdd}
+ 20300n {vdd} 20300.2n 0
vp1 p1_src 0 pwl 0 0
+ 3800n 0 3800.2n {vdd}
+ 6800n {vdd} 6800.2n 0
+ 9800n 0 9800.2n {vdd}
+ 12800n {vdd} 12800.2n 0
+ 14300n 0 14300.2n {vdd}
+ 15800n {vdd} 15800.2n 0
+ 18800n 0 18800.2n {vdd}
+ 20300n {vdd} 20300.2n 0

* controller output impedance
rrst rst_src rst_n 1k
rstrobe strobe_src strobe 1k
rp0 p0_src phase0 1k
rp1 p1_src phase1 1k
rp2 0 phase2 1k
rp3 0 phase3 1k

* phase register
.model to_logic adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=10p fall_delay=10p
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=0.2n t_fall=0.2n
.model phase_register d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/phase_register.vvp"]
xregister strobe rst_n phase3 phase2 phase1 phase0
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 neg_i neg_q register_pins

* quadrant switch inputs
cneg_i neg_i 0 10f
cneg_q neg_q 0 10f

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 0 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy_i vcopy_drain vga_load
xload_q load_q vload vcopy_q vcopy_drain vga_load

.control
save i(vmeas_i) i(vmeas_q) i(vcopy_i) i(vcopy_q)
* At slow_cold the operating point is the ramped start-up of the configuration's optran.
tran 1n 22.001u 0 2n
set wr_vecnames
wrdata settle.dat i(vmeas_i) i(vmeas_q) i(vcopy_i) i(vcopy_q)

* t0, the hold and the words again, as the control language cannot read .param
let t0 = 4u
let hold = 1.5u
compose words values 0 3 2 1 0 2 3 1 2 0 1 3 0

* VGA copy currents, positive into the copy
let copy_i = -i(vcopy_i)
let copy_q = -i(vcopy_q)

let worst = 0
let charge_worst = 0
let peak_worst = 0
let copy_worst = 0
let copy_time_worst = 0
let step = 0
while step < 12
  let start = t0 + step * hold
  let stop = start + hold
  let early = start + 50n
  let from_word = words[step]
  let to_word = words[step + 1]

  * a failed meas keeps its old value, so every measure starts from a value that reads as unsettled
  let final_i = 0
  let final_q = 0
  meas tran final_i find i(vmeas_i) at=$&stop
  meas tran final_q find i(vmeas_q) at=$&stop

  * last entry into the 1% band, as a falling zero crossing of the error
  let err_i = abs(i(vmeas_i) - final_i) - 0.01 * abs(final_i)
  let err_q = abs(i(vmeas_q) - final_q) - 0.01 * abs(final_q)
  let in_i = 1
  let in_q = 1
  meas tran in_i when err_i=0 fall=last from=$&start to=$&stop
  meas tran in_q when err_q=0 fall=last from=$&start to=$&stop
  let took = max(in_i, in_q) - start
  let worst = max(worst, took)
  let took_ns = took * 1e9
  let fi_ua = final_i * 1e6
  let fq_ua = final_q * 1e6
  echo "step $&step, word $&from_word to $&to_word: final i $&fi_ua uA, q $&fq_ua uA, settled in $&took_ns ns"

  * excursions beyond the span between the old and new settled values
  foreach channel i q
    let pin = i(vmeas_$channel)
    let copy = copy_$channel
    let pin_old = 0
    let pin_new = 0
    let copy_old = 0
    let copy_new = 0
    meas tran pin_old find pin at=$&start
    meas tran pin_new find pin at=$&stop
    meas tran copy_old find copy at=$&start
    meas tran copy_new find copy at=$&stop
    let pin_above = (pin - max(pin_old, pin_new)) * (pin gt max(pin_old, pin_new))
    let pin_below = (min(pin_old, pin_new) - pin) * (pin lt min(pin_old, pin_new))
    let copy_above = (copy - max(copy_old, copy_new)) * (copy gt max(copy_old, copy_new))
    let copy_below = (min(copy_old, copy_new) - copy) * (copy lt min(copy_old, copy_new))

    * The charge is integrated over the first 50 ns only. Later the Q current creeps past its final
    * value by a few nA, which over the hold adds up to 2 fC that is not feedthrough.
    let pin_outside = pin_above + pin_below
    let charge = 1
    meas tran charge integ pin_outside from=$&start to=$&early
    let charge_fc = charge * 1e15

    * largest excursion, signed, below the span negative
    let above_max = 1
    let below_max = 1
    meas tran above_max max pin_above from=$&start to=$&stop
    meas tran below_max max pin_below from=$&start to=$&stop
    let peak_ua = above_max * 1e6
    if below_max > above_max
      let peak_ua = -below_max * 1e6
    end

    * the copy, in percent of its final value, and its time more than 1% outside the span
    let above_max = 1
    let below_max = 1
    meas tran above_max max copy_above from=$&start to=$&stop
    meas tran below_max max copy_below from=$&start to=$&stop
    let copy_pct = above_max / abs(copy_new) * 100
    if below_max > above_max
      let copy_pct = -below_max / abs(copy_new) * 100
    end
    let copy_ns = 0
    if abs(copy_pct) > 1
      let copy_outside = copy_above + copy_below - 0.01 * abs(copy_new)
      let copy_leaves = start
      let copy_returns = stop
      meas tran copy_leaves when copy_outside=0 rise=1 from=$&start to=$&stop
      meas tran copy_returns when copy_outside=0 fall=last from=$&start to=$&stop
      let copy_ns = (copy_returns - copy_leaves) * 1e9
    end
    echo "step $&step, word $&from_word to $&to_word, $channel: feedthrough $&charge_fc fC, peak $&peak_ua uA, copy $&copy_pct % for $&copy_ns ns"

    let charge_worst = max(charge_worst, charge_fc)
    let peak_worst = max(peak_worst, abs(peak_ua))
    let copy_worst = max(copy_worst, abs(copy_pct))
    let copy_time_worst = max(copy_time_worst, copy_ns)
  end
  let step = step + 1
end

* Times run from the strobe's edge. The RTL register has no gate delay, so its 100 ns budget is added.
let settle_ns = worst * 1e9 + 100
echo "settle_ns = $&settle_ns"

* worst over the changes and both channels
echo "glitch_charge_fc = $&charge_worst"
echo "glitch_peak_ua = $&peak_worst"
echo "copy_excursion_pct = $&copy_worst"
echo "copy_excursion_ns = $&copy_time_worst"
.endc
.end
