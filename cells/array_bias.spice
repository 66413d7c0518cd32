* array reference feed, cascode bias and segment drivers

* one segment driver
* Both outputs rise fast and fall slowly, so at every code change the switch that turns on
* conducts before the other lets go. A segment's current must never have nowhere to go,
* because its tail would collapse and the cascode and sink would then have to recover.
.subckt seg_driver vdd vss seg on off
* small inverters, a light load on the register
xn_in segb seg vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_in segb seg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_buf segbuf segb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_buf segbuf segb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* output stages, strong pull-up and weak pull-down
* The long NMOS sets a fall near 1 ns against a rise under 0.1 ns on the switch gate.
xn_on on segb vss vss sg13_lv_nmos w=0.15u l=4u ng=1
xp_on on segb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
xn_off off segbuf vss vss sg13_lv_nmos w=0.15u l=4u ng=1
xp_off off segbuf vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1
.ends seg_driver

.subckt array_bias vdd vss vbp vbn vcas
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3

* reference feed, 2 x 0.8 uA into vbn
* Copies of the core PMOS, W 4 um L 8 um with no cascode, so they follow it on a supply step.
xp_ref1 vbn vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xp_ref2 vbn vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* cascode bias, 0.8 uA
xp_cas vcas vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* Two cascode replicas run at the unit's current density, so vcas sits one cascode VGS above vr.
xn_cas1 vcas vcas vr vss sg13_lv_nmos w=2u l=4u ng=1
xn_cas2 vcas vcas vr vss sg13_lv_nmos w=2u l=4u ng=1

* The PTAT current in 230 kOhm of rppd puts vr, the sinks' drain voltage, at 3.36 times the
* core's delta-VBE (0.22 V at 85 C, 0.14 V at -40 C). It follows the sink's saturation
* voltage with temperature and is free of the sheet-resistance corner.
xr_cas vr vss vss rppd w=0.5u l=112u b=3

* segment drivers
xdrv_i0 vdd vss seg_i0 on_i0 off_i0 seg_driver
xdrv_i1 vdd vss seg_i1 on_i1 off_i1 seg_driver
xdrv_i2 vdd vss seg_i2 on_i2 off_i2 seg_driver
xdrv_i3 vdd vss seg_i3 on_i3 off_i3 seg_driver
xdrv_q0 vdd vss seg_q0 on_q0 off_q0 seg_driver
xdrv_q1 vdd vss seg_q1 on_q1 off_q1 seg_driver
xdrv_q2 vdd vss seg_q2 on_q2 off_q2 seg_driver
xdrv_q3 vdd vss seg_q3 on_q3 off_q3 seg_driver
.ends array_bias
