* nenbias Verilog-A model: all 16 phase words, full scale at 60 and 0 C, and power-down, into the VGA loads

.include benches/vga_load.spice
.include model_parameters.spice

* codes of words 0 to 15, one a microsecond from t = 0
* The register is left out: its d_cosim coroutine deadlocked in 2 of 33 runs of this light deck.
* The logic bench checks its decode, and the states bench runs it with the transistors.
.include model_codes.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* register output drive and the quadrant switch inputs
rsi0 seg_i0_src seg_i0 200
rsi1 seg_i1_src seg_i1 200
rsi2 seg_i2_src seg_i2 200
rsi3 seg_i3_src seg_i3 200
rsq0 seg_q0_src seg_q0 200
rsq1 seg_q1_src seg_q1 200
rsq2 seg_q2_src seg_q2 200
rsq3 seg_q3_src seg_q3 200
rneg_i neg_i_src neg_i 200
rneg_q neg_q_src neg_q 200
cneg_i neg_i 0 10f
cneg_q neg_q 0 10f

* the model, with the parameters of the transistor run; pd is tied low except in npd
.model nenbias_fit nenbias_model iunit={iunit} slope={slope} rout={rout} vref={vref}
+ err_i0={err_i0} err_i1={err_i1} err_i2={err_i2} err_i3={err_i3}
+ err_q0={err_q0} err_q1={err_q1} err_q2={err_q2} err_q3={err_q3}
nmodel vdd 0 iout_i iout_q seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ neg_i neg_q 0 vec_i vec_q nenbias_fit

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

* a second instance at full scale on both channels, for the temperature points
nfull vdd 0 full_i full_q vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 0 full_vec_i full_vec_q nenbias_fit
vmeas_full_i load_full_i full_i 0
vmeas_full_q load_full_q full_q 0
xload_full_i load_full_i vload vcopy vcopy_drain vga_load
xload_full_q load_full_q vload vcopy vcopy_drain vga_load

* a third instance at full scale on both channels with pd high: both delivered currents off
npd vdd 0 pd_i pd_q vdd vdd vdd vdd vdd vdd vdd vdd
+ 0 0 vdd pd_vec_i pd_vec_q nenbias_fit
vmeas_pd_i load_pd_i pd_i 0
vmeas_pd_q load_pd_q pd_q 0
xload_pd_i load_pd_i vload vcopy vcopy_drain vga_load
xload_pd_q load_pd_q vload vcopy vcopy_drain vga_load

.control
save i(vmeas_i) i(vmeas_q) v(vec_i) v(vec_q) v(supply) i(vmeas_full_i) i(vmeas_full_q) v(full_i) v(full_q)
save i(vmeas_pd_i) i(vmeas_pd_q) v(pd_i) v(pd_q)
tran 2n 16u
let supply_v = 0
meas tran supply_v find v(supply) at=0.5u

* The sign bits are read from the signed vector outputs, so the model's own sign decides.
echo "k i_ua q_ua neg_i neg_q" > model.dat
let k = 0
while k < 16
  let from = k * 1u + 0.6u
  let to = k * 1u + 0.95u
  let i_avg = 0
  let q_avg = 0
  let vec_i_avg = 0
  let vec_q_avg = 0
  meas tran i_avg avg i(vmeas_i) from=$&from to=$&to
  meas tran q_avg avg i(vmeas_q) from=$&from to=$&to
  meas tran vec_i_avg avg v(vec_i) from=$&from to=$&to
  meas tran vec_q_avg avg v(vec_q) from=$&from to=$&to
  let i_ua = i_avg * 1e6
  let q_ua = q_avg * 1e6
  let neg_i_v = 0
  let neg_q_v = 0
  if vec_i_avg < 0
    let neg_i_v = supply_v
  end
  if vec_q_avg < 0
    let neg_q_v = supply_v
  end
  echo "$&k $&i_ua $&q_ua $&neg_i_v $&neg_q_v" >> model.dat
  let k = k + 1
end

* power-down: the full-scale instance with pd high, over the 16 words after the first settles
* The start values (-1 uA and -1 V) mark a point that was never measured.
echo "i_ua q_ua v_i v_q" > model_powerdown.dat
let pd_i_avg = -1e-6
let pd_q_avg = -1e-6
let pd_vi_avg = -1
let pd_vq_avg = -1
meas tran pd_i_avg avg i(vmeas_pd_i) from=0.6u to=15.95u
meas tran pd_q_avg avg i(vmeas_pd_q) from=0.6u to=15.95u
meas tran pd_vi_avg avg v(pd_i) from=0.6u to=15.95u
meas tran pd_vq_avg avg v(pd_q) from=0.6u to=15.95u
let pd_i_ua = pd_i_avg * 1e6
let pd_q_ua = pd_q_avg * 1e6
echo "$&pd_i_ua $&pd_q_ua $&pd_vi_avg $&pd_vq_avg" >> model_powerdown.dat

* full scale at 60 and 0 C
dc temp 60 0 -60
echo "temp_k i_ua q_ua v_i v_q" > model_temperature.dat
foreach celsius 60 0
  let i_t = 0
  let q_t = 0
  let vi_t = -1
  let vq_t = -1
  meas dc i_t find i(vmeas_full_i) at=$celsius
  meas dc q_t find i(vmeas_full_q) at=$celsius
  meas dc vi_t find v(full_i) at=$celsius
  meas dc vq_t find v(full_q) at=$celsius
  let kelvin = $celsius + 273.15
  let i_ua = i_t * 1e6
  let q_ua = q_t * 1e6
  echo "$&kelvin $&i_ua $&q_ua $&vi_t $&vq_t" >> model_temperature.dat
end
.endc
.end
