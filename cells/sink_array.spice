* I and Q unit sink arrays with their reference and dummies

* one unit: sink and cascode
.subckt sink_unit top vbn vcas vss
* W 7 um L 6 um near weak inversion (gm/ID 24 at 0.4 uA) saturates in 0.14 V at fast_hot.
* Its 42 um2 keep sigma(I)/I under that of the first cut's W 1 um L 8 um at gm/ID 12.
xsink mid vbn vss vss sg13_lv_nmos w=7u l=6u ng=1
* W 4.5 um L 3 um saturates in 0.14 V at fast_hot. L 3 um holds the compliance shift near 0.6%,
* because in weak inversion the sink's output conductance is 0.5 to 0.7 of I a volt.
xcas top vcas mid vss sg13_lv_nmos w=4.5u l=3u ng=1
.ends sink_unit

.subckt sink_array vdd vss vbn vcas iref iout_i iout_q
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3

* reference, 4 units fed at iref
* The switch replica is always on, so the reference stack has the same drops as an output segment.
* array_bias closes the loop from iref to vbn.
xsw_ref iref vdd tail_ref vss sg13_lv_nmos w=2u l=0.13u ng=1
xref1 tail_ref vbn vcas vss sink_unit
xref2 tail_ref vbn vcas vss sink_unit
xref3 tail_ref vbn vcas vss sink_unit
xref4 tail_ref vbn vcas vss sink_unit

* Every segment has one steering pair of W 2 um L 0.13 um.
* The on switch drops under 10 mV with 9 units at the 0.4 V output, and the off one dumps to vdd.

* I segment 0, 5 units
xon_i0 iout_i on_i0 tail_i0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff_i0 vdd off_i0 tail_i0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xui0_1 tail_i0 vbn vcas vss sink_unit
xui0_2 tail_i0 vbn vcas vss sink_unit
xui0_3 tail_i0 vbn vcas vss sink_unit
xui0_4 tail_i0 vbn vcas vss sink_unit
xui0_5 tail_i0 vbn vcas vss sink_unit

* I segment 1, 9 units
xon_i1 iout_i on_i1 tail_i1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff_i1 vdd off_i1 tail_i1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xui1_1 tail_i1 vbn vcas vss sink_unit
xui1_2 tail_i1 vbn vcas vss sink_unit
xui1_3 tail_i1 vbn vcas vss sink_unit
xui1_4 tail_i1 vbn vcas vss sink_unit
xui1_5 tail_i1 vbn vcas vss sink_unit
xui1_6 tail_i1 vbn vcas vss sink_unit
xui1_7 tail_i1 vbn vcas vss sink_unit
xui1_8 tail_i1 vbn vcas vss sink_unit
xui1_9 tail_i1 vbn vcas vss sink_unit

* I segment 2, 7 units
xon_i2 iout_i on_i2 tail_i2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff_i2 vdd off_i2 tail_i2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xui2_1 tail_i2 vbn vcas vss sink_unit
xui2_2 tail_i2 vbn vcas vss sink_unit
xui2_3 tail_i2 vbn vcas vss sink_unit
xui2_4 tail_i2 vbn vcas vss sink_unit
xui2_5 tail_i2 vbn vcas vss sink_unit
xui2_6 tail_i2 vbn vcas vss sink_unit
xui2_7 tail_i2 vbn vcas vss sink_unit

* I segment 3, 4 units
xon_i3 iout_i on_i3 tail_i3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff_i3 vdd off_i3 tail_i3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xui3_1 tail_i3 vbn vcas vss sink_unit
xui3_2 tail_i3 vbn vcas vss sink_unit
xui3_3 tail_i3 vbn vcas vss sink_unit
xui3_4 tail_i3 vbn vcas vss sink_unit

* Q segment 0, 5 units
xon_q0 iout_q on_q0 tail_q0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff_q0 vdd off_q0 tail_q0 vss sg13_lv_nmos w=2u l=0.13u ng=1
xuq0_1 tail_q0 vbn vcas vss sink_unit
xuq0_2 tail_q0 vbn vcas vss sink_unit
xuq0_3 tail_q0 vbn vcas vss sink_unit
xuq0_4 tail_q0 vbn vcas vss sink_unit
xuq0_5 tail_q0 vbn vcas vss sink_unit

* Q segment 1, 9 units
xon_q1 iout_q on_q1 tail_q1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff_q1 vdd off_q1 tail_q1 vss sg13_lv_nmos w=2u l=0.13u ng=1
xuq1_1 tail_q1 vbn vcas vss sink_unit
xuq1_2 tail_q1 vbn vcas vss sink_unit
xuq1_3 tail_q1 vbn vcas vss sink_unit
xuq1_4 tail_q1 vbn vcas vss sink_unit
xuq1_5 tail_q1 vbn vcas vss sink_unit
xuq1_6 tail_q1 vbn vcas vss sink_unit
xuq1_7 tail_q1 vbn vcas vss sink_unit
xuq1_8 tail_q1 vbn vcas vss sink_unit
xuq1_9 tail_q1 vbn vcas vss sink_unit

* Q segment 2, 7 units
xon_q2 iout_q on_q2 tail_q2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff_q2 vdd off_q2 tail_q2 vss sg13_lv_nmos w=2u l=0.13u ng=1
xuq2_1 tail_q2 vbn vcas vss sink_unit
xuq2_2 tail_q2 vbn vcas vss sink_unit
xuq2_3 tail_q2 vbn vcas vss sink_unit
xuq2_4 tail_q2 vbn vcas vss sink_unit
xuq2_5 tail_q2 vbn vcas vss sink_unit
xuq2_6 tail_q2 vbn vcas vss sink_unit
xuq2_7 tail_q2 vbn vcas vss sink_unit

* Q segment 3, 4 units
xon_q3 iout_q on_q3 tail_q3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xoff_q3 vdd off_q3 tail_q3 vss sg13_lv_nmos w=2u l=0.13u ng=1
xuq3_1 tail_q3 vbn vcas vss sink_unit
xuq3_2 tail_q3 vbn vcas vss sink_unit
xuq3_3 tail_q3 vbn vcas vss sink_unit
xuq3_4 tail_q3 vbn vcas vss sink_unit

* dummies, every port at vss
* Ten off units fill the edge of the 8 x 8 layout grid, and the schematic carries them so that LVS
* matches. Each keeps its own floating mid node, because LVS drops a device whose terminals all sit
* on one net.
xdummy1 vss vss vss vss sink_unit
xdummy2 vss vss vss vss sink_unit
xdummy3 vss vss vss vss sink_unit
xdummy4 vss vss vss vss sink_unit
xdummy5 vss vss vss vss sink_unit
xdummy6 vss vss vss vss sink_unit
xdummy7 vss vss vss vss sink_unit
xdummy8 vss vss vss vss sink_unit
xdummy9 vss vss vss vss sink_unit
xdummy10 vss vss vss vss sink_unit
.ends sink_array
