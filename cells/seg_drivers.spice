* segment drivers, a strip along the array's gate edge

* one segment driver
* Both outputs rise fast and fall late, so at every code change the switch that turns on
* conducts before the other lets go. A segment's current must never have nowhere to go,
* because its tail would collapse and the cascode and sink would then have to recover.
* In power-down (pdb low) every driver steers its segment to the dump whatever seg is, with on
* low and off high, so on_b and seg_b are NANDs of seg and pdb. The footer stops every unit, but
* a stopped unit's cascode still leaks through its channel and gate, and a closed on switch
* would pass that to the output. The tails rest near the dump, never at vss, so the wake closes
* no switch onto an empty tail. The wake and the entry into power-down keep make-before-break.
*
* Each output stage is fed by its own complement of seg whose rise is slow and whose fall is
* fast, so an output falls only well after its input edge and rises at once. Every stage holds
* one device off with the supply across it in either state, and in power-down too. Those are
* pairs of minimum NMOS in series (0.16 nA at fast_hot 85 C, against 0.53 nA for one) and PMOS
* of 0.3 um or longer. No NMOS is long: here a long NMOS leaks more than a short one when off
* (5.5 nA at W 0.15 um L 0.5 um) and draws through its oxide when on (4.9 nA at L 4 um).
* Whenever seg and pdb differ only one NMOS of a NAND's pair is off, so the NANDs leak as single
* devices and the eight drivers draw about 15 nA at fast_hot 85 C, against 10 nA as inverters.
.subckt seg_driver vdd vss pdb seg on off

* on_b: slow rise, so on falls late
* W 0.15 um L 2 um, a weak rise (3.5 uA at fast_hot) that sets the break's delay. At L 1 um
* the overlap at fast_hot fell from 0.48 to 0.06 ns.
xp_on_b on_b seg vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
* the same weak rise from pdb, so on also falls after off has risen on entering power-down
xp_on_b_pd on_b pdb vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
* minimum series pair for the fast fall, so on rises at once. pdb sits at the foot and seg at
* on_b, because pdb is static in operation and seg is the late input.
xn_on_b1 on_b seg on_b_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn_on_b2 on_b_stack pdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* seg_b: fast rise, so off rises at once
* W 0.3 um L 0.3 um, eleven times the weak PMOS's current and 0.26 nA when off
xp_seg_b seg_b seg vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
* the same fast rise from pdb, so off rises at once on entering power-down
xp_seg_b_pd seg_b pdb vdd vdd sg13_lv_pmos w=0.3u l=0.3u ng=1
* minimum series pair, whose slower fall only adds to off's delay, pdb at the foot as in on_b
xn_seg_b1 seg_b seg seg_b_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn_seg_b2 seg_b_stack pdb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* off_b: slow rise, so off falls late
* the same weak PMOS as on_b's, for the same delay on the other edge
xp_off_b off_b seg_b vdd vdd sg13_lv_pmos w=0.15u l=2u ng=1
* minimum series pair
xn_off_b1 off_b seg_b off_b_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn_off_b2 off_b_stack seg_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1

* output stages
* W 0.6 um L 0.4 um charges a W 3 um switch gate in a few hundred ps and leaks 0.28 nA when
* off (0.38 nA at L 0.3 um). Against the minimum series pair the stage switches near vdd/2,
* so the delay of each fall comes from its slow input alone.
xp_on on on_b vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xn_on1 on on_b on_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn_on2 on_stack on_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xp_off off off_b vdd vdd sg13_lv_pmos w=0.6u l=0.4u ng=1
xn_off1 off off_b off_stack vss sg13_lv_nmos w=0.15u l=0.13u ng=1
xn_off2 off_stack off_b vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1
.ends seg_driver

.subckt seg_drivers vdd vss pdb
+ seg_i0 seg_i1 seg_i2 seg_i3 seg_q0 seg_q1 seg_q2 seg_q3
+ on_i0 off_i0 on_i1 off_i1 on_i2 off_i2 on_i3 off_i3
+ on_q0 off_q0 on_q1 off_q1 on_q2 off_q2 on_q3 off_q3
xdrv_i0 vdd vss pdb seg_i0 on_i0 off_i0 seg_driver
xdrv_i1 vdd vss pdb seg_i1 on_i1 off_i1 seg_driver
xdrv_i2 vdd vss pdb seg_i2 on_i2 off_i2 seg_driver
xdrv_i3 vdd vss pdb seg_i3 on_i3 off_i3 seg_driver
xdrv_q0 vdd vss pdb seg_q0 on_q0 off_q0 seg_driver
xdrv_q1 vdd vss pdb seg_q1 on_q1 off_q1 seg_driver
xdrv_q2 vdd vss pdb seg_q2 on_q2 off_q2 seg_driver
xdrv_q3 vdd vss pdb seg_q3 on_q3 off_q3 seg_driver
.ends seg_drivers
