* nenbias settle: both outputs on the VGA loads across code changes

.include cells/nenbias.spice
.include benches/vga_load.spice
.include benches/register_pins.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* controller
* The words run k = 0 3 1 0 2 3 0 1 3 2 0, a strobe every 1.5 us from 4 us, each word set up
* 200 ns ahead. That covers the changes 0-3, 0-1, 0-2, 1-3 and 2-3, each in both directions.
vrst rst_src 0 pwl 0 {vdd} 1n {vdd} 1.2n 0 100n 0 100.2n {vdd}
vstrobe strobe_src 0 pulse 0 {vdd} 4u 0.2n 0.2n 100n 1.5u
vp0 p0_src 0 pwl 0 0
+ 3800n 0 3800.2n {vdd}
+ 6800n {vdd} 6800.2n 0
+ 9800n 0 9800.2n {vdd}
+ 11300n {vdd} 11300.2n 0
+ 12800n 0 12800.2n {vdd}
+ 15800n {vdd} 15800.2n 0
vp1 p1_src 0 pwl 0 0
+ 3800n 0 3800.2n {vdd}
+ 5300n {vdd} 5300.2n 0
+ 8300n 0 8300.2n {vdd}
+ 11300n {vdd} 11300.2n 0
+ 14300n 0 14300.2n {vdd}
+ 17300n {vdd} 17300.2n 0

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

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

.control
save i(vmeas_i) i(vmeas_q)
tran 1n 19.001u 0 2n
set wr_vecnames
wrdata settle.dat i(vmeas_i) i(vmeas_q)

* t0 and the hold again, as the control language cannot read .param
let t0 = 4u
let hold = 1.5u
let worst = 0
let step = 0
while step < 10
  let start = t0 + step * hold
  let stop = start + hold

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
  echo "step $&step: final i $&fi_ua uA, q $&fq_ua uA, settled in $&took_ns ns"
  let step = step + 1
end

* Times run from the strobe's edge. The RTL register has no gate delay, so its 100 ns budget is added.
let settle_ns = worst * 1e9 + 100
echo "settle_ns = $&settle_ns"
.endc
.end
