nenbias datasheet
=================

nenbias biases the I and Q Gilbert-cell VGAs of one vector-sum phase shifter channel on SG13G2.
It sinks two tail currents, iout_i and iout_q, whose ratio sets one of 16 phase states
(11.25 + 22.5 k degrees), and it gives the two sign bits that the VGA quadrant switches need. Full
scale is 10 uA at 27 C and follows absolute temperature, so a bipolar VGA's transconductance
(I/2VT) holds from -40 to 85 C.

How it works
------------

One PTAT master current sets everything. The core puts delta-VBE of a 1x and an 8x npn13G2 pair
(55 mV) across 68.9 kOhm of rppd, and a two-stage Miller OTA forces the two branch nodes equal by
driving the PMOS gate line vbp. The OTA has its own rppd bias branch, so its output stage never
depends on the node it drives. PMOS copies of the core device (W 4 um, L 8 um, no cascode) carry
1.6 uA into a reference of 4 unit sinks at iref, 0.8 uA into the cascode bias vcas, and 1.6 uA into
the diode that gives vr its VBE share.

vbn and vcas bias 50 identical cascoded NMOS units of 0.4 uA, 25 for I and 25 for Q. Each channel
is split into segments of 5, 9, 7 and 4 units (seg[0] to seg[3]), switched as a thermometer, so a
channel carries 25, 21, 14 or 5 units. The ratio AQ/AI of a state is then a ratio of integers (for
k = 1, 14/21 = 0.667 against the ideal tan 33.75 deg = 0.668), and the phase error comes from unit
matching alone. The counts themselves leave 0.060 deg RMS and 0.088 dB of amplitude ripple.

A unit is a sink of W 7 um, L 6 um under a cascode of W 4.5 um, L 3 um, both near weak inversion, so
that with 0.4 V on the output each keeps at least 50 mV over its saturation voltage at every corner.
The sinks' drain voltage vr is held near 0.2 V from -40 to 85 C by adding a VBE share to the PTAT
current in its resistor, and vcas sits one replica cascode VGS above it. The sink's VGS (0.13 V at
fast_hot) is then below vr, so the reference stack is fed at its own node iref, and a long NMOS
diode drops iref to vbn, where a narrow sink (W 1 um) carries the diode's current, 1.6% of the
reference's.

While the generator runs, a segment never turns off. Its steering pair sends the current either to the channel output or to
a dump at vdd, so vbn does not move when a code changes, and the output settles with the VGA's own
load (about 14 ns of time constant). The price is a constant 20 uA in the arrays. The drivers pull up
fast and down slowly, so the switch that turns on conducts before the other lets go.

A start-up cell feeds the 1x diode (va) while a sense copy on vbp carries nothing. With va up and vb
still at 0 V, the OTA wakes up unbalanced and pulls vbp down by itself. Once the core runs, the
injector leaks under 12 pA.

The phase word is latched by phase_register on the rising strobe. Ten outputs (both segment codes
and both sign bits) change on that one edge, so no decode glitch reaches the switches. In the
routed block seg_i[0] and seg_q[0] are tied high, because they are 1 in every word.

The arrays, with their cascodes, switches and reference, are drawn as one 6 x 9 interleaved
common-centroid grid inside a ring of dummy stripes (7,269 um2), with the tails that move on a code
change shielded from vbn and vcas. The core, the OTA and the start-up are drawn too (see Layout),
and array_bias stays schematic.

Ports
-----

========================  =========  ========================================================
Port                      Direction  Description
========================  =========  ========================================================
vdd, vss                  supply     1.08 to 1.32 V
iout_i, iout_q            sink       tail currents, 5 to 25 units of 0.4 uA at 27 C, into a
                                     diode-connected PMOS mirror behind 0.5 pF of wire
phase[3:0]                input      phase word k, latched on the rising strobe
strobe                    input      clock of the register, timed at a 20 ns period
rst_n                     input      asynchronous reset, active low, loads word 0
neg_i, neg_q              output     sign bits to the VGA quadrant switches, 1 for a negative
                                     weight
pd                        input      power-down, active high, asynchronous. The register is
                                     not reset and still latches on strobe
========================  =========  ========================================================

Timing of phase against strobe at the pins of the routed register, worst over the slow and fast
corners with a 5% derate (flow bench, whole run of 2026-12-22):

======================  ========  ==========================================================
Parameter               Value     Note
======================  ========  ==========================================================
setup time              1.12 ns   phase[2], slow corner
hold time               -0.18 ns  phase[3], fast corner, so a word may change with the strobe
strobe to outputs       6 ns      output budget within which the flow closes (30% of 20 ns)
======================  ========  ==========================================================

Codes
-----

With quadrant q = k[3:2] and step j = k[1:0], the I level is j in quadrants 0 and 2 and 3 - j in
quadrants 1 and 3, and Q takes the opposite level. neg_i = k[3] xor k[2] and neg_q = k[3].

====  =========  =======  =======  ========  ========  =====  =====
k     phase      I units  Q units  seg_i     seg_q     neg_i  neg_q
====  =========  =======  =======  ========  ========  =====  =====
0     11.25      25       5        1111      0001      0      0
1     33.75      21       14       0111      0011      0      0
2     56.25      14       21       0011      0111      0      0
3     78.75      5        25       0001      1111      0      0
4     101.25     5        25       0001      1111      1      0
5     123.75     14       21       0011      0111      1      0
6     146.25     21       14       0111      0011      1      0
7     168.75     25       5        1111      0001      1      0
8     191.25     25       5        1111      0001      1      1
9     213.75     21       14       0111      0011      1      1
10    236.25     14       21       0011      0111      1      1
11    258.75     5        25       0001      1111      1      1
12    281.25     5        25       0001      1111      0      1
13    303.75     14       21       0011      0111      0      1
14    326.25     21       14       0111      0011      0      1
15    348.75     25       5        1111      0001      0      1
====  =========  =======  =======  ========  ========  =====  =====

Segment codes are written seg[3] first. Reset loads word 0.

Results
-------

Every figure below comes from the whole ``signoff run`` of signoff/nenbias.toml in the run of
.ci/run on commit 7118f4b (2026-12-23), with the six block configurations for the blocks alone.
In that run every bench of the whole generator simulates all six blocks as extracted from their
layouts (capacitance only), and only the top's own wiring is an estimate. The corners are typical
(tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs passives and bipolars) and fast_hot (ff,
1.32 V, 85 C, bcs). The supply-current row is judged at typical alone, as the specification sets
it.

=========================================  ==========  =========  =========  =========  ============
Figure                                     Limit       typical    slow_cold  fast_hot   Source
=========================================  ==========  =========  =========  =========  ============
RMS phase error, 16 states                 1.0 deg     0.061      0.061      0.061      extracted
worst-state phase error, register          5.625 deg   0.068      0.065      0.069      extracted
peak-to-peak amplitude                     0.5 dB      0.087      0.087      0.087      extracted
full scale at 27 C (uA)                    7 to 13     9.84       8.95       10.91      extracted
full scale against T/300, -40 to 85 C      3% (1.5%)   0.30%      0.33%      0.36%      extracted
full-scale shift, 1.08 to 1.32 V           2%          0.37%      0.22%      0.36%      extracted
full-scale shift, outputs 0.4 to 0.9 V     1%          0.48%      0.24%      0.62%      extracted
sink VDS over VDSAT, output at 0.4 V       50 mV       75.2 mV    92.1 mV    58.5 mV    extracted
cascode VDS over VDSAT, output at 0.4 V    50 mV       90.0 mV    121.8 mV   59.8 mV    extracted
settling to 1% after a strobe              500 ns      143 ns     142 ns     141 ns     extracted
supply current, delivered included         40 uA       31.5 uA    22.5 uA    41.4 uA    extracted
OTA loop phase margin                      45 deg      74 deg     77 deg     70 deg     extracted
reference step at iref, overshoot          20%         9.2%       1.6%       5.6%       extracted
reference step at iref, settled to 1%      5 us        1.6 us     1.1 us     1.5 us     extracted
start-up, 10 us ramp, worst of -40, 85 C   50 us       10.9 us    10.8 us    10.3 us    extracted
release from zero current, -40, 85 C       50 us       6.9 us     8.5 us     5.8 us     extracted
model against transistors, RMS             0.3 deg     0.0017     0.0001     0.0040     model
model minus transistors, worst state       0.05 deg    0.0053     0.0023     0.0116     model
model full scale, corner's temperature     1%          0.00%      0.13%      0.20%      model
model full scale, 0 and 60 C               1%          0.04%      0.10%      0.17%      model
model's own RMS phase error                1.0 deg     0.063      0.061      0.065      model
=========================================  ==========  =========  =========  =========  ============

The settling figure contains a 100 ns budget for the register's gate delay, which the RTL does
not model. From the strobe edge, the delivered currents settle in 43 ns. Supply current does not
depend on the state (under 0.003 uA over the 16 words), because the sinks steer and never turn off.
The margins come from the compliance bench's replica of I segment 1 on the generator's own vbn and
vcas, whose source sits on the footer's rail. The steering switch drops 2.1, 5.1 and 1.8 mV there.
The tempco bench prints vr at both temperature ends:

==========  ==========  ==========  ==========
vr (mV)     -40 C       27 C        85 C
==========  ==========  ==========  ==========
typical     185.1       193.4       200.0
slow_cold   185.8       194.3       201.2
fast_hot    184.5       192.7       199.0
==========  ==========  ==========  ==========

Figures that one corner carries:

============================================  =============  ==========  ======================
Figure                                        Limit          Value       Source
============================================  =============  ==========  ======================
worst-state phase error, mean + 3 sigma,      2.0 deg        0.38 deg    extracted,
30 fixed-seed samples at typical              (stretch 1.0)              30 samples
model against transistors, every sample       0.3 deg        0.0037 deg  model, 30 samples
drawn array alone, RMS phase error            1.0 deg        0.061 deg   extracted
coupling of the moving nets onto vbn          10 fF          0.44 fF     extracted
coupling of the moving nets onto vcas         10 fF          1.58 fF     extracted
register testbench and reset test             0 failures     0 of 2193   Icarus
register setup slack, slow and fast           0 ns           12.57 ns    routed
register hold slack, slow and fast            0 ns           0.30 ns     routed
register route violations                     0              0           routed
============================================  =============  ==========  ======================

The coupling figures count the capacitance that Magic extracts between vbn or vcas and every net
that moves on a code change: the steering gates, the tails of the segments that change side and
the outputs whose level changes. A gate counts with the sign of its edge, so the two edges of a
steering pair cancel as far as they match, and a tail or output counts at a full vdd swing with
the sign that adds. The worst of the 240 changes of word is the figure. The steering gates and the
outputs put nothing measurable on either line, and the six moving tails 0.04 to 0.11 fF each onto
vbn and 0.15 to 0.34 fF each onto vcas. Device-to-device coupling, for example a tail through a
cascode's overlap, is inside the extracted devices and is not in these figures. The settle bench
simulates it with the rest of the extracted array.

Start-up and stability
----------------------

The loop has a second stable state at zero current. The startup bench ramps the supply in 10 us
from zero at -40 and 85 C, and the release bench holds the generator in the zero-current state
with the supply up (vbp at vdd, va, vb and the OTA's first-stage output at 0 V) and lets go. Both
must reach full scale within 1% in 50 us, and both print started = 1 only when full scale ends
within 0.8 to 1.2 of 10 uA x T/300 and flat. At every corner the ramp takes at most 10.9 us (typical,
-40 C) and the release at most 8.5 us (slow_cold, 85 C). A DC operating point from the zero-current state
gives no figure in ngspice (see signoff/pending), so start-up rests on these transient runs.

The OTA loop is broken by Tian's probe at the OTA output, ahead of every load on vbp. The phase
margin is at least 69.6 deg (fast_hot). The loop bench reaches its operating point from the settled
start-up (nenbias.settled), so at slow_cold too its AC runs linearise the running loop. The Miller cap is a 25 um by 25 um cap_cmim with an rppd
nulling resistor.

Supply current
--------------

At typical the generator draws 31.5 uA, delivered currents included. The budget is 20 uA in the
arrays, 1.6 uA into the array reference (of which 1.6% goes through the level shift), 0.8
uA for vcas, 1.6 uA for the vr diode and its resistors, 1.6 uA in the core, 6.0 uA in the OTA and
0.2 uA in the start-up, 31.8 uA in all. The OTA's share rose from 2.8 uA when its bias branch was
redrawn: about 260 kOhm of rppd at 3.6 uA into a ten-finger diode, copied finger for finger into
the tail (0.38 uA) and the output sinks, takes a tenth of the area of the 2.6 MOhm branch at 0.36
uA that it replaced and costs 3.2 uA.

The OTA's tail current, one finger of the bias diode, barely moved with the change (operating points
of the whole generator with the schematic OTA, ``signoff sim`` of 2026-12-22):

==========  ========================  ========================
Corner      before, -40 / 27 / 85 C   after, -40 / 27 / 85 C
==========  ========================  ========================
typical     0.377 / 0.383 / 0.389 uA  0.374 / 0.380 / 0.386 uA
slow_cold   0.285 / 0.293 / 0.301 uA  0.283 / 0.291 / 0.298 uA
fast_hot    0.490 / 0.493 / 0.494 uA  0.487 / 0.490 / 0.493 uA
==========  ========================  ========================

The bias branch itself carries 2.69 to 4.65 uA over the corners and temperatures (3.60 uA at
typical, 27 C). The units run at 0.394 uA at typical, a little under 0.4 uA,
because the level shift's sink takes its share of the reference current. The VGA's own mirror
copies are fed from a separate bench supply and are not counted.

Layout
------

Each drawn block is one floor-plan script under layout/ that places the kit's devices and wires them
with straight tracks. The scripts share only layout/shapes.py (layers, boxes, vias, pins, the
loading of the kit devices, and the check before writing that every part of the N+ Activ outside
NWell lies within 20 um of a substrate tie, as latch-up rule LU.b asks) and layout/kit_devices.py,
which writes each block's kit PCells, and the kit's own npn13G2 cell, as plain cells.
``make layout`` draws them into build/gds, and each has a configuration of its own with DRC, LVS,
extraction, one row on the block alone and its area (the lvs figures of the block configurations in
the run of .ci/run on commit a0a8336, 2026-12-24):

==========  ==========  ==========  ===========================================================
Block       Area        Budget      Matching
==========  ==========  ==========  ===========================================================
sink_array  7,269 um2   7,269 um2   6 x 9 common-centroid grid, ring of dummy stripes
ptat_core   930 um2     1,400 um2   1x npn at the centre of a 3 x 3 array, eight equal rppd legs
                                    with a dummy leg at each end, branch PMOS with end dummies
ota         1,901 um2   2,000 um2   input pair A B B A and mirror M L L M between dummies, Miller
                                    cap's bottom plate on out
startup     217 um2     250 um2     sense PMOS drawn as the core PMOS, unrotated; a substrate tie
                                    at each end of the leaker rows
array_bias  2,045 um2   2,300 um2   five vbp copies in one row between dummies, the two cascode
                                    replicas side by side, R1 and R2 as 3 and 16 legs of one
                                    85.9 um leg interleaved with end dummies, vr diode as a core npn
seg_drivers 555 um2     600 um2     one row a driver, at the height of the steering pair it drives
all         12,917 um2  13,819 um2
==========  ==========  ==========  ===========================================================

The core's PTAT resistor is now drawn at 0.5 um, the width of vr's divider, so that the ratio that
sets vr's PTAT share carries no width bias. Eight legs of 16.69 um keep the branch current within
0.3% of the 1 um resistor's at every corner and both temperature ends (the core's own bench on the
schematic, ``signoff sim`` of 2026-12-22):

==========  ===========================  ===========================
Corner      1 um wide, -40 / 27 / 85 C   0.5 um wide, -40 / 27 / 85 C
==========  ===========================  ===========================
typical     0.6196 / 0.7990 / 0.9521 uA  0.6189 / 0.7990 / 0.9530 uA
slow_cold   0.5634 / 0.7265 / 0.8656 uA  0.5636 / 0.7275 / 0.8676 uA
fast_hot    0.6884 / 0.8877 / 1.0577 uA  0.6864 / 0.8862 / 1.0571 uA
==========  ===========================  ===========================

In the whole generator at typical, full scale moved from 9.8556 to 9.8559 uA and tracking against
T/300 from 0.35% to 0.26% (tempco bench, ``signoff sim`` of 2026-12-22, schematic OTA). On the drawn
core alone the tracking row reads 0.28%, 0.27% and 0.29% at typical, slow_cold and fast_hot (its
own configuration in the run of .ci/run on commit 33f9fa7).

The whole budget is 15,000 um2 (goal 12,000), with 600 um2 for the taper and 1,100 um2 for the
assembly's wiring still to draw. The core's branch PMOS are one W 4 um finger
each between off dummies, not a common-centroid pair: two W 2 um fingers carry 5.1% more than one
W 4 um finger (PSP's narrow-width effect), and every copy on vbp is one W 4 um finger.

Every bench of the whole generator simulates all six blocks as extracted. Extraction gives each
npn13G2 back the kit's self-heating (selft=1), and with it Newton finds no DC operating point at
slow_cold. Such a bench reaches its point through ngspice's transient operating point, with the
supplies ramped over 20 us and 200 us run, and the benches that sweep or linearise (tempco,
compliance, loop, noise and the model) load that settled state's node voltages as .nodeset
(nenbias.settled), because a sweep's first point, solved afresh, otherwise lands on the loop's
zero-current state.

Power-down
----------

With pd high the generator turns itself off and keeps the phase word. One inverter pair in
array_bias makes pdb and pdh. The OTA's output is held at vdd, so vbp turns off the core and every
PMOS copy, and its bias branch is cut at the top of its resistor with nbias held at vss. The
start-up's leaker chain is cut and its sense node held at vdd, so the injector cannot feed va.
vbn and vcas are held at vss. The sources of all 50 units and the 4 reference units sit on their
own rail, vsrc, whose one footer (W 6 um, L 0.13 um) pdb opens, and every segment driver steers
its segment to the dump, so the outputs see only open switches and the tails stay at the dump's
level. The register still latches on strobe and is not reset, so the word that it holds when pd
falls is the one that comes back. Waking is the release of the zero-current state, which the
start-up handles. On the falling pd edge a cap_cmim of about 1.1 pF from pdb lifts the OTA's bias
line. pdb's pull-up is W 0.3 um, because pdb's rise is the wake's largest draw from vdd.

Running, the footer carries every unit's current, 21.6 uA at 27 C, and drops at most 4.2 mV (ss,
1.08 V, 85 C, bcs, the ss_bcs_hot crossing). The headroom rows count that drop, because the compliance bench's replica sits on
the same rail.

The powerdown bench runs the generator through three wakes at -40 and 85 C: after a 10 us supply
ramp with pd high (word 1 latched in power-down), after a 200 ns pulse, and after 24 us with word 2
strobed in the middle. Supply current is the vdd pin plus both delivered currents, read 21 to 24 us
into the last power-down. Wake is pd falling to both currents within 1% of their final values.
Overshoot and the peak drawn from vdd and both outputs together are counted from the edge of pd
that starts each wake, worst of the three. Worst of -40 and 85 C (``signoff sim`` runs of the
powerdown bench at each corner on commit ea37c57, 2026-12-23, all six blocks extracted):

==========================================  ==========  =========  =========  =========
Figure                                      Limit       typical    slow_cold  fast_hot
==========================================  ==========  =========  =========  =========
supply current in power-down, 85 C          100 nA      10.6 nA    4.5 nA     39.8 nA
supply current in power-down, -40 C         100 nA      2.6 nA     1.9 nA     5.5 nA
each delivered current, 85 C                1 nA        0.040 nA   0.032 nA   0.098 nA
each delivered current, -40 C               1 nA        0.021 nA   0.020 nA   0.033 nA
sleep, to below 1% of full scale            2 us        0.012 us   0.015 us   0.011 us
wake, 24 us power-down with a strobe        20 us       2.17 us    2.55 us    1.85 us
wake after the supply ramp                  20 us       2.19 us    2.47 us    1.80 us
wake after a 200 ns pulse                   20 us       2.15 us    2.52 us    1.82 us
overshoot while waking                      10%         5.28%      5.28%      3.25%
peak from vdd and both outputs, waking      300 uA      132 uA     73 uA      227 uA
charge from the pins, first 100 ns          none        2.28 pC    1.80 pC    2.80 pC
==========================================  ==========  =========  =========  =========

Every wake comes back at the latched word with full scale within 0.8 to 1.2 of 10 uA x T/300
(awake = 1 at every corner and both temperatures). The worst overshoot is at 85 C. The charge in
the first 100 ns of the last wake is mostly pdb's rise into the OTA's kick capacitor and the
gates it drives.

Supply current in power-down by block at 85 C, from a DC operating point with pd high and each
block's vdd fed through its own 0 V source, on the extracted netlists of the fast_hot and typical
runs above. The budget is the architecture's split of the 100 nA row:

==============================================  ==========  ==========  ====================
Block, 85 C                                     typical     fast_hot    budget
==============================================  ==========  ==========  ====================
segment drivers                                 2.07 nA     12.16 nA    20 nA
arrays and footer, into the dump                1.41 nA     6.38 nA     10 nA
OTA                                             3.76 nA     11.86 nA    15 nA
array_bias, start-up and core, holds included   1.62 nA     8.88 nA     20 nA
delivered, I and Q                              0.03 nA     0.17 nA
total                                           8.9 nA      39.5 nA     100 nA
==============================================  ==========  ==========  ====================

The DC split reads 8.9 nA at typical where the bench reads 10.6 nA, 21 to 24 us into its
power-down. At fast_hot the two agree within 0.4 nA.

The model
---------

model/nenbias.va describes the two outputs as a unit current with a PTAT slope, a ratio error for
each of the eight segments, the output resistance of a unit, the two sign bits and power-down:

.. code-block:: text

   unit(T)  = iunit (1 + slope (T - 300.15 K))
   I(seg)   = n unit (1 + err_seg) + n (V(out) - vref) / rout      while the segment is on
   vec      = (-1)^neg  I(out)
   I(out)   = 0, vec = 0, dump = 0                                while pd is high

The segment inputs are voltages and the model has no event functions, so it is static in its codes.
The input pd (after neg_q in the port list) is read like the other logic inputs, against half the
supply with a 10 mV edge that is clamped at either rail, so with pd low every figure is as it was
without it. In power-down the dump at vdd carries nothing either, because the circuit opens both
switches of every segment. Every instance in the project's decks ties pd low, except the model
bench's npd, which holds both channels at full scale with pd high and prints model_powerdown_na, the
larger of the two delivered currents. At typical it reads 0.0012 nA: the 1 pA that the signoff
deck's rshunt of 1 TOhm draws from each output node at 1.19 V, while the model's own current is
exactly zero. A second known-answer test checks that pd high turns both outputs off, the
output-resistance term included, and that pd low gives 25 units. ``make model`` compiles it with
OpenVAF.

The model bench (nenbias/model.py) fits the model under one set of conditions and judges it under
others. Both sets come from one instance of the generator in one deck, so a mismatch sample is the
same draw for the fit and for the judged figures. For the fit, two bench switches hold both outputs
at 0.65 V, the middle of the compliance range:

- the four level pairs, each read 3.0 to 3.3 us after its code change, once vbn and vcas have
  settled, give the unit current at the corner and the eight segment errors;
- full scale at -40, 27 and 85 C gives iunit and the PTAT slope;
- full scale at 0.5 and 0.8 V gives the unit's output resistance about vref.

The switches then open onto the VGA loads, where each output sits at the voltage that its level
sets (0.67 V at 25 units to 0.79 V at 5 units, at typical), and the same instance runs the four level
pairs again, each read 3 us after its change, and full scale at 0 and 60 C. The sign bits go to the
VGA quadrant switches and never reach the arrays, so these four pairs give the transistors' currents
of all 16 words. The model, with the fitted parameters, then runs the 16 words (its segment and sign
inputs driven from the code table) and full scale at 0 and 60 C into the same loads. Nothing the
model is judged on was a point of its fit.

The parameters of the whole run of 2026-12-22:

=================  ==========  ==========  ==========
Parameter          typical     slow_cold   fast_hot
=================  ==========  ==========  ==========
iunit at 27 C      0.3942 uA   0.3583 uA   0.4372 uA
slope              3287 ppm/K  3278 ppm/K  3297 ppm/K
rout of a unit     264 MOhm    1465 MOhm   153 MOhm
vref               0.650 V     0.650 V     0.650 V
err_i0, err_q0     0.005%      0.012%      0.001%
err_i1, err_q1     -0.005%     -0.014%     -0.002%
err_i2, err_q2     -0.001%     -0.003%     -0.001%
err_i3, err_q3     0.007%      0.021%      0.005%
=================  ==========  ==========  ==========

An ideal PTAT slope is 3332 ppm/K. On the schematic corners the I and Q segments are equal, because
only mismatch makes them differ. With the outputs held, every segment error stays under 0.03%. The
earlier fit, into the loads, read I segment 3 as 0.1% to 0.3% low. That came from reading each level
0.6 us after its change, while vcas still recovered from a large Q change, and from an output
resistance taken from a step down to 0.47 V, near the knee, where a unit conducts 2.6 times what it
does between 0.65 and 0.8 V. Both are in the design failures list.

What the model predicts, against the transistors (rows of the whole run of 2026-12-22, and ``make
model-corners`` of the same day for the 30 samples at slow_cold and fast_hot):

=============================================  ==========  =========  =========  =========
Figure                                         Limit       typical    slow_cold  fast_hot
=============================================  ==========  =========  =========  =========
RMS phase error, model minus transistors       0.3 deg     0.0017     0.0001     0.0038
worst state, model minus transistors           0.05 deg    0.0053     0.0016     0.0114
full scale at the corner's temperature         1%          0.001%     0.13%      0.12%
full scale at 0 and 60 C, worst channel        1%          0.03%      0.09%      0.13%
the same four, worst of 30 samples             as above    0.0035,    0.0012,    0.0073,
                                                           0.0068,    0.0034,    0.0129,
                                                           0.006%,    0.15%,     0.13%,
                                                           0.09%      0.30%      0.24%
=============================================  ==========  =========  =========  =========

The largest phase differences are at fast_hot, where the outputs sit furthest from the hold (up to
0.98 V at 5 units), so the model's linear output resistance most likely carries them. The 0.1% of
full scale at slow_cold and fast_hot is the bend of full scale in temperature. The model's law is
linear, with its slope taken from end to end through the 27 C point, and the held full scale at
slow_cold lies 0.12% under that line at -40 C.

A known-answer test checks the equations (one unit left out of I segment 1 gives 1.20 deg RMS). Two
planted slips reach the model rows. One in array_bias feeds I segment 1's driver from seg_i2, and the
model's own RMS phase error reads 10.12 to 10.18 deg at every corner. One in the model itself refers
its PTAT law to 0 C instead of 27 C, and the full scale at 0 and 60 C reads 9.8% off at every corner
(fault check of the whole run).

Yield and temperature
---------------------

nenbias/yield.py passes 1000 mismatch draws to the model as parameters. The draws come from the 30
fixed-seed samples of the transistor mismatch run at typical, where each sample's four level pairs
give its unit current and segment errors. The unit current and the eight segment errors are drawn
jointly, with the covariance of the 30 samples. The unit current is one draw for both channels,
because one vbn feeds both arrays. Each sample's errors are taken against its own unit, so their
unit-weighted sum is zero, and the joint draws keep that. ``make yield`` of 2026-12-22 (seed 2026)
printed:

============================================  ==============  ================  ================
Figure                                        Model,          Transistors,      Transistors,
                                              1000 draws      30 samples        300 samples
============================================  ==============  ================  ================
worst-state phase error, mean + 3 sigma       0.375 deg       0.351 deg         0.39 deg
largest worst state of a draw or sample       0.504 deg       0.286 deg
yield against 2.0 deg (stretch 1.0 deg)       100% (100%)
mean RMS phase error                          0.111 deg
I full scale, sigma                           4.58%           4.72%             5.7%
I/Q full-scale ratio, sigma                   0.36%           0.36%
unit current, sigma                                           4.68%
segment errors, sigma                                         0.42% to 0.66%
============================================  ==============  ================  ================

The 300-sample column is ``make mismatch-long`` of 2026-12-22, run on the tree before the model was
refitted. This release leaves every circuit of that run as it was. The model's 3 sigma lies 4% under
it and 7% over the 30 samples it was drawn from. With the segment errors drawn independently, as
before, the model gave 0.350 deg.

.. image:: plots/yield.png

The fine temperature sweep runs the model at the typical parameters from -40 to 85 C in 1 C steps
with both channels at full scale. Against T/300 it tracks within 0.40%, worst at -40 C, where the
tempco bench gives 0.32% at typical. The model's law is linear in T, so the sweep shows the slope's
error only, and the tempco bench at each corner remains the figure for tracking.

Tracking is not judged under mismatch in CI. ``make tempco-mismatch`` of 2026-12-23 on commit
d841c33, with all six blocks extracted, ran the tempco bench over the same 30 samples at typical:

=====================================  ==========
Figure                                 Value
=====================================  ==========
tracking against T/300, lowest         0.19%
tracking, mean                         0.53%
tracking, sigma                        0.26%
tracking, mean + 3 sigma               1.31%
tracking, largest sample               1.47%
samples over the 1.5% stretch          0 of 30
=====================================  ==========

The design review expected about 1.7% at -40 C from a 3-sigma offset of the OTA. The run does not
split the tracking error by cause. The 3% limit holds with a wide margin, and every sample meets the
1.5% stretch, the largest by 0.03%. The run of 2026-12-22, on the schematic core and array_bias,
gave 1.66% mean + 3 sigma with one sample over the stretch.

Phase error by effect
---------------------

``make yield`` also runs the model with one effect at a time, from the typical parameters:

=======================================================  ================  ==========================
Model run, one effect alone                              RMS phase error   worst state
=======================================================  ================  ==========================
quantisation (every error 0, no output conductance)      0.0599 deg        0.0599 deg
systematic segment errors of the typical fit             0.0602 deg        0.0604 deg
output resistance of the typical fit                     0.0628 deg        0.0726 deg
temperature, -40 and 85 C against 27 C                   under 0.0001 deg
mismatch, 1000 draws (errors 0, no output conductance)   0.109 deg (mean)  0.386 deg (mean + 3 sigma)
=======================================================  ================  ==========================

The first four leave the RMS figure at the quantisation floor. Mismatch is the only effect that
moves the phase error by more than a hundredth of a degree.

Quantisation and the systematic segment errors are checked against the drawn array alone (0.061 deg
RMS in the analog configuration) and the states bench (0.061 deg at every corner). Mismatch is checked
against the transistor mismatch runs (0.351 deg mean + 3 sigma over 30 samples, 0.39 deg over 300).
The output resistance is checked against the compliance bench, which moves full scale by 0.48% over
0.4 to 0.9 V at typical. In the model, temperature moves only full scale and, through the load
voltages, the output-resistance term, because the segment errors are fitted at one temperature.

Code changes
------------

A code change moves no bias line, but the steering gates' edges couple into the outputs. The settle
bench strobes the register through every change among words 0 to 3 in both directions (0 3 2 1 0 2 3
1 2 0 1 3 0) and prints, for each change and channel, the charge that the pin current carries beyond
the span between its old and new values (integrated over the first 50 ns), its peak there, and the
excursion of the VGA's 2x copy beyond its own old-to-new span. Worst over the twelve changes and both
channels (settle bench of the whole run of 2026-12-22):

============================================  ==========  ==========  ==========
Figure                                        typical     slow_cold   fast_hot
============================================  ==========  ==========  ==========
feedthrough charge into a load                11.2 fC     9.3 fC      11.6 fC
peak pin current beyond the span              -111 uA     -73 uA      -140 uA
VGA copy dip below its final value            9.8%        11.3%       8.9%
time the copy stays 1% outside its span       7.7 ns      9.9 ns      6.1 ns
VGA copy overshoot, change to 5 units         23.8%       46.0%       12.8%
settled to 1%, from the strobe edge           44.8 ns     44.8 ns     41.9 ns
============================================  ==========  ==========  ==========

The spike lasts a fraction of a nanosecond and flows out of the pin. The charge it carries is that
of one unit's current over about 28 ns, and the VGA's mirror, behind its 500 Ohm and 0.5 pF of
wire, turns it into a dip of about 10% for a few nanoseconds. The overshoot comes on changes that
take a channel to 5 units, whose final value is small, and lasts under 2.4 ns. A rerun of the bench
at typical with a 0.2 ns maximum step moved none of these figures by more than 1%.

Noise
-----

The noise bench runs .noise on the whole generator at word 1 (I 21 units, Q 14 units) into the VGA
loads, from 1 Hz to 10 MHz. The part common to I and Q only scales the vector. The part between
them moves the phase by sin(phi) cos(phi) (dQ/Q - dI/I), at phi = 33.75 deg. The bench starts
from the settled start-up's node voltages (nenbias.settled). ``make noise`` of 2026-12-23 on commit
d841c33, with all six blocks extracted, printed:

===============================  ==========  ==========  ==========
Figure, rms over 1 Hz to 10 MHz  typical     slow_cold   fast_hot
===============================  ==========  ==========  ==========
I current                        0.189%      0.215%      0.171%
Q current                        0.193%      0.220%      0.173%
common to I and Q                0.181%      0.205%      0.164%
between I and Q                  0.086%      0.104%      0.074%
phase                            0.023 deg   0.028 deg   0.020 deg
===============================  ==========  ==========  ==========

At typical the OTA gives 66% of the noise power of I, the core 18.5%, the array 11% and array_bias
4%. The rppd resistors make thermal noise (the PTAT resistor alone on an ideal 0.8 uA source gave
33.80 nV per root hertz, 4kTR of its 68.9 kOhm), and the PTAT resistor is 6% of the noise power of
I. The VGA load's own diode adds about 0.004% of I, because the cascoded sinks keep its noise out of
the delivered current. These splits come from noise runs with a summary point, made while the bench
was written on the schematic blocks, and are not repeated by ``make noise``.

Plots
-----

.. image:: plots/states.png

The 16 delivered vectors at the three corners and their phase errors (states bench).

.. image:: plots/tempco.png

I full scale against T/300 at the three corners (tempco bench).

.. image:: plots/settle.png

The delivered currents through the first code change of the settle bench (word 0 to word 3) at
typical, with the 1% bands of their final values. The switch gates' edge feedthrough reaches tens
of uA for under a nanosecond and is clipped.

Limits of the design
--------------------

The npn13G2 card states a VBE range of 0.65 to 0.96 V. The 8x devices run below it from room
temperature up, and the 1x device above about 35 C, so the PTAT slope, and with it the full-scale
tracking, rests on the card's extrapolation there. The tempco bench prints both (``signoff sim`` of
the tempco bench at the three corners, 2026-12-22):

==========  ==============  ==============  ==============
VBE (V)     -40 C, 1x / 8x  27 C, 1x / 8x   85 C, 1x / 8x
==========  ==============  ==============  ==============
typical     0.747 / 0.705   0.659 / 0.604   0.580 / 0.514
slow_cold   0.751 / 0.709   0.665 / 0.610   0.587 / 0.520
fast_hot    0.745 / 0.702   0.656 / 0.601   0.576 / 0.510
==========  ==============  ==============  ==============

Full scale is not trimmed. Under mismatch it has a sigma of 5.7% (300 samples of ``make
mismatch-long``, 2026-12-22), dominated by the npn pair's delta-VBE, while the I/Q ratio spreads by
only 0.38%. A per-channel gain trim is later work and must cover about 17% at 3 sigma.

The same mismatch moves vr, whose PTAT share follows the core current. Over the 30 samples of ``make
mismatch-corners`` (2026-12-22) at fast_hot, vr has a sigma of 5.6 mV, and the lowest sample leaves
the cascode 44.0 mV and the sink 49.5 mV over their saturation voltages at 0.4 V, against 60.0 and
61.2 mV at the corner itself. At slow_cold the lowest sample leaves 111.4 and 84.3 mV. The
worst-state phase error there is 0.46 deg mean + 3 sigma at slow_cold and 0.29 deg at fast_hot.
