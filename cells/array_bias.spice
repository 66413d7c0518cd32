* array reference feed, cascode bias and segment drivers

* one segment driver
* Both outputs rise fast and fall slowly, so at every code change the switch that turns on
* conducts before the other lets go. A segment's current must never have nowhere to go,
* because its tail would collapse and the cascode and sink would then have to recover.
.subckt seg_driver vdd vss seg pdb on off
* input gates, a light load on the register
* NAND with pdb, so in power-down both outputs fall and both steering switches open. A unit
* with vbn and vcas at vss still leaks nA at 85 C, and an open switch is what keeps that leak
* out of the outputs.
* The pdb NMOS are L 0.2 um, as they are the ones off in power-down.
xp_in segb seg vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xp_in_pd segb pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_in segb seg in_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn_in_pd in_mid pdb vss vss sg13_lv_nmos w=0.6u l=0.2u ng=1
xp_buf segbuf segb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xp_buf_pd segbuf pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_buf segbuf segb buf_mid vss sg13_lv_nmos w=0.6u l=0.13u ng=1
xn_buf_pd buf_mid pdb vss vss sg13_lv_nmos w=0.6u l=0.2u ng=1

* output stages, strong pull-up and weak pull-down
* The long NMOS sets a fall near 1 ns against a rise near 0.1 ns on the switch gate. The pull-ups
* are off in power-down with the full supply across them. At L 0.2 um one leaks 1.5 nA at fast_hot
* 85 C against 4.3 nA for W 1 um L 0.13 um, and W 1.5 um keeps the rise.
xn_on on segb vss vss sg13_lv_nmos w=0.15u l=4u ng=1
xp_on on segb vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
xn_off off segbuf vss vss sg13_lv_nmos w=0.15u l=4u ng=1
xp_off off segbuf vdd vdd sg13_lv_pmos w=1.5u l=0.2u ng=1
.ends seg_driver

.subckt array_bias vdd vss vbp vbn vcas iref pd pdh pdb
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3

* power-down control, the generator's only pd inverters
* pdh is pd buffered, for the holds to vss and the OTA's cut switch. pdb drives the start-up,
* the OTA's output hold, the drivers' NAND gates and the OTA's wake kick (about 1.1 pF).
xn_pdb pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_pdb pdb pd vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1
xn_pdh pdh pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_pdh pdh pdb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ng=1

* power-down holds on the unit gates
* L 1 um keeps their leakage into vbn and vcas well below the pull's current when running.
xn_hold_vbn vbn pdh vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xn_hold_vcas vcas pdh vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* reference feed, 2 x 0.8 uA into the reference stack at iref
* Copies of the core PMOS, W 4 um L 8 um with no cascode, so they follow it on a supply step.
xp_ref1 iref vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xp_ref2 iref vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* gate line level shift
* The sinks run near weak inversion, so vbn (0.13 V at fast_hot) sits below vr and the
* reference stack cannot be diode-connected through its own cascode. A long NMOS diode
* drops iref to vbn, and a small sink at vbn carries its current. The shift keeps the
* reference cascode saturated at every corner.
xn_shift iref iref vbn vss sg13_lv_nmos w=0.3u l=10u ng=1
* W 1 um against the unit's 7 um, it carries 1.6% of the reference current. Its VDS is vbn, not
* vr, so that current is off the units' law by a few percent, which reaches full scale as 1.6% of
* it. It is also vbn's only discharge path when a code change kicks vbn up.
xn_pull vbn vbn vss vss sg13_lv_nmos w=1u l=6u ng=1

* cascode bias, 0.8 uA
xp_cas vcas vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* Two cascode replicas run at the unit's current density, so vcas sits one cascode VGS above vr.
xn_cas1 vcas vcas vr vss sg13_lv_nmos w=4.5u l=3u ng=1
xn_cas2 vcas vcas vr vss sg13_lv_nmos w=4.5u l=3u ng=1

* vr, the sinks' drain voltage, flat over temperature
* vr = Rp (Icas + VBE / R2), with Rp = R1 || R2. The PTAT part from xp_cas and the VBE part
* through R2 cancel in slope, so vr stays near 0.20 V from -40 to 85 C. Both parts are ratios of
* rppd, so vr is free of the sheet-resistance corner.
xp_vbe1 vq vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xp_vbe2 vq vbp vdd vdd sg13_lv_pmos w=4u l=8u ng=1
* selft=0 as in the core
xq_vbe vq vq vss vss npn13G2 Nx=1 selft=0
xr_vr2 vq vr vss rppd w=0.5u l=99u b=13
xr_vr1 vr vss vss rppd w=0.5u l=64u b=3

* segment drivers
xdrv_i0 vdd vss seg_i0 pdb on_i0 off_i0 seg_driver
xdrv_i1 vdd vss seg_i1 pdb on_i1 off_i1 seg_driver
xdrv_i2 vdd vss seg_i2 pdb on_i2 off_i2 seg_driver
xdrv_i3 vdd vss seg_i3 pdb on_i3 off_i3 seg_driver
xdrv_q0 vdd vss seg_q0 pdb on_q0 off_q0 seg_driver
xdrv_q1 vdd vss seg_q1 pdb on_q1 off_q1 seg_driver
xdrv_q2 vdd vss seg_q2 pdb on_q2 off_q2 seg_driver
xdrv_q3 vdd vss seg_q3 pdb on_q3 off_q3 seg_driver
.ends array_bias
