* nenbias model bench, transistors: fit with the outputs held, judged cases into the VGA loads

.include cells/nenbias.spice
.include benches/vga_load.spice

.param tw=3.3u tedge=0.2n vhold=0.65

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* codes, one window of tw each
* window  0    1    2    3    4    5    6    7
* I       L0   L1   L2   L3   L3   L2   L1   L0
* Q       L3   L2   L1   L0   L0   L1   L2   L3
* outputs held     held held held load load load load
* Level 0 is 1111 and level 3 is 0001, so segment 0 stays on. The DC values put both channels at
* level 0 for the temperature and hold sweeps.
vsi0 si0_src 0 {vdd}
vsi1 si1_src 0 dc {vdd} pwl 0 {vdd} {3*tw} {vdd} {3*tw+tedge} 0 {5*tw} 0 {5*tw+tedge} {vdd}
vsi2 si2_src 0 dc {vdd} pwl 0 {vdd} {2*tw} {vdd} {2*tw+tedge} 0 {6*tw} 0 {6*tw+tedge} {vdd}
vsi3 si3_src 0 dc {vdd} pwl 0 {vdd} {tw} {vdd} {tw+tedge} 0 {7*tw} 0 {7*tw+tedge} {vdd}
vsq0 sq0_src 0 {vdd}
vsq1 sq1_src 0 dc {vdd} pwl 0 0 {tw} 0 {tw+tedge} {vdd} {7*tw} {vdd} {7*tw+tedge} 0
vsq2 sq2_src 0 dc {vdd} pwl 0 0 {2*tw} 0 {2*tw+tedge} {vdd} {6*tw} {vdd} {6*tw+tedge} 0
vsq3 sq3_src 0 dc {vdd} pwl 0 0 {3*tw} 0 {3*tw+tedge} {vdd} {5*tw} {vdd} {5*tw+tedge} 0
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

* output hold
* The switches close onto vhold for the fit and open onto the VGA loads for the judged cases. The
* held outputs still feed the loads, whose current comes from vhold and is not measured.
vhold hold 0 {vhold}
vhold_on hold_on 0 dc 1 pwl 0 1 {4*tw} 1 {4*tw+tedge} 0
shold_i load_i hold hold_on 0 hold_switch
shold_q load_q hold hold_on 0 hold_switch
.model hold_switch sw vt=0.5 vh=0 ron=1 roff=1e12

* absolute temperature
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

.control
save i(vmeas_i) i(vmeas_q) v(iout_i) v(iout_q) v(tkelvin)

* A failed meas keeps its old value, so each starts from a value the fit refuses.
* The DC sweeps go first, because a sweep started from the transient's last solution
* settled on a loop current of a third of full scale at typical. As in the tempco bench, each
* temperature sweep runs down from 85 C at reltol 1e-6. The judged sweep is the first analysis:
* started from the held sweeps' last solution (-40 C, outputs held) it settled 2.5% low at
* slow_cold, with va and vb equal and a few nA in the npn substrate nodes, while a sweep that
* starts the deck finds the loop's own state. With the extracted core, the model command loads
* the settled start-up's node voltages as .nodeset, so each sweep's first point, solved afresh,
* lands on the running loop.
option reltol=1e-6

* judged: full scale into the VGA loads at 60 and 0 C, which the fit never sees
alter vhold_on dc = 0
dc temp 85 0 -1
echo "temp_k i_ua q_ua v_i v_q" > judged_temperature.dat
foreach celsius 60 0
  let i_j = 0
  let q_j = 0
  let vi_j = -1
  let vq_j = -1
  meas dc i_j find i(vmeas_i) at=$celsius
  meas dc q_j find i(vmeas_q) at=$celsius
  meas dc vi_j find v(iout_i) at=$celsius
  meas dc vq_j find v(iout_q) at=$celsius
  let kelvin = $celsius + 273.15
  let i_ua = i_j * 1e6
  let q_ua = q_j * 1e6
  echo "$&kelvin $&i_ua $&q_ua $&vi_j $&vq_j" >> judged_temperature.dat
end

* fit: full scale at the held voltage, -40, 27 and 85 C
alter vhold_on dc = 1
dc temp 85 -40 -1
echo "temp_k i_ua q_ua v_i v_q" > fit_temperature.dat
foreach celsius 85 27 -40
  let i_t = 0
  let q_t = 0
  let vi_t = -1
  let vq_t = -1
  meas dc i_t find i(vmeas_i) at=$celsius
  meas dc q_t find i(vmeas_q) at=$celsius
  meas dc vi_t find v(iout_i) at=$celsius
  meas dc vq_t find v(iout_q) at=$celsius
  let kelvin = $celsius + 273.15
  let i_ua = i_t * 1e6
  let q_ua = q_t * 1e6
  echo "$&kelvin $&i_ua $&q_ua $&vi_t $&vq_t" >> fit_temperature.dat
end

* fit: full scale at three held voltages, at the corner's temperature, for the output resistance
* Each voltage is a sweep of its own, whose single point is solved afresh from the settled start-up.
* In one sweep from 0.5 to 0.8 V, Newton failed at every step at slow_cold with the extracted core,
* and ngspice's transient fallback ran the codes' waveforms.
echo "hold_v temp_k i_ua q_ua v_i v_q" > fit_hold.dat
foreach volts 0.5 0.65 0.8
  dc vhold $volts $volts 0.1
  let i_ua = i(vmeas_i) * 1e6
  let q_ua = i(vmeas_q) * 1e6
  let vi_h = v(iout_i)
  let vq_h = v(iout_q)
  let kelvin_h = v(tkelvin)
  echo "$volts $&kelvin_h $&i_ua $&q_ua $&vi_h $&vq_h" >> fit_hold.dat
end

* level pairs, held (windows 0 to 3) and into the loads (4 to 7), each read from 3 us after its
* change, once vbn and vcas have settled. tw again, as the control language cannot read .param.
option reltol=1e-4
alter vhold_on dc = 1
tran 2n 26.4u 0 20n
let tw = 3.3u
echo "window i_ua q_ua v_i v_q" > windows.dat
let window = 0
while window < 8
  let from = window * tw + 3u
  let to = (window + 1) * tw
  let i_avg = 0
  let q_avg = 0
  let vi_avg = -1
  let vq_avg = -1
  meas tran i_avg avg i(vmeas_i) from=$&from to=$&to
  meas tran q_avg avg i(vmeas_q) from=$&from to=$&to
  meas tran vi_avg avg v(iout_i) from=$&from to=$&to
  meas tran vq_avg avg v(iout_q) from=$&from to=$&to
  let i_ua = i_avg * 1e6
  let q_ua = q_avg * 1e6
  echo "$&window $&i_ua $&q_ua $&vi_avg $&vq_avg" >> windows.dat
  let window = window + 1
end
.endc
.end
