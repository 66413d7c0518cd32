* nenbias analog top
.subckt nenbias vdd vss iout_i iout_q
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 pd
xopen vdd vss iout_i iout_q
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 pd vbp vbp iref nenbias_open
.ends nenbias

* The top's wiring, with the OTA output and the vbp loads on separate ports. nenbias joins them,
* and the loop bench puts its probe between them. iref is brought out for the reference step bench.
.subckt nenbias_open vdd vss iout_i iout_q
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3 pd ota_out vbp iref

* reference loop
xcore vdd vss vbp va vb ptat_core
xota vdd vss vb va ota_out pdh pdb ota
xstart vdd vss vbp va pdb startup

* array bias and power-down control
xbias vdd vss vbp vbn vcas iref pd pdh pdb array_bias

* segment drivers
xdrv vdd vss pdb seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3 seg_drivers

* unit sinks
xarray vdd vss vsrc pdb vbn vcas iref iout_i iout_q
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3 sink_array

* estimated wire loads of the top
* The drawn array carries its own vbn and vcas wiring (about 0.2 pF each). What stays here is the
* run from array_bias to the array's edge, about 100 um of Metal2.
cw_vbp vbp vss 40f
cw_va va vss 10f
cw_vb vb vss 10f
cw_vbn vbn vss 20f
cw_vcas vcas vss 20f
* pdh and pdb run from array_bias to the OTA and the start-up, and pdb on to the array's footer
cw_pdh pdh vss 20f
cw_pdb pdb vss 40f
.ends nenbias_open
