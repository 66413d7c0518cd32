* sink_array in power-down: what the arrays and their footer draw, with array_bias holding vbn and vcas

.include cells/array_bias.spice
.include cells/seg_drivers.spice
.include benches/vga_load.spice

* supplies
vsupply supply 0 {vdd}
rsupply supply vdd 2
vload vload 0 {vdd}
vcopy vcopy 0 {vdd}
vcopy_drain vcopy_drain 0 {vdd/2}

* In power-down vbp is held at vdd, so the core stand-in is the diode alone.
xp_diode vbp vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* wire loads that the top keeps
cw_vbp vbp 0 40f
cw_vbn vbn 0 20f
cw_vcas vcas 0 20f

* pd high through the controller's 1 kOhm, and word 2 (I 14 units, Q 21 units) on the segment
* lines, which the drivers steer to the dump in power-down
vpd pd_src 0 {vdd}
rpd pd_src pd 1k
vseg_on seg_on 0 {vdd}
rsi0 seg_on seg_i0 200
rsi1 seg_on seg_i1 200
rsi2 0 seg_i2 200
rsi3 0 seg_i3 200
rsq0 seg_on seg_q0 200
rsq1 seg_on seg_q1 200
rsq2 seg_on seg_q2 200
rsq3 0 seg_q3 200

xbias vdd 0 vbp vbn vcas iref pd pdh pdb array_bias
xdrv vdd 0 pdb seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3 seg_drivers

* The array's own supply pin is read through a 0 V source, so its dump current counts.
vmeas_vdd vdd array_vdd 0
xdut array_vdd 0 vsrc pdb vbn vcas iref iout_i iout_q
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3 sink_array

* delivered currents
vmeas_i load_i iout_i 0
vmeas_q load_q iout_q 0
xload_i load_i vload vcopy vcopy_drain vga_load
xload_q load_q vload vcopy vcopy_drain vga_load

* Every node is static here, so the figures come from a transient's settled end rather than from
* an operating point that may have fallen back to one.
.control
save i(vmeas_vdd) i(vmeas_i) i(vmeas_q) vsrc vbn vcas pdb
tran 10n 20u 0 20n
let array_total = i(vmeas_vdd) + i(vmeas_i) + i(vmeas_q)
let total = 1
let delivered_i = 1
let delivered_q = 1
let vsrc_level = 1
meas tran total avg array_total from=18u to=20u
meas tran delivered_i avg i(vmeas_i) from=18u to=20u
meas tran delivered_q avg i(vmeas_q) from=18u to=20u
meas tran vsrc_level avg v(vsrc) from=18u to=20u
let array_pd_na = total * 1e9
let array_delivered_i_na = delivered_i * 1e9
let array_delivered_q_na = delivered_q * 1e9
let vsrc_pd_mv = vsrc_level * 1e3
echo "array_pd_na = $&array_pd_na"
echo "array_delivered_i_na = $&array_delivered_i_na"
echo "array_delivered_q_na = $&array_delivered_q_na"
echo "vsrc_pd_mv = $&vsrc_pd_mv"
.endc
.end
