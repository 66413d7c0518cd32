* array reference feed, cascode bias and power-down control

.subckt array_bias vdd vss vbp vbn vcas iref pd pdh pdb

* power-down control, the generator's only pd inverters
* pdh is pd buffered, for the holds to vss and the OTA's cut switch. pdb drives the start-up,
* the OTA's output hold, the array's footer and the OTA's wake kick (about 1.1 pF).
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

.ends array_bias
