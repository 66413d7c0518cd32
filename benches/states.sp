* nenbias states: all 16 phase words through the register into the VGA loads

.include cells/nenbias.spice
.include benches/vga_load.spice
.include benches/register_pins.spice

.param tfirst=3u tstate=1u tsetup=200n tedge=0.2n

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* controller: phase word k is applied tsetup ahead of the k-th strobe
vrst rst_src 0 pwl 0 {vdd} 1n {vdd} {1n+tedge} 0 100n 0 {100n+tedge} {vdd}
vstrobe strobe_src 0 pulse 0 {vdd} {tfirst} {tedge} {tedge} 100n {tstate}
vp0 p0_src 0 pulse 0 {vdd} {tfirst-tsetup+tstate} {tedge} {tedge} {tstate-tedge} {2*tstate}
vp1 p1_src 0 pulse 0 {vdd} {tfirst-tsetup+2*tstate} {tedge} {tedge} {2*tstate-tedge} {4*tstate}
vp2 p2_src 0 pulse 0 {vdd} {tfirst-tsetup+4*tstate} {tedge} {tedge} {4*tstate-tedge} {8*tstate}
vp3 p3_src 0 pulse 0 {vdd} {tfirst-tsetup+8*tstate} {tedge} {tedge} {8*tstate-tedge} {16*tstate}

* controller output impedance
rrst rst_src rst_n 1k
rstrobe strobe_src strobe 1k
rp0 p0_src phase0 1k
rp1 p1_src phase1 1k
rp2 p2_src phase2 1k
rp3 p3_src phase3 1k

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
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

.control
save i(vsupply) i(vmeas_i) i(vmeas_q) v(neg_i) v(neg_q)
* At slow_cold the operating point is the ramped start-up of the configuration's optran.
tran 2n 19u 0 20n
* tfirst and tstate again, as the control language cannot read .param
let tfirst = 3u
let tstate = 1u
echo "k i_ua q_ua neg_i neg_q idd_ua" > states.dat
let k = 0
while k < 16
  let from = tfirst + k * tstate + 0.7 * tstate
  let to = tfirst + k * tstate + 0.95 * tstate

  * a failed meas keeps its old value, so start each from values the measurement refuses
  let i_avg = 0
  let q_avg = 0
  let neg_i_v = -1
  let neg_q_v = -1
  meas tran i_avg avg i(vmeas_i) from=$&from to=$&to
  meas tran q_avg avg i(vmeas_q) from=$&from to=$&to
  meas tran supply_avg avg i(vsupply) from=$&from to=$&to
  meas tran neg_i_v find v(neg_i) at=$&to
  meas tran neg_q_v find v(neg_q) at=$&to
  let i_ua = i_avg * 1e6
  let q_ua = q_avg * 1e6
  let idd_ua = (i_avg + q_avg - supply_avg) * 1e6
  echo "$&k $&i_ua $&q_ua $&neg_i_v $&neg_q_v $&idd_ua" >> states.dat
  let k = k + 1
end
.endc
.end
