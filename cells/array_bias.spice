* array reference feed, cascode bias and power-down control

.subckt array_bias vdd vss vbp vbn vcas iref pd pdh pdb

* power-down control, the generator's only pd inverters
* pdh is pd buffered, for the holds to vss and the OTA's cut switch. pdb drives the start-up,
* the OTA's output hold, the array's footer, the segment drivers and the OTA's wake kick (about
* 1.1 pF).
xn_pdb pdb pd vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
* W 0.3 um, because pdb's rise is the wake's largest draw from vdd: about 320 uA in all at fast_hot
* -40 C with W 0.6 um, about 210 uA with this one. The slower edge costs the wake nothing.
xp_pdb pdb pd vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1
xn_pdh pdh pdb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1
xp_pdh pdh pdb vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1

* power-down holds on the unit gates
* L 1 um keeps their leakage into vbn and vcas well below the pull's current when running.
xn_hold_vbn vbn pdh vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xn_hold_vcas vcas pdh vss vss sg13_lv_nmos w=0.3u l=1u ng=1

* reference feed, 2 x 0.8 uA into the reference stack at iref
* Copies of the core PMOS, W 4 um L 8 um with no cascode, so they follow it on a supply step.
* The five copies on vbp are drawn as one row, vq iref vcas iref vq, between two dummies.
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

* end dummies of the PMOS row, off
xp_dum1 vdd vdd vdd vdd sg13_lv_pmos w=4u l=8u ng=1
xp_dum2 vdd vdd vdd vdd sg13_lv_pmos w=4u l=8u ng=1

* vr divider, 19 equal legs of 0.5 um rppd, the width of the core's PTAT resistor
* R1 / (R1 + R2) = 3/19 sets the VBE share, and the leg length sets Rp against the core's resistor.
* 85.9 um centres vr at fast_hot, where the sink and the cascode then keep equal margins at 0.4 V.
* In the drawn row R1's legs sit at the centre and six legs to either side of it.
xr2_1 vq r2_1 vss rppd w=0.5u l=85.9u b=0
xr2_2 r2_1 r2_2 vss rppd w=0.5u l=85.9u b=0
xr2_3 r2_2 r2_3 vss rppd w=0.5u l=85.9u b=0
xr2_4 r2_3 r2_4 vss rppd w=0.5u l=85.9u b=0
xr2_5 r2_4 r2_5 vss rppd w=0.5u l=85.9u b=0
xr2_6 r2_5 r2_6 vss rppd w=0.5u l=85.9u b=0
xr2_7 r2_6 r2_7 vss rppd w=0.5u l=85.9u b=0
xr2_8 r2_7 r2_8 vss rppd w=0.5u l=85.9u b=0
xr2_9 r2_8 r2_9 vss rppd w=0.5u l=85.9u b=0
xr2_10 r2_9 r2_10 vss rppd w=0.5u l=85.9u b=0
xr2_11 r2_10 r2_11 vss rppd w=0.5u l=85.9u b=0
xr2_12 r2_11 r2_12 vss rppd w=0.5u l=85.9u b=0
xr2_13 r2_12 r2_13 vss rppd w=0.5u l=85.9u b=0
xr2_14 r2_13 r2_14 vss rppd w=0.5u l=85.9u b=0
xr2_15 r2_14 r2_15 vss rppd w=0.5u l=85.9u b=0
xr2_16 r2_15 vr vss rppd w=0.5u l=85.9u b=0
xr1_1 vr r1_1 vss rppd w=0.5u l=85.9u b=0
xr1_2 r1_1 r1_2 vss rppd w=0.5u l=85.9u b=0
xr1_3 r1_2 vss vss rppd w=0.5u l=85.9u b=0

* end dummy legs, at vss
xrdum1 vss vss vss rppd w=0.5u l=85.9u b=0
xrdum2 vss vss vss rppd w=0.5u l=85.9u b=0

.ends array_bias
