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
                                  array_bias: 2 copies into vbn, vcas generator, segment drivers
                                              | vbn, vcas, on/off gate pairs
   phase[3:0], strobe, rst_n                  v
   ---> phase_register ---> seg_i[3:0] ---> sink_array  (drawn) reference of 4 units at vbn
                       ---> seg_q[3:0] --->             I: 25 units in 5+9+7+4 ---> iout_i
                                                        Q: 25 units in 5+9+7+4 ---> iout_q
                       ---> neg_i, neg_q (to the VGA quadrant switches)
```

## Results

Every figure below comes from one whole `signoff run` of signoff/nenbias.toml and one of
signoff/sink_array.toml, both of 2026-12-21 on this tree. sink_array is drawn, and every bench of
the whole generator simulates its extracted netlist (capacitance only), while the core, OTA,
start-up and array_bias stay schematic. signoff therefore marks these rows "met on the schematic".
The worst value over the corners typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs) and
fast_hot (ff, 1.32 V, 85 C, bcs) is given, with the corner where it occurred.

| Row | Limit | Figure | Where | Netlist | Status |
|---|---|---|---|---|---|
| worst-state phase error, register and 16 words (function, function_typical) | at most 5.625 deg | 0.065 deg | fast_hot | array extracted | met |
| RMS phase error over 16 states | at most 1.0 deg | 0.061 deg | fast_hot | array extracted | met |
| RMS phase error of the drawn array alone | at most 1.0 deg | 0.061 deg | fast_hot | extracted | met |
| worst-state phase error, mean + 3 sigma of 30 fixed-seed samples | at most 2.0 deg (stretch 1.0) | 0.50 deg | typical | array extracted | met |
| peak-to-peak vector amplitude | at most 0.5 dB | 0.089 dB | fast_hot | array extracted | met |
| full scale against T/300, -40 to 85 C | at most 3% (stretch 1.5%) | 0.33% | slow_cold | array extracted | met |
| full-scale shift, 1.08 to 1.32 V | at most 2% | 0.17% | fast_hot | array extracted | met |
| full-scale shift, outputs 0.4 to 0.9 V (max minus min) | at most 1% | 0.42% | fast_hot | array extracted | met |
| settling to 1% after a strobe | at most 500 ns | 146 ns | slow_cold | array extracted | met |
| supply current, delivered currents included | at most 40 uA | 27.2 uA | typical | array extracted | met |
| start-up from zero under a 10 us ramp, -40 and 85 C | at most 50 us | 11.2 us | slow_cold, 85 C | array extracted | met |
| start-up released from the zero-current state at full supply, -40 and 85 C (project rows) | at most 50 us, started | 8.0 us | slow_cold, 85 C | array extracted | met |
| OTA loop phase margin | at least 45 deg | 75 deg | fast_hot | array extracted | met |
| I and Q full scale at 27 C (project rows) | 9.5 to 10.5 uA at typical, 7 to 13 uA at every corner | 10.07 uA | typical | array extracted | met |
| coupling from the steering gates onto vbn, worst code change (project row) | at most 10 fF | 0 fF | | extracted | met |
| DRC and LVS of sink_array | zero errors, match | 0 errors, 145 devices match | | drawn | met |
| Verilog-A model against transistors on RMS phase error | within 0.3 deg | 0.000005 deg | fast_hot | model | met |
| the same, every one of 30 fixed-seed samples (project row) | within 0.3 deg | 0.0009 deg | typical | model | met |
| model against transistors, worst state, signed (project row) | within 0.05 deg | 0.00004 deg | fast_hot | model | met |
| model's full scale against the transistors' (project row) | within 1% | 0.16% | slow_cold | model | met |
| model's own RMS phase error (project row) | at most 1.0 deg | 0.061 deg | fast_hot | model | met |
| register testbench and reset test in Icarus | 0 failures | 0 of 2193 checks | | RTL | met |
| register setup and hold slack, slow and fast corners, 5% derate | at least 0 ns | 12.57 ns, 0.30 ns | | routed | met |
| register route violations, and segment bits against array_bias (project row) | 0 | 0, 0 | | routed | met |

The settling figure contains a 100 ns budget for the register's own gate delay, which the RTL
does not model. Measured from the strobe edge, the delivered currents settle in 46 ns.
Supply current does not depend on the state (the spread over the 16 words is under 0.02 uA),
because the sinks steer to a dump at vdd and never turn off. The quantisation of the unit counts
alone gives 0.060 deg and 0.088 dB, so the transistor figures above sit at that floor.

The model bench fits the Verilog-A model to one instance of the generator in one deck, and then
runs it for the 16 words into the same loads, so its agreement with that instance is close to
exact by construction. What the model adds is the 1000-draw yield (0.435 deg mean + 3 sigma against
the transistors' 0.501 deg) and the split of phase error by effect, both in doc/datasheet.rst. A
slip in array_bias that feeds I segment 1's driver from seg_i2 moves the model's own RMS phase error
to 10.2 deg at every corner (the fault check of the same whole run).

The compliance bench also prints the saturation margins (VDS minus VDSAT) of the output stack with
the outputs at 0.4 V, from a replica of I segment 1 on the generator's own vbn and vcas, because the
extracted array's devices carry no names. The sink keeps 10.7 mV and the cascode 23 mV at
fast_hot, the tightest corner. The steering switch works in triode and drops at most 8.5 mV
(slow_cold).

![16 states](doc/plots/states.png)

![tracking](doc/plots/tempco.png)

The two plots are made by `make plots` (nenbias/plots.py) from the whole nenbias run: the 16
delivered I/Q vectors with their phase errors at the three corners, and the I full scale against
T/300. It also draws the settling waveform of doc/datasheet.rst, and `make yield` its histogram.

![sink_array](doc/plots/sink_array.png)

The drawn array (5740 um2) is made by `make layout`, and `make plots` draws this picture of it
(layout/plot.py).

## Running it

The whole generator at typical, with the 16-state table:

    make states

Another corner or bench: `make states CORNER=slow_cold`, `make bench BENCH=loop CORNER=fast_hot`.
The drawn array is written to build/gds/sink_array.gds by

    make layout

which prints each segment's centroid offset. The benches of the whole generator need it, because
they simulate the extracted array.

The test command, which CI runs after building everything from source:

    make check

It runs the pytest suite, then `signoff run` on each configuration in signoff/ (nenbias and
sink_array), then prints signoff/pending. The whole of .ci/run took 607 s on an 8-core machine,
in a fresh clone on 2026-12-22, and gave the same figures as the whole run of 2026-12-21 quoted
above.

Two longer runs are kept out of CI, and their results are recorded in doc/:
- `make crossings` runs each block's shortest bench at the crossings of the specification's ranges
  (extra/crossings.toml), recorded in doc/crossings.rst.
- `make mismatch-long` runs the mismatch bench and the full-scale split over 300 fixed-seed samples
  at typical (extra/mismatch_long.toml), recorded under Mismatch below.
- `make yield` runs the model bench and the 30-sample mismatch run at typical, then passes 1000
  draws to the model (nenbias/yield.py), splits the phase error by effect and sweeps full scale in
  1 C steps. Its results are recorded in doc/datasheet.rst.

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

The core runs 0.8 uA a branch at 27 C through a 268 um by 1 um rppd (68.9 kOhm at typical) above the
8x npn13G2 side. The OTA
that forces va = vb takes its bias from its own rppd branch, never from vbp, and its Miller cap is a
25 um by 25 um cap_cmim with an rppd nulling resistor. Every PMOS on vbp (two in the core, two for
the array reference, one for the vcas generator and the start-up sense) is W 4 um, L 8 um with no
cascode, so a supply step moves their drains alike. vcas sits one cascode VGS above a PTAT voltage
made in rppd, so the sinks keep their saturation margin at every corner and the resistor corner
cancels against the core's. The segment drivers pull up fast and down slowly, so the steering
switch that turns on conducts before the other lets go.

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
OTA's first-stage output at 0 V) and lets go. It starts within 8.0 us at every corner at -40
and 85 C, and within 7.8 us at every crossing (doc/crossings.rst), where the first cut never
started at -40 C. A DC operating point from that state gives no figure: with source stepping and the
transient operating point turned off, which ramp the supplies, ngspice finds no solution from that
nodeset, so that point stays on signoff/pending.

### Layout

sink_array is drawn by layout/sink_array.py, a short gdstk script, from three kit nmos PCells that
layout/kit_devices.py makes through KLayout. The 50 output units, the 4 reference units and 10
dummies sit on one 8 x 8 grid at a pitch of 9.2 um by 7.6 um, every unit as a translated copy of one
cell. I and Q units alternate like a checkerboard, the reference fills the four centre places and the
dummies sit on the edge. Each dummy is a unit with gates and drain on its source and a floating middle
node, as the schematic has it. Each segment's centroid lies within 0.5/N pitch of the centre on each
axis (N its unit count), which is the floor for an odd count on an even grid:

| Segment | i0 | i1 | i2 | i3 | q0 | q1 | q2 | q3 |
|---|---|---|---|---|---|---|---|---|
| units | 5 | 9 | 7 | 4 | 5 | 9 | 7 | 4 |
| offset x, y (pitch) | +0.100, -0.100 | +0.056, -0.056 | -0.071, +0.071 | 0, 0 | -0.100, -0.100 | -0.056, -0.056 | +0.071, +0.071 | 0, 0 |

vbn and vcas run in Metal2 along every row. Each row channel has one Metal2 track position per tail
net, so a unit joins its segment only by where its via lands, and the tails reach the steering pairs
on vertical Metal3 buses at the right. The steering gates leave on short stubs at the far edge, so
the extraction finds no capacitance at all between any of them and vbn. The two tracks next to vbn
carry tails that never move (the reference's and I segment 0's). A switching tail puts at most
5.2 fF on vbn, which the settle bench simulates with the rest of the extracted array.

### Mismatch

`make mismatch-long` of 2026-12-21 ran the mismatch bench and the full-scale split over 300
fixed-seed samples at typical, with the drawn array extracted. The worst-state phase error is
0.46 deg mean + 3 sigma (0.50 deg over the 30 samples of CI), and the I full scale at word 0 has a
mean of 10.09 uA and a sigma of 5.7%. The split bench (benches/fullscale_split.sp) prints, from one
operating point a sample, the factors of full scale. It was then given delta-VBE and the resistor as
well and run alone on the same 300 draws (`signoff sim extra/mismatch_long.toml split --samples 300`
on this tree), which gave the same full scale to four digits and the spreads below.

| Part | What varies | Sigma |
|---|---|---|
| core, npn pair | delta-VBE between the 1x and 8x sides (2.96 mV on 55.1 mV) | 5.4% |
| core, OTA offset | 1.03 mV input offset, at 1.9% of full scale a millivolt | 1.9% |
| core, PTAT resistor | rppd, 268 um by 1 um | 0.11% |
| reference copies | two vbp copies against the core PMOS pair | 0.36% |
| reference units | 25 output units against the 4 reference units | 0.88% |
| whole, root sum of squares | | 5.8% |

The npn pair's VBE mismatch dominates, ahead of the OTA offset that the first cut had named. The
branch PMOS pair (0.55% between the two core branches) moves delta-VBE by less than 0.01% in this
run. None of it reaches the phase rows, because I and Q share vbn (their ratio spreads by 0.49%).
The per-channel gain trim that follows must cover about 17% of full scale at 3 sigma. Nothing was
resized for this, because no row judges absolute full scale under mismatch.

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
| nenbias/ | phase.py (phase and amplitude from delivered currents), coupling.py (gate coupling onto vbn from the extracted array), model.py (the model bench), yield.py (the model's yield and temperature sweeps), logic.py and flow.py (the register's command benches), gmid.py and plots.py |
| tests/ | pytest cases with their inputs in tests/cases/, and the planted faults in tests/faults/ |
| signoff/ | the locked limits, the two configurations and the pending list |
| extra/ | configurations for the long runs outside CI |
