* sink_array alone: the four level pairs into the VGA loads, written out for all 16 phase words

.include cells/array_bias.spice
.include cells/seg_drivers.spice
.include benches/vga_load.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* core stand-in, 0.8 uA a branch PTAT
* The B source reaches the array only through array_bias's long PMOS copies, so the array sees the
* same source resistance as in the generator.
bptat vbp 0 i = 0.8u * (temper + 273.15) / 300
* diode of the core PMOS size, W 4 um L 8 um
xp_diode vbp vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* wire loads that the top keeps
cw_vbp vbp 0 40f
cw_vbn vbn 0 20f
cw_vcas vcas 0 20f

* static codes, level pairs (I, Q) = (0, 3) (1, 2) (2, 1) (3, 0), 1.5 us each, through the
* segment drivers
* Level 0 is 25 units (segments 1111) and level 3 is 5 units (0001), so segment 0 is always on.
.param tedge=0.2n
vsi0 si0_src 0 {vdd}
vsi1 si1_src 0 pwl 0 {vdd} 4.5u {vdd} {4.5u+tedge} 0
vsi2 si2_src 0 pwl 0 {vdd} 3u {vdd} {3u+tedge} 0
vsi3 si3_src 0 pwl 0 {vdd} 1.5u {vdd} {1.5u+tedge} 0
vsq0 sq0_src 0 {vdd}
vsq1 sq1_src 0 pwl 0 0 1.5u 0 {1.5u+tedge} {vdd}
vsq2 sq2_src 0 pwl 0 0 3u 0 {3u+tedge} {vdd}
vsq3 sq3_src 0 pwl 0 0 4.5u 0 {4.5u+tedge} {vdd}

* register output resistance
rsi0 si0_src seg_i0 200
rsi1 si1_src seg_i1 200
rsi2 si2_src seg_i2 200
rsi3 si3_src seg_i3 200
rsq0 sq0_src seg_q0 200
rsq1 sq1_src seg_q1 200
rsq2 sq2_src seg_q2 200
rsq3 sq3_src seg_q3 200

xbias vdd 0 vbp vbn vcas iref 0 pdh pdb array_bias
xdrv vdd 0 pdb seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3 seg_drivers

xdut vdd 0 vsrc pdb vbn vcas iref iout_i iout_q
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3 sink_array

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

.control
save i(vmeas_i) i(vmeas_q) v(supply)
tran 2n 6u

* a failed meas keeps its old value, so start each from a value the measurement refuses
let supply_v = -1
meas tran supply_v find v(supply) at=0.5u

* Words sharing a level pair get the same currents, and the sign bits come from the word:
* neg_i = k[3] xor k[2], neg_q = k[3].
echo "k i_ua q_ua neg_i neg_q" > array.dat
let k = 0
while k < 16
  let quadrant = floor(k / 4)
  let step = k - 4 * quadrant
  let bit2 = quadrant - 2 * floor(quadrant / 2)
  let bit3 = floor(quadrant / 2)
  let pair = step + bit2 * (3 - 2 * step)
  let from = pair * 1.5u + 1.0u
  let to = pair * 1.5u + 1.45u

  let i_avg = 0
  let q_avg = 0
  meas tran i_avg avg i(vmeas_i) from=$&from to=$&to
  meas tran q_avg avg i(vmeas_q) from=$&from to=$&to
  let i_ua = i_avg * 1e6
  let q_ua = q_avg * 1e6
  let neg_i_v = supply_v * (bit2 + bit3 - 2 * bit2 * bit3)
  let neg_q_v = supply_v * bit3
  echo "$&k $&i_ua $&q_ua $&neg_i_v $&neg_q_v" >> array.dat
  let k = k + 1
end
.endc
.end
