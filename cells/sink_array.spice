* I and Q unit sink arrays with their reference and dummies

* one unit: sink and cascode
.subckt sink_unit top vbn vcas vsrc vss
* W 7 um L 6 um near weak inversion (gm/ID 24 at 0.4 uA) saturates in 0.14 V at fast_hot.
* Its 42 um2 keep sigma(I)/I under that of the first cut's W 1 um L 8 um at gm/ID 12.
xsink mid vbn vsrc vss sg13_lv_nmos w=7u l=6u ng=1
* W 4.5 um L 3 um saturates in 0.14 V at fast_hot. L 3 um holds the compliance shift near 0.6%,
* because in weak inversion the sink's output conductance is 0.5 to 0.7 of I a volt.
xcas top vcas mid vss sg13_lv_nmos w=4.5u l=3u ng=1
.ends sink_unit

* a dummy stub of the ring: the unit's sink and cascode lengths at W 1 um
.subckt dummy_stub top vbn vcas vss
xsink mid vbn vss vss sg13_lv_nmos w=1u l=6u ng=1
xcas top vcas mid vss sg13_lv_nmos w=1u l=3u ng=1
.ends dummy_stub

.subckt sink_array vdd vss vsrc pdb vbn vcas iref iout_i iout_q
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3

* footer
* Every unit source, the reference's too, sits on vsrc, and pdb opens the footer in power-down.
* The footer carries the whole array's current in every state, so its drop is common to the
* reference and the units and leaves every ratio alone.
* W 6 um drops 3.0 mV at fast_hot (28 uA) and 3.8 mV at ff and 1.08 V, under the 5 mV budget.
* Open at fast_hot 85 C it leaks about 4 nA, and that leak sets what the stacks draw in
* power-down, so it is no wider. L stays 0.13 um, because in the kit's models a longer device
* leaks more at the same width (L 0.5 um: 72 nA against 7.7 nA for W 10 um) and conducts less.
xfoot vsrc pdb vss vss sg13_lv_nmos w=6u l=0.13u ng=2

* reference, 4 units fed at iref
* The switch replica is on whenever the array runs, so the reference stack has the same drops as
* an output segment. array_bias closes the loop from iref to vbn.
* Its gate is pdb, not vdd, so that in power-down the reference stacks cannot leak backwards from
* vsrc into iref, which sits below vsrc there (5 nA at fast_hot 85 C with the gate at vdd).
xsw_ref iref pdb tail_ref vss sg13_lv_nmos w=3u l=0.13u ng=1
xref1 tail_ref vbn vcas vsrc vss sink_unit
xref2 tail_ref vbn vcas vsrc vss sink_unit
xref3 tail_ref vbn vcas vsrc vss sink_unit
xref4 tail_ref vbn vcas vsrc vss sink_unit

* Every segment has one steering pair of W 3 um L 0.13 um.
* The on switch drops under 7 mV with 9 units at the 0.4 V output at ss and 1.08 V, and the off
* one dumps to vdd. W 2 um dropped 11 mV there and took it from the cascode's margin.

* I segment 0, 5 units
xon_i0 iout_i on_i0 tail_i0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xoff_i0 vdd off_i0 tail_i0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xui0_1 tail_i0 vbn vcas vsrc vss sink_unit
xui0_2 tail_i0 vbn vcas vsrc vss sink_unit
xui0_3 tail_i0 vbn vcas vsrc vss sink_unit
xui0_4 tail_i0 vbn vcas vsrc vss sink_unit
xui0_5 tail_i0 vbn vcas vsrc vss sink_unit

* I segment 1, 9 units
xon_i1 iout_i on_i1 tail_i1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xoff_i1 vdd off_i1 tail_i1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xui1_1 tail_i1 vbn vcas vsrc vss sink_unit
xui1_2 tail_i1 vbn vcas vsrc vss sink_unit
xui1_3 tail_i1 vbn vcas vsrc vss sink_unit
xui1_4 tail_i1 vbn vcas vsrc vss sink_unit
xui1_5 tail_i1 vbn vcas vsrc vss sink_unit
xui1_6 tail_i1 vbn vcas vsrc vss sink_unit
xui1_7 tail_i1 vbn vcas vsrc vss sink_unit
xui1_8 tail_i1 vbn vcas vsrc vss sink_unit
xui1_9 tail_i1 vbn vcas vsrc vss sink_unit

* I segment 2, 7 units
xon_i2 iout_i on_i2 tail_i2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xoff_i2 vdd off_i2 tail_i2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xui2_1 tail_i2 vbn vcas vsrc vss sink_unit
xui2_2 tail_i2 vbn vcas vsrc vss sink_unit
xui2_3 tail_i2 vbn vcas vsrc vss sink_unit
xui2_4 tail_i2 vbn vcas vsrc vss sink_unit
xui2_5 tail_i2 vbn vcas vsrc vss sink_unit
xui2_6 tail_i2 vbn vcas vsrc vss sink_unit
xui2_7 tail_i2 vbn vcas vsrc vss sink_unit

* I segment 3, 4 units
xon_i3 iout_i on_i3 tail_i3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xoff_i3 vdd off_i3 tail_i3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xui3_1 tail_i3 vbn vcas vsrc vss sink_unit
xui3_2 tail_i3 vbn vcas vsrc vss sink_unit
xui3_3 tail_i3 vbn vcas vsrc vss sink_unit
xui3_4 tail_i3 vbn vcas vsrc vss sink_unit

* Q segment 0, 5 units
xon_q0 iout_q on_q0 tail_q0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xoff_q0 vdd off_q0 tail_q0 vss sg13_lv_nmos w=3u l=0.13u ng=1
xuq0_1 tail_q0 vbn vcas vsrc vss sink_unit
xuq0_2 tail_q0 vbn vcas vsrc vss sink_unit
xuq0_3 tail_q0 vbn vcas vsrc vss sink_unit
xuq0_4 tail_q0 vbn vcas vsrc vss sink_unit
xuq0_5 tail_q0 vbn vcas vsrc vss sink_unit

* Q segment 1, 9 units
xon_q1 iout_q on_q1 tail_q1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xoff_q1 vdd off_q1 tail_q1 vss sg13_lv_nmos w=3u l=0.13u ng=1
xuq1_1 tail_q1 vbn vcas vsrc vss sink_unit
xuq1_2 tail_q1 vbn vcas vsrc vss sink_unit
xuq1_3 tail_q1 vbn vcas vsrc vss sink_unit
xuq1_4 tail_q1 vbn vcas vsrc vss sink_unit
xuq1_5 tail_q1 vbn vcas vsrc vss sink_unit
xuq1_6 tail_q1 vbn vcas vsrc vss sink_unit
xuq1_7 tail_q1 vbn vcas vsrc vss sink_unit
xuq1_8 tail_q1 vbn vcas vsrc vss sink_unit
xuq1_9 tail_q1 vbn vcas vsrc vss sink_unit

* Q segment 2, 7 units
xon_q2 iout_q on_q2 tail_q2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xoff_q2 vdd off_q2 tail_q2 vss sg13_lv_nmos w=3u l=0.13u ng=1
xuq2_1 tail_q2 vbn vcas vsrc vss sink_unit
xuq2_2 tail_q2 vbn vcas vsrc vss sink_unit
xuq2_3 tail_q2 vbn vcas vsrc vss sink_unit
xuq2_4 tail_q2 vbn vcas vsrc vss sink_unit
xuq2_5 tail_q2 vbn vcas vsrc vss sink_unit
xuq2_6 tail_q2 vbn vcas vsrc vss sink_unit
xuq2_7 tail_q2 vbn vcas vsrc vss sink_unit

* Q segment 3, 4 units
xon_q3 iout_q on_q3 tail_q3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xoff_q3 vdd off_q3 tail_q3 vss sg13_lv_nmos w=3u l=0.13u ng=1
xuq3_1 tail_q3 vbn vcas vsrc vss sink_unit
xuq3_2 tail_q3 vbn vcas vsrc vss sink_unit
xuq3_3 tail_q3 vbn vcas vsrc vss sink_unit
xuq3_4 tail_q3 vbn vcas vsrc vss sink_unit

* dummy ring
* Every active unit has drawn devices on all four sides. A cascode closes each row on the left
* and a sink on the right, with its drain floating, and a short stub of both ends every column
* above and below the grid. Each dummy keeps a floating node of its own, because LVS drops a
* device whose terminals all sit on one net.
xdummy_left1 float_left1 vss vss vss sg13_lv_nmos w=4.5u l=3u ng=1
xdummy_left2 float_left2 vss vss vss sg13_lv_nmos w=4.5u l=3u ng=1
xdummy_left3 float_left3 vss vss vss sg13_lv_nmos w=4.5u l=3u ng=1
xdummy_left4 float_left4 vss vss vss sg13_lv_nmos w=4.5u l=3u ng=1
xdummy_left5 float_left5 vss vss vss sg13_lv_nmos w=4.5u l=3u ng=1
xdummy_left6 float_left6 vss vss vss sg13_lv_nmos w=4.5u l=3u ng=1
xdummy_right1 float_right1 vss vss vss sg13_lv_nmos w=7u l=6u ng=1
xdummy_right2 float_right2 vss vss vss sg13_lv_nmos w=7u l=6u ng=1
xdummy_right3 float_right3 vss vss vss sg13_lv_nmos w=7u l=6u ng=1
xdummy_right4 float_right4 vss vss vss sg13_lv_nmos w=7u l=6u ng=1
xdummy_right5 float_right5 vss vss vss sg13_lv_nmos w=7u l=6u ng=1
xdummy_right6 float_right6 vss vss vss sg13_lv_nmos w=7u l=6u ng=1
xdummy_top1 vss vss vss vss dummy_stub
xdummy_top2 vss vss vss vss dummy_stub
xdummy_top3 vss vss vss vss dummy_stub
xdummy_top4 vss vss vss vss dummy_stub
xdummy_top5 vss vss vss vss dummy_stub
xdummy_top6 vss vss vss vss dummy_stub
xdummy_top7 vss vss vss vss dummy_stub
xdummy_top8 vss vss vss vss dummy_stub
xdummy_top9 vss vss vss vss dummy_stub
xdummy_bottom1 vss vss vss vss dummy_stub
xdummy_bottom2 vss vss vss vss dummy_stub
xdummy_bottom3 vss vss vss vss dummy_stub
xdummy_bottom4 vss vss vss vss dummy_stub
xdummy_bottom5 vss vss vss vss dummy_stub
xdummy_bottom6 vss vss vss vss dummy_stub
xdummy_bottom7 vss vss vss vss dummy_stub
xdummy_bottom8 vss vss vss vss dummy_stub
xdummy_bottom9 vss vss vss vss dummy_stub
.ends sink_array
