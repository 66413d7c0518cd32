* two-stage Miller OTA that forces va = vb in the PTAT core
.subckt ota vdd vss inp inn out pdh pdb

* bias branch
* About 3.6 uA at typical into ten fingers of the tail's size. The tail and the sinks copy it by
* count, and the resistor is a tenth of the 2.6 MOhm (5 mm of strip) that a single finger needs.
* The branch is fed from vdd through rppd and never from vbp, because a vbp-copied sink on out
* cancels the Miller conductance and can move a pole into the right half plane.
* W 3 um drops under 7 mV at 3.6 uA. L 0.3 um, because W 2 um at L 0.13 um leaked 7.5 nA in
* power-down at fast_hot 85 C, where this one leaks 1.3 nA.
xmcut rtop pdh vdd vdd sg13_lv_pmos w=3u l=0.3u ng=2
* about 260 kOhm, ten legs of 49.7 um
xrbias rtop nbias vss rppd w=0.5u l=49.7u b=9
* L 8 um for output resistance of the copies below, gm/ID near 16
xmbias nbias nbias vss vss sg13_lv_nmos w=20u l=8u ng=10

* tail
* one finger of the bias diode, 0.38 uA
xmtail tail nbias vss vss sg13_lv_nmos w=2u l=8u ng=1

* input pair
* 0.025 uA/um puts the pair in weak inversion (gm/ID near 27) at the 0.575 to 0.75 V common mode.
* Each 1 mV of offset moves full scale by 1.8%, so the pair is 64 um2 (sigma near 0.7 mV).
* Each side is two fingers of W 4 um in one row, dummy A B B A dummy, which share the tail.
xminp1 x inp tail vss sg13_lv_nmos w=4u l=8u ng=1
xminn1 mir inn tail vss sg13_lv_nmos w=4u l=8u ng=1
xminn2 mir inn tail vss sg13_lv_nmos w=4u l=8u ng=1
xminp2 x inp tail vss sg13_lv_nmos w=4u l=8u ng=1
* End dummies, gate at vss and both sides on x. With their outer side at vss they leaked 30 nA
* from x at fast_hot 85 C, which is 5 mV of input offset.
xmdummy_in1 x vss x vss sg13_lv_nmos w=4u l=8u ng=1
xmdummy_in2 x vss x vss sg13_lv_nmos w=4u l=8u ng=1

* mirror load
* L 4 um and gm/ID near 17 refer under 0.7 mV sigma to the input and keep the mirror pole
* well above crossover. One row, dummy M L L M dummy.
xmmir1 mir mir vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xmload1 x mir vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xmload2 x mir vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xmmir2 mir mir vdd vdd sg13_lv_pmos w=1u l=4u ng=1
* End dummies, off, sharing mir with the outer fingers. On the diode side their leakage costs
* under 20 uV of offset at fast_hot 85 C.
xmdummy_mir1 mir vdd vdd vdd sg13_lv_pmos w=1u l=4u ng=1
xmdummy_mir2 mir vdd vdd vdd sg13_lv_pmos w=1u l=4u ng=1

* output stage
* 21 fingers against the mirror's 2, all 1 um by 4 um. The sinks below sit at vbp and carry about
* 10.5 times the mirror current through channel-length modulation, so at equal density x sits
* at mir and the systematic offset stays near 50 uV or less at every corner.
xmout out x vdd vdd sg13_lv_pmos w=21u l=4u ng=21
* five fingers of the bias diode's size, 2.0 uA, so gm6 is near 34 uS against about 1.6 pF on vbp
xmsink1 out nbias sink_foot vss sg13_lv_nmos w=2u l=8u ng=1
xmsink2 out nbias sink_foot vss sg13_lv_nmos w=2u l=8u ng=1
xmsink3 out nbias sink_foot vss sg13_lv_nmos w=2u l=8u ng=1
xmsink4 out nbias sink_foot vss sg13_lv_nmos w=2u l=8u ng=1
xmsink5 out nbias sink_foot vss sg13_lv_nmos w=2u l=8u ng=1
* footer, open in power-down
* With out held at vdd the five sinks leak 38 nA at fast_hot 85 C through nbias at vss alone. Open,
* the footer lets their sources rise off vss. It drops under 1 mV at 2 uA when closed.
xmfoot sink_foot pdb vss vss sg13_lv_nmos w=4u l=0.2u ng=2

* compensation
* About 120 kOhm, four times 1/gm6, puts the zero in the left half plane near the vbp pole.
* Five legs of 47.6 um, 0.5 um wide as the bias resistor.
xrzero x nz vss rppd w=0.5u l=47.56u b=4
* About 0.94 pF, crossover near 0.43 MHz at typical. With the large input pair and mirror,
* 15 um by 15 um left only 31 degrees at fast_hot.
xcc nz out cap_cmim w=25u l=25u

* power-down
* nbias to vss turns off the tail and the output sinks, and out is held at vdd so that vbp,
* the core and every PMOS copy carry nothing. L 1 um keeps both holds' leakage far below the
* currents they hold off when running.
xmhold_bias nbias pdh vss vss sg13_lv_nmos w=0.3u l=1u ng=1
xmhold_out out pdb vdd vdd sg13_lv_pmos w=0.3u l=1u ng=1
* wake kick
* nbias reaches its level within 100 ns through 260 kOhm, so the kick does not wait on it. About
* 1.1 pF from pdb pulls vbp down sooner on wake. With the OTA drawn, the overshoot at 85 C is 2.2 to
* 2.7% over the corners, against 4.6% with 0.6 pF and 5.6% with no kick (typical).
xckick nbias pdb cap_cmim w=30u l=25u
.ends ota
