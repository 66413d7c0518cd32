# nenbias

nenbias is a microwatt bias generator for the vector-sum phase shifter of an SG13G2 phased-array
receiver. It feeds the I and Q Gilbert-cell VGAs of one channel with a pair of PTAT tail currents
whose ratio sets one of 16 phase states (11.25 + 22.5 k degrees). One delta-VBE master current is
copied into a reference that biases 50 identical cascoded NMOS unit sinks of 0.4 uA, 25 for I and
25 for Q. Each channel steers 5, 14, 21 or 25 of its units to its output, so the ratio AQ/AI is a
ratio of integers set by matching alone, and full scale (10 uA at 27 C) follows T/300 so that the
VGA transconductance holds over temperature. A SystemVerilog register latches the 4-bit phase word
on a strobe and updates both magnitude codes and both sign bits on one edge.

## Block diagram

```
                 vdd
                  |
   +--------------+----------------+
   | ptat_core  (npn13G2 1:8, rppd) |<--- startup (feeds va at zero current)
   |   va, vb ---> ota ---> vbp ----+---> PMOS copies of the core PMOS (W 4 um, L 8 um)
   +--------------------------------+         |
          ota has its own rppd bias branch    v
                       array_bias: 2 copies into iref, level shift iref -> vbn,
                                   vcas one cascode VGS over a flat vr, pd inverters
                                              | iref, vbn, vcas, pdb
   pd ---> array_bias makes pdb, pdh ---> holds and cuts in the OTA, start-up, array_bias,
                                          the array's footer and seg_drivers
   phase[3:0], strobe, rst_n                  v
   ---> phase_register ---> seg_i[3:0] ---> seg_drivers ---> sink_array  reference of 4 units at iref
                       ---> seg_q[3:0] --->  (on/off gate     I: 25 units in 5+9+7+4 ---> iout_i
                                              pairs)          Q: 25 units in 5+9+7+4 ---> iout_q
                       ---> neg_i, neg_q (to the VGA quadrant switches)    unit sources on vsrc,
                                                                           one footer to vss
```

Every block is drawn, and every bench of the whole generator simulates the six extracted netlists;
only the top's own wiring is still an estimate (cells/nenbias.spice) until the blocks are assembled.

## Results

Every figure below comes from the whole `signoff run` of signoff/nenbias.toml and of the six block
configurations in the run of .ci/run on commit 7118f4b (2026-12-23, a clone with nothing beside it).
Every block is drawn, and every bench of the whole generator simulates the six extracted netlists
(capacitance only); only the top's own wiring is an estimate. The worst value over the corners
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs)
is given, with the corner where it occurred. Every row is met, and signoff/pending holds one
project item (release_op, below).

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| worst-state phase error, register and 16 words (function, function_typical) | at most 5.625 deg | 0.069 deg | fast_hot | all six extracted | met |
| RMS phase error over 16 states | at most 1.0 deg | 0.061 deg | fast_hot | all six extracted | met |
| RMS phase error of the drawn array alone | at most 1.0 deg | 0.061 deg | fast_hot | extracted | met |
| worst-state phase error, mean + 3 sigma of 30 fixed-seed samples | at most 2.0 deg (stretch 1.0) | 0.38 deg | typical | all six extracted | met |
| peak-to-peak vector amplitude | at most 0.5 dB | 0.087 dB | slow_cold | all six extracted | met |
| full scale against T/300, -40 to 85 C | at most 3% (stretch 1.5%) | 0.36% | fast_hot | all six extracted | met |
| full-scale shift, 1.08 to 1.32 V | at most 2% | 0.37% | typical | all six extracted | met |
| full-scale shift, outputs 0.4 to 0.9 V (max minus min) | at most 1% | 0.62% | fast_hot | all six extracted | met |
| sink and cascode VDS over VDSAT, output at 0.4 V (project rows) | at least 50 mV each | 58.5 mV, 59.8 mV | fast_hot | all six extracted | met |
| settling to 1% after a strobe | at most 500 ns | 143 ns | typical | all six extracted | met |
| supply current, delivered currents included | at most 40 uA | 31.5 uA | typical | all six extracted | met |
| start-up from zero under a 10 us ramp, -40 and 85 C | at most 50 us | 10.9 us | typical, -40 C | all six extracted | met |
| start-up released from the zero-current state at full supply, -40 and 85 C (project rows) | at most 50 us, started | 8.5 us | slow_cold, 85 C | all six extracted | met |
| OTA loop phase margin | at least 45 deg | 69.6 deg | fast_hot | all six extracted | met |
| OTA loop phase margin, beside the locked row (project row) | at least 60 deg | 69.6 deg | fast_hot | all six extracted | met |
| reference loop, 1% step of the reference current at iref: overshoot (project row) | at most 20% | 9.2% | typical | all six extracted | met |
| the same, settled within 1% of the step (project row) | at most 5 us | 1.56 us | typical | all six extracted | met |
| I and Q full scale at 27 C (project rows) | 9.5 to 10.5 uA at typical, 7 to 13 uA at every corner | 9.84 uA | typical | all six extracted | met |
| power-down supply current, vdd pin and delivered, -40 and 85 C (project rows) | at most 100 nA | 39.8 nA | fast_hot, 85 C | all six extracted | met |
| each delivered current in power-down, -40 and 85 C (project row) | at most 1 nA | 0.098 nA | fast_hot, 85 C | all six extracted | met |
| sleep, pd rising to both currents under 1% of full scale (project row) | at most 2 us | 0.015 us | slow_cold, -40 C | all six extracted | met |
| wake after a supply ramp, a 200 ns pulse and 24 us of power-down (project rows) | at most 20 us, awake | 2.55 us | slow_cold, 85 C | all six extracted | met |
| overshoot while waking, from pd falling, worst of three wakes (project row) | at most 10% | 5.3% | typical, 85 C | all six extracted | met |
| peak from vdd and both outputs while waking, from pd falling (project row) | at most 300 uA | 227 uA | fast_hot, 85 C | all six extracted | met |
| arrays and footer alone in power-down (project row of sink_array) | at most 10 nA | 6.5 nA | fast_hot | extracted | met |
| coupling from every moving net onto vbn, worst code change (project row) | at most 10 fF | 0.44 fF |  | extracted | met |
| coupling from every moving net onto vcas, worst code change (project row) | at most 10 fF | 1.58 fF |  | extracted | met |
| DRC and LVS of the six blocks, and their areas (their own configurations) | zero errors, match, each block's line | 0 errors, match, 12,917 um2 in all (run of a0a8336, under Layout) |  | drawn | met |
| core branch current against I(27 C) x T/300, the core alone under an ideal amplifier (project row) | at most 3% | 0.29% | fast_hot | extracted | met |
| OTA loop phase margin, the OTA alone around the schematic core (project row) | at least 60 deg | 69.9 deg | fast_hot | extracted | met |
| sink and cascode margin, array_bias alone (project row) | at least 50 mV | 57.9 mV | fast_hot | extracted | met |
| segment drivers alone: make-before-break overlap, leakage, power-down to the dump (project rows) | at least 0.2 ns, at most 20 nA, 1 | 0.54 ns, 15.1 nA, 1 | fast_hot | extracted | met |
| start-up alone released from the zero-current state, -40 and 85 C (project rows) | at most 50 us, started | 8.4 us | slow_cold, 85 C | extracted | met |
| Verilog-A model against transistors on RMS phase error, predicted | within 0.3 deg | 0.0040 deg | fast_hot | model | met |
| the same, every one of 30 fixed-seed samples (project row) | within 0.3 deg | 0.0037 deg | typical | model | met |
| model against transistors, worst state, signed (project row) | within 0.05 deg | 0.012 deg | fast_hot | model | met |
| model's full scale at the corner's temperature against the transistors' (project row) | within 1% | 0.20% | fast_hot | model | met |
| model's full scale at 0 and 60 C against the transistors' (project row) | within 1% | 0.17% | fast_hot | model | met |
| model's own RMS phase error (project row) | at most 1.0 deg | 0.065 deg | fast_hot | model | met |
| register testbench and reset test in Icarus | 0 failures | 0 |  | RTL | met |
| register setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 12.57 ns, 0.30 ns |  | routed | met |
| register route violations, and segment bits against seg_drivers (project row) | 0 | 0, 0 |  | routed | met |

The settling figure contains a 100 ns budget for the register's own gate delay, which the RTL
does not model. Measured from the strobe edge, the delivered currents settle in 43 ns.
Supply current does not depend on the state (the spread over the 16 words is under 0.003 uA),
because the sinks steer to a dump at vdd and never turn off. The quantisation of the unit counts
alone gives 0.060 deg and 0.088 dB, so the transistor figures above sit at that floor.

The model bench fits the Verilog-A model with both outputs of one instance held at 0.65 V: the four
level pairs, each read 3 us after its code change, full scale at -40, 27 and 85 C, and full scale at
0.5 and 0.8 V for the output resistance. In the same deck and mismatch draw it then judges the model
on what the fit never sees: the 16 words into the VGA loads, where each output sits at its own
voltage, and full scale into the loads at 0 and 60 C. The model predicts every state within 0.012
deg and full scale within 0.20% at every corner. Over 30 samples at slow_cold and fast_hot it last
predicted within 0.013 deg and 0.30% (`make model-corners`, 2026-12-22, on the tree before
power-down, not run again since). A slip in seg_drivers that feeds I segment 1's driver from seg_i2
moves the model's own RMS phase error to 10.1 deg or more, and a slip in the model that refers its
PTAT law to 0 C moves its full scale at 0 and 60 C by 9.8 to 9.9%, each at every corner (the fault
check of the same whole run). The 1000-draw yield and the split of
phase error by effect are in doc/datasheet.rst.

The compliance bench prints the saturation margins (VDS minus VDSAT) of the output stack with the
outputs at 0.4 V, from a replica of I segment 1 on the generator's own vbn and vcas, because the
extracted array's devices carry no names. It also prints vr. The first drawing left the sink 10.7 mV
and the cascode 23 mV at fast_hot. Now they keep:

| Corner | sink | cascode | switch drop | vr |
|---|---|---|---|---|
| typical | 75.2 mV | 90.0 mV | 2.1 mV | 193.4 mV |
| slow_cold | 92.1 mV | 121.8 mV | 5.1 mV | 185.8 mV |
| fast_hot | 58.5 mV | 59.8 mV | 1.8 mV | 199.0 mV |

The replica's source sits on the footer's rail as the units' do, so these margins carry the
footer's drop (2.3, 1.9 and 3.0 mV).

A slip that straps one of the three legs of vr's lower resistor in array_bias, netlist and floor
plan alike, leaves the sink 1.0 to 38 mV over the corners, while every locked row still passes. margin_sink catches it in
the fault check of the same whole run. Likewise the layout slip that puts tail_q1's track beside
vcas raises the vcas coupling to 54.8 fF, which only vcas_coupling catches (fault check of the
sink_array run).

![16 states](doc/plots/states.png)

![tracking](doc/plots/tempco.png)

The two plots are made by `make plots` (nenbias/plots.py) from the whole nenbias run, here the one
of .ci/run on commit c89c738: the 16
delivered I/Q vectors with their phase errors at the three corners, and the I full scale against
T/300. It also draws the settling waveform of doc/datasheet.rst, and `make yield` its histogram.

With pd high the generator holds vbp at vdd, cuts the OTA's bias branch and the start-up's leaker,
holds vbn and vcas at vss, opens the footer under every unit's source and steers every segment to
the dump. The register keeps latching, and when pd falls the start-up brings the loop back at the
word that it holds. At fast_hot 85 C the generator then draws 39.8 nA and each output 0.098 nA, and
the datasheet splits that by block. Overshoot and the peak drawn while waking are counted from the
edge of pd that starts each wake. A slip that ties the footer's gate to vdd makes the arrays alone
draw far more than their 10 nA share in power-down, which array_powerdown_supply catches, and a slip
that leaves the start-up's leaker gated on vdd is caught by powerdown_supply_cold at every corner
(fault checks of the run named above).

![wake](doc/plots/powerdown.png)

### Layout

All six blocks are drawn, each by one floor-plan script under layout/ that shares only the layers,
boxes, vias, kit-device loading and the check made before writing, of layout/shapes.py and
layout/kit_devices.py. Each has its own configuration with DRC, LVS, extraction, one row on the
block alone and its area (the lvs figure BLOCK.area_um2 of each configuration in the run of .ci/run
on commit a0a8336, 2026-12-24, in a fresh clone with the specification's folder beside it). Before a
block is written, layout/shapes.py checks that every part of its N+ Activ outside NWell lies within
20 um of a substrate tie (latch-up rule LU.b): the kit's deck, which signoff runs, passes a
diffusion of which any part is that near. The start-up's leaker rows, 30.74 um of N+ Activ each,
have a tie along each end.

| Block | Area | Budget | Configuration |
|---|---|---|---|
| sink_array | 7,269 um2 | 7,269 um2 | signoff/sink_array.toml |
| ptat_core | 930 um2 | 1,400 um2 | signoff/ptat_core.toml |
| ota | 1,901 um2 | 2,000 um2 | signoff/ota.toml |
| startup | 217 um2 | 250 um2 | signoff/startup.toml |
| array_bias | 2,045 um2 | 2,300 um2 | signoff/array_bias.toml |
| seg_drivers | 555 um2 | 600 um2 | signoff/seg_drivers.toml |
| all blocks | 12,917 um2 | 13,819 um2 | |

The assembly's wiring (1,100 um2) and the taper's 600 um2 are still to come, within 15,000 um2 in
all. `make layout` draws the blocks and `make plots` these pictures (layout/plot.py).

![sink_array](doc/plots/sink_array.png)

![ptat_core](doc/plots/ptat_core.png) ![ota](doc/plots/ota.png) ![startup](doc/plots/startup.png)

![array_bias](doc/plots/array_bias.png)

![seg_drivers](doc/plots/seg_drivers.png)

## Running it

The whole generator at typical, with the 16-state table:

    make states

On a fresh machine this also installs the Python packages of requirements.txt, compiles the
register and draws the blocks, because every bench of the whole generator simulates the six
extracted blocks. Another corner or bench: `make states CORNER=slow_cold`, `make bench
BENCH=loop CORNER=fast_hot`. `make layout` writes each drawn block to build/gds/BLOCK.gds and
prints the checks of its matching (the array's centroid offsets and ring, the core's npn centroid
and finger order, the OTA's quad and mirror order, the start-up's device sizes, array_bias's PMOS
row and divider centring, the drivers' row heights).

The test command, which CI runs after building everything from source:

    make check

It runs the pytest suite, then `signoff run` on each configuration in signoff/ (nenbias and
the six blocks' own: sink_array, ptat_core, ota, startup, array_bias and seg_drivers), then prints
signoff/pending. The whole of .ci/run took 895 s on an 8-core machine, in a fresh clone of commit
a0a8336 with the specification's folder beside it, on 2026-12-24. Every figure of its whole nenbias
run equals that of 7118f4b quoted above to the rounding given, but two of the model's rows at
fast_hot: the model against transistors on RMS phase error, 0.0039 deg, and the model's full scale
at 0 and 60 C against the transistors', 0.16%.

Longer runs are kept out of CI, and their results are recorded in doc/:
- `make crossings` runs each block's shortest bench at the crossings of the specification's ranges
  (extra/crossings.toml), recorded in doc/crossings.rst.
- `make mismatch-corners` runs the mismatch and compliance benches over 30 fixed-seed samples at
  slow_cold and at fast_hot, recorded under Mismatch below.
- `make tempco-mismatch` runs the tempco bench over 30 fixed-seed samples at typical, for the
  full-scale tracking under mismatch, recorded in doc/datasheet.rst.
- `make model-corners` runs the model bench over 30 fixed-seed samples at slow_cold and at fast_hot,
  recorded in doc/datasheet.rst.
- `make noise` runs the noise bench (the delivered noise at word 1, 1 Hz to 10 MHz) at the three
  corners, recorded in doc/datasheet.rst.
- `make mismatch-long` runs the mismatch bench and the full-scale split over 300 fixed-seed samples
  at typical (extra/mismatch_long.toml), recorded under Mismatch below.
- `make yield` runs the model bench and the 30-sample mismatch run at typical, then passes 1000
  draws to the model (nenbias/yield.py), splits the phase error by effect and sweeps full scale in
  1 C steps. Its results are recorded in doc/datasheet.rst.

`make crossings`, `make noise` and `make tempco-mismatch` were run again on 2026-12-23 with every
block extracted (the commits are named where their figures are given). `make mismatch-corners`,
`make model-corners`, `make mismatch-long` and `make yield` were not: their recorded figures belong
to the tree before power-down, with the schematic core, OTA, start-up and array_bias, and are kept
with that date.

`make model` compiles the Verilog-A model into build/model/, and `make flow` takes the register
through the OpenROAD flow alone.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench, with the register on Icarus |
| Icarus Verilog 13 | compiles rtl/phase_register.sv for d_cosim, and runs its testbench |
| OpenVAF | compiles the Verilog-A model for ngspice |
| OpenROAD flow scripts with Yosys and OpenROAD | synthesis, placement, clock tree, routing and timing of the register ($FLOW_HOME, platform ihp-sg13g2) |
| KLayout 0.30 | makes the kit's nmos PCells for the array, and runs the kit's DRC deck inside signoff |
| Magic and Netgen | extraction and LVS of the array, inside signoff |
| Python 3 with NumPy, pytest, Matplotlib and gdstk | the phase and coupling measurements, the model bench and yield driver, the gm/ID tables, the layout script, the tests and the plots |
| IHP SG13G2 PDK under $PDK_ROOT | sg13_lv MOS, npn13G2, rppd and cap_cmim models, PCells and rule decks |

While SIGNOFF OPEN is printed, the rows on signoff/pending are still open, and the release is not
signed off.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd, vss | supply | 1.08 to 1.32 V |
| iout_i, iout_q | current sink | channel tail currents, 5 to 25 units of 0.4 uA at 27 C |
| phase[3:0] | input | phase word k sets 11.25 + 22.5 k degrees |
| strobe | input | the rising edge latches phase and updates every output at once |
| rst_n | input | asynchronous reset, active low, loads word 0 |
| neg_i, neg_q | output | sign bits to the VGA quadrant switches, 1 for a negative weight |
| pd | input | power-down, active high, asynchronous; the register is not reset and still latches on strobe |

Phase must be set up 1.12 ns before the rising strobe (phase[2], slow corner) and held until
0.18 ns before it (phase[3], fast corner), at the pins of the routed register with a 5% derate. A
negative hold time means that a controller may launch the next word from the same edge as the
strobe. The flow times phase with a minimum input delay of 0 ns for that reason, because phase[3]
reaches neg_q through no logic.

## Codes

Segments hold 5, 9, 7 and 4 units (seg[0] to seg[3]) and are switched as a thermometer, so a channel
carries 5, 14, 21 or 25 units. With quadrant q = k[3:2] and step j = k[1:0], the I level is j in
quadrants 0 and 2 and 3 - j in quadrants 1 and 3, and Q takes the opposite level. Level 0 is 25
units (seg 1111) and level 3 is 5 units (seg 0001). neg_i = k[3] xor k[2] and neg_q = k[3]. For
example, k = 4 (101.25 deg) gives I 5 units with neg_i = 1 and Q 25 units.

## Design notes

The core runs 0.8 uA a branch at 27 C through eight rppd legs of 16.69 um by 0.5 um (about 68.9 kOhm
at typical, the width of vr's divider) above the 8x npn13G2 side. The OTA that forces va = vb takes
its bias from its own rppd branch, never from vbp: about 260 kOhm into a diode of ten fingers at 3.6
uA, which the tail and the output sinks copy finger for finger, so the drawn resistor is a tenth of
the 2.6 MOhm that one finger would need. Its Miller cap is a 25 um by 25 um cap_cmim with an rppd
nulling resistor. Every PMOS on vbp
(two in the core, two for the array reference, one for the vcas generator, two for the vr diode,
and the start-up sense) is W 4 um, L 8 um with no cascode, so a supply step moves their drains
alike. The segment drivers (seg_drivers) raise each switch gate at once and lower it late, so the
steering switch that turns on conducts before the other lets go, and in power-down they steer every
segment to the dump.

### Output stack

Each unit is a sink (W 7 um, L 6 um) under a cascode (W 4.5 um, L 3 um), and each segment steers
through a pair of W 3 um switches. At 0.4 V on the output the switch drops a few millivolts and the
two devices share the rest. PSP's saturation voltage cannot fall below 3.91 kT/q (121 mV at 85 C),
so both devices run near weak inversion, where their VDSAT is within 20 mV of that floor, and each
is left at least 50 mV over it. The sink's area keeps its mismatch under that of the first cut's
W 1 um, L 8 um sink at gm/ID 12, and the cascode's length holds the compliance shift near 0.6%,
because a weak-inversion sink's output conductance is 0.5 to 0.7 of its current a volt near the knee.

The sinks' drain voltage vr must then sit near 0.2 V at both temperature ends. A PTAT vr would be
too low cold and too high hot, so vr takes a VBE share as well:
vr = Rp (Icas + VBE/R2), with Rp = R1 || R2, where Icas is the 0.8 uA PTAT copy through two
cascode replicas and VBE comes from an npn13G2 diode on two more copies. The two slopes cancel,
and vr rises only from 0.185 to 0.200 V between -40 and 85 C at typical. Both terms are ratios of
rppd, so the sheet-resistance corner drops out: R1 and R2 are 3 and 16 legs of one 85.9 um leg,
interleaved with R1 at the row's centre. vcas is one replica cascode VGS above vr.

In weak inversion the sink needs only 0.13 V of VGS at fast_hot, so vbn lies below vr and the
reference stack can no longer be diode-connected through its own cascode. The reference is fed at
its own node, iref, and a long NMOS diode in array_bias drops iref to vbn, where a narrow sink
(W 1 um) carries its current, 1.6% of the reference's. That keeps the reference cascode saturated,
and vbn remains the one slow node of the loop. The small sink sees vbn rather than vr on its drain,
so its current is a few percent off the units' law, which reaches full scale only as 1.6% of that.

Each device's reason is given beside it in cells/. The gm/ID tables behind the sizes are built by
`make gmid` (nenbias/gmid.py, from ngspice sweeps of sg13_lv NMOS and PMOS) into build/gmid/.

### Start-up

The loop has a second stable state at zero current. With va and vb at 0 V the OTA's input pair and
tail carry nothing, and its output PMOS holds vbp at vdd, so a start-up that pulls on vbp fights the
OTA and can lose. Ours feeds the 1x diode instead. A sense PMOS on vbp (the core's W and L) works
against four long leaker NMOS, so its drain stays low while the core is dead and turns on a
W 0.15 um, L 10 um PMOS that drives 0.2 to 0.9 uA into va. va rises to a VBE with vb still at 0 V, so
the OTA wakes up unbalanced and pulls vbp down by itself. Once the core runs, the sense drain sits
within 60 mV of vdd and the injector leaks under 12 pA into va.

The release bench holds the generator in that state with the supply up (vbp at vdd, va, vb and the
OTA's first-stage output at 0 V) and lets go. It starts within 8.6 us at every corner at -40
and 85 C, and within 8.1 us at every crossing (doc/crossings.rst), where the first cut never
started at -40 C. A DC operating point from that state gives no figure: with source stepping and the
transient operating point turned off, which ramp the supplies, ngspice finds no solution from that
nodeset, so that point stays on signoff/pending.

### Layout

sink_array is drawn by layout/sink_array.py, a short gdstk script, from kit nmos PCells that
layout/kit_devices.py makes through KLayout. The 54 active units (50 output units and the 4 of the
reference) fill a 6 x 9 grid at a pitch of 11.0 um by 8.7 um, every unit a translated copy of one
cell with the sink and cascode side by side. I and Q units alternate like a checkerboard. A compact
reference block at the centre leaves no placement whose segments all balance on a 9-wide grid, so
the reference units sit point-symmetric about the centre, 1.8 pitch out. Each segment's centroid
lies within 0.5/N pitch of the centre on each axis (N its unit count), which is the floor for an odd
count:

| Segment | i0 | i1 | i2 | i3 | q0 | q1 | q2 | q3 | rf |
|---|---|---|---|---|---|---|---|---|---|
| units | 5 | 9 | 7 | 4 | 5 | 9 | 7 | 4 | 4 |
| offset x, y (pitch) | 0, -0.100 | 0, -0.056 | 0, +0.071 | 0, 0 | 0, +0.100 | 0, +0.056 | 0, -0.071 | 0, 0 | 0, 0 |

A ring of dummy stripes closes the grid, so every active unit has a drawn device on all four sides.
Each row ends in a dummy cascode on the left and a dummy sink on the right, and each column has a
short stub of both (W 1 um, the units' lengths) above and below. All dummy gates are at vss and each
dummy keeps one floating node, so that LVS does not drop it. The script stops if any active place
lacks a neighbour, beside its centroid check.

Inside a row the tail tracks run in Metal2 over the devices, one track position a tail, so a unit
joins its segment only by where its Via1 lands. The six tails that move on a code change take the
lowest tracks, then come the static tails (segment 0 of each channel and the reference), a vss
shield line, the vcas line, and vbn on Metal1 over the sink gate contacts. Metal1 plates at vss
cover the sink and cascode gates, and a vss Metal2 cover lies over every vbn line and the rail
above it, because the next row's lowest track otherwise saw vcas and vbn across 3 um. The buses of
vss, vcas, vbn and the reference tail, the reference switch replica and the iref pin are on the
left, where nothing moves. The tail buses, the steering pairs, the outputs and vdd are on the right.
Under every row a Metal1 rail, vsrc, takes the unit sources beside a narrow substrate tap for the
bodies, and a vsrc bus on the left joins the rails to the footer, which sits in the free corner
below the reference's switch replica.

seg_drivers is a strip of eight driver rows beside the steering pairs, each row at the height of
the pair it drives and in the same order, so each switch line runs straight across. array_bias
puts the five vbp copies in one row in the core PMOS's orientation between dummies, the two cascode
replicas side by side, vr's 19 legs in one row with a dummy at each end, and the vr diode as the
kit's own npn13G2 cell.

### Mismatch

`make mismatch-long` of 2026-12-22 ran the mismatch bench and the full-scale split over 300
fixed-seed samples at typical, with the drawn array extracted, before the core's resistor was redrawn
at 0.5 um and before the OTA's bias branch changed. The worst-state phase error is
0.39 deg mean + 3 sigma (0.35 deg over the 30 samples of CI, and 0.46 deg over 300 with the first
drawing's unit), and the I full scale at word 0 has a mean of 9.88 uA and a sigma of 5.7%. The split
bench (benches/fullscale_split.sp) prints, from one operating point a sample, the factors of full
scale:

| Part | What varies | Sigma |
|---|---|---|
| core, npn pair | delta-VBE between the 1x and 8x sides (2.96 mV on 55.1 mV) | 5.4% |
| core, OTA offset | 1.03 mV input offset, at 1.9% of full scale a millivolt | 1.9% |
| core, PTAT resistor | rppd, 268 um by 1 um | 0.11% |
| reference copies | two vbp copies against the core PMOS pair | 0.36% |
| reference units | 25 output units against the 4 reference units and the level shift's sink | 0.70% |
| whole, root sum of squares | | 5.7% |

The npn pair's VBE mismatch dominates, ahead of the OTA offset. None of it reaches the phase rows,
because I and Q share vbn (their ratio spreads by 0.38%). The per-channel gain trim that follows
must cover about 17% of full scale at 3 sigma. Nothing was resized for this, because no row judges
absolute full scale under mismatch.

`make mismatch-corners` of 2026-12-22 ran the mismatch and compliance benches over the same 30
fixed-seed samples at slow_cold and at fast_hot, with the drawn array extracted. The 30-sample run
of CI at typical is given beside them:

| Figure | typical | slow_cold | fast_hot |
|---|---|---|---|
| worst-state phase error, mean + 3 sigma | 0.35 deg | 0.46 deg | 0.29 deg |
| compliance shift, largest sample | | 0.254% | 0.627% |
| sink margin at 0.4 V, lowest sample (sigma) | | 84.3 mV (3.8 mV) | 49.5 mV (4.9 mV) |
| cascode margin at 0.4 V, lowest sample (sigma) | | 111.4 mV (4.7 mV) | 44.0 mV (6.0 mV) |
| vr, sigma | | 4.1 mV | 5.6 mV |

The margin rows hold the corners themselves. Under mismatch the lowest of the 30 samples at
fast_hot leaves the cascode 44 mV and the sink 49.5 mV, still saturated. vr's spread is consistent
with its PTAT share (about 0.1 V) following the core current, whose sigma is set by the npn pair
(below), but no split of vr was run. Phase error is largest cold, because the units' gm/ID, and with
it the weight of their threshold mismatch, rises as temperature falls.

The model's yield driver draws the unit current and the eight segment errors jointly, with the
covariance of the 30 samples. `make yield` of 2026-12-22 gives 0.375 deg mean + 3 sigma over 1000
draws, against 0.351 deg for the 30 samples and 0.39 deg for the 300 of `make mismatch-long`.
`make tempco-mismatch` of the same day ran the tempco bench over the 30 samples at typical: full-scale
tracking against T/300 is 1.66% mean + 3 sigma (largest sample 1.53%, worst at -40 C), so one sample
in 30 misses the 1.5% stretch while the 3% limit holds.

## Documents

- doc/datasheet.rst: the datasheet, with the results at every corner, the model and its yield, and
  the split of phase error by effect.
- doc/design_review.rst: the review of the plan, with the case, fix and covering run of each finding.
- doc/failures.rst: every design failure met, with its cause and fix.
- doc/crossings.rst: the crossings run, with every figure it printed.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top nenbias.spice |
| benches/ | plain ngspice decks, one a bench, and the VGA load |
| layout/ | the array's gdstk script, its kit devices and its picture |
| rtl/ | phase_register.sv and its self-checking testbench |
| model/ | the Verilog-A model of the two outputs |
| flow/ | the register's configuration, constraints and hooks for the OpenROAD flow |
| nenbias/ | phase.py (phase and amplitude from delivered currents), coupling.py (coupling of the moving nets onto vbn and vcas in the extracted array), model.py (the model bench), yield.py (the model's yield and temperature sweeps), logic.py and flow.py (the register's command benches), gmid.py and plots.py |
| tests/ | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the configurations of the whole generator and of each block, and the pending list |
| extra/ | configurations for the long runs outside CI |
