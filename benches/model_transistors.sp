* nenbias model parameters: full scale over temperature, output step and level pairs, one instance

.include cells/nenbias.spice
.include benches/vga_load.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* load supply, stepped down by vshift to move both outputs
vload vload_top 0 {vdd}
vshift vload_top vload 0

* codes, one window a microsecond
* window  0    1    2    3    4
* I       L0   L0   L1   L2   L3
* Q       L0   L3   L2   L1   L0
* Level 0 is 1111 and level 3 is 0001, so segment 0 stays on. At t = 0 every segment is on,
* which the DC sweeps use.
.param tedge=0.2n
vsi0 si0_src 0 {vdd}
vsi1 si1_src 0 pwl 0 {vdd} 4u {vdd} {4u+tedge} 0
vsi2 si2_src 0 pwl 0 {vdd} 3u {vdd} {3u+tedge} 0
vsi3 si3_src 0 pwl 0 {vdd} 2u {vdd} {2u+tedge} 0
vsq0 sq0_src 0 {vdd}
vsq1 sq1_src 0 pwl 0 {vdd} 1u {vdd} {1u+tedge} 0 2u 0 {2u+tedge} {vdd}
vsq2 sq2_src 0 pwl 0 {vdd} 1u {vdd} {1u+tedge} 0 3u 0 {3u+tedge} {vdd}
vsq3 sq3_src 0 pwl 0 {vdd} 1u {vdd} {1u+tedge} 0 4u 0 {4u+tedge} {vdd}
rsi0 si0_src seg_i0 1k
rsi1 si1_src seg_i1 1k
rsi2 si2_src seg_i2 1k
rsi3 si3_src seg_i3 1k
rsq0 sq0_src seg_q0 1k
rsq1 sq1_src seg_q1 1k
rsq2 sq2_src seg_q2 1k
rsq3 sq3_src seg_q3 1k

xdut vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 nenbias

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

* absolute temperature
btemp tkelvin 0 v = temper + 273.15
rtemp tkelvin 0 1meg

.control
save i(vmeas_i) i(vmeas_q) v(iout_i) v(iout_q) v(tkelvin)

* A failed meas keeps its old value, so each starts from a value the fit refuses.
* The DC sweeps go first, because a sweep started from the transient's last solution
* settled on a loop current of a third of full scale at typical.

* full scale over temperature, every segment on
* As in the tempco bench, the sweep runs down from 85 C at reltol 1e-6.
option reltol=1e-6
dc temp 85 -40 -1
echo "temp_k i_ua q_ua v_i v_q" > temperature.dat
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
  echo "$&kelvin $&i_ua $&q_ua $&vi_t $&vq_t" >> temperature.dat
end

* both outputs stepped down 0.2 V at the corner's temperature, for the output resistance
dc vshift 0 0.2 0.2
echo "shift_v temp_k i_ua q_ua v_i v_q" > shift.dat
foreach shift 0 0.2
  let i_s = 0
  let q_s = 0
  let vi_s = -1
  let vq_s = -1
  let kelvin_s = 0
  meas dc i_s find i(vmeas_i) at=$shift
  meas dc q_s find i(vmeas_q) at=$shift
  meas dc vi_s find v(iout_i) at=$shift
  meas dc vq_s find v(iout_q) at=$shift
  meas dc kelvin_s find v(tkelvin) at=$shift
  let i_ua = i_s * 1e6
  let q_ua = q_s * 1e6
  echo "$shift $&kelvin_s $&i_ua $&q_ua $&vi_s $&vq_s" >> shift.dat
end

* level pairs, at the bench's usual tolerance
option reltol=1e-4
tran 2n 5u
echo "window i_ua q_ua v_i v_q" > windows.dat
let window = 0
while window < 5
  let from = window * 1u + 0.6u
  let to = window * 1u + 0.95u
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
