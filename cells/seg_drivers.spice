* segment drivers, a strip along the array's gate edge

* one segment driver
* Both outputs rise fast and fall slowly, so at every code change the switch that turns on
* conducts before the other lets go. A segment's current must never have nowhere to go,
* because its tail would collapse and the cascode and sink would then have to recover.
* In power-down the drivers keep their levels, because the footer under the array already
* stops every unit and the tails then stay at their outputs' voltage.
.subckt seg_driver vdd vss seg on off
* input inverters, a light load on the register
xp_in segb seg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_in segb seg vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xp_buf segbuf segb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_buf segbuf segb vss vss sg13_lv_nmos w=0.6u l=0.13u ng=1

* output stages, strong pull-up and weak pull-down
* In each driver one pull-down gate sits at vdd and one pull-up is off with the supply across it,
* in power-down too. The pull-down is L 0.5 um, not longer, because its gate oxide is what leaks
* there. The narrower pull-up keeps the fall slower than the rise.
xn_on on segb vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xp_on on segb vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
xn_off off segbuf vss vss sg13_lv_nmos w=0.15u l=0.5u ng=1
xp_off off segbuf vdd vdd sg13_lv_pmos w=0.6u l=0.2u ng=1
.ends seg_driver

.subckt seg_drivers vdd vss
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3
xdrv_i0 vdd vss seg_i0 on_i0 off_i0 seg_driver
xdrv_i1 vdd vss seg_i1 on_i1 off_i1 seg_driver
xdrv_i2 vdd vss seg_i2 on_i2 off_i2 seg_driver
xdrv_i3 vdd vss seg_i3 on_i3 off_i3 seg_driver
xdrv_q0 vdd vss seg_q0 on_q0 off_q0 seg_driver
xdrv_q1 vdd vss seg_q1 on_q1 off_q1 seg_driver
xdrv_q2 vdd vss seg_q2 on_q2 off_q2 seg_driver
xdrv_q3 vdd vss seg_q3 on_q3 off_q3 seg_driver
.ends seg_drivers
