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
   | ptat_core  (npn13G2 1:8, rppd) |<--- startup (pulls vbp low at zero current)
   |   va, vb ---> ota ---> vbp ----+---> PMOS copies of the core PMOS (W 4 um, L 8 um)
   +--------------------------------+         |
          ota has its own rppd bias branch    v
                                  array_bias: 2 copies into vbn, vcas generator, segment drivers
                                              | vbn, vcas, on/off gate pairs
   phase[3:0], strobe, rst_n                  v
   ---> phase_register ---> seg_i[3:0] ---> sink_array  reference of 4 units at vbn
                       ---> seg_q[3:0] --->             I: 25 units in 5+9+7+4 ---> iout_i
                                                        Q: 25 units in 5+9+7+4 ---> iout_q
                       ---> neg_i, neg_q (to the VGA quadrant switches)
```

## Results

Every figure below comes from the schematic (no layout is drawn yet) and from one whole
`signoff run signoff/nenbias.toml` of 2026-12-21 on this tree. The worst value over the corners
typical (tt, 1.2 V, 27 C), slow_cold (ss, 1.08 V, -40 C, wcs) and fast_hot (ff, 1.32 V, 85 C, bcs) is
given, with the corner where it occurred.

| Row | Limit | Figure | Where | Status |
|---|---|---|---|---|
| worst-state phase error, register and 16 words (function, function_typical) | at most 5.625 deg | 0.065 deg | fast_hot | met |
| RMS phase error over 16 states | at most 1.0 deg | 0.061 deg | fast_hot | met on the schematic, extraction pending |
| worst-state phase error, mean + 3 sigma of 30 fixed-seed samples | at most 2.0 deg (stretch 1.0) | 0.50 deg | typical | met |
| peak-to-peak vector amplitude | at most 0.5 dB | 0.087 dB | slow_cold | met on the schematic, extraction pending |
| full scale against T/300, -40 to 85 C | at most 3% (stretch 1.5%) | 0.33% | slow_cold | met |
| full-scale shift, 1.08 to 1.32 V | at most 2% | 0.17% | fast_hot | met |
| full-scale shift, outputs 0.4 to 0.9 V | at most 1% | 0.27% | fast_hot | met |
| settling to 1% after a strobe | at most 500 ns | 119 ns | slow_cold | met on the schematic, extraction pending |
| supply current, delivered currents included | at most 40 uA | 27.1 uA | typical | met |
| start-up from zero under a 10 us ramp, -40 and 85 C | at most 50 us | 11.2 us | slow_cold, 85 C | met |
| OTA loop phase margin | at least 45 deg | 75 deg | fast_hot | met |
| I and Q full scale at 27 C (project row) | 9.5 to 10.5 uA | 10.07 uA | typical | met |
| model against transistors | within 0.3 deg | | | not built |
| register bench, setup and hold slack, route violations | | | | not built |

The settling figure contains a 100 ns budget for the register's own gate delay, which the RTL
does not model. Measured from the strobe edge, the delivered currents settle in 19 ns.
Supply current does not depend on the state (the spread over the 16 words is under 0.01 uA),
because the sinks steer to a dump at vdd and never turn off. The quantisation of the unit counts
alone gives 0.060 deg and 0.088 dB, so the transistor figures above sit at that floor.

![16 states](doc/plots/states.png)

![tracking](doc/plots/tempco.png)

The two plots are made by `python3 -m nenbias.plots` from the same run: the 16 delivered I/Q
vectors with their phase errors at the three corners, and the I full scale against T/300.

## Running it

The whole generator at typical, with the 16-state table:

    make states

Another corner or bench: `make states CORNER=slow_cold`, `make bench BENCH=loop CORNER=fast_hot`.

The test command, which CI runs after building everything from source:

    make check

It runs the pytest suite, then `signoff run` on each configuration in signoff/, then prints
signoff/pending. The whole of .ci/run took 76 s on an 8-core machine, in a fresh clone on 2026-12-21.

## Tools

| Tool | Use |
|---|---|
| signoff | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 with XSPICE d_cosim | every bench, with the register on Icarus |
| Icarus Verilog 13 | compiles rtl/phase_register.sv for d_cosim |
| Python 3 with NumPy, pytest and Matplotlib | the phase measurement, the gm/ID tables, the tests and the plots |
| IHP SG13G2 PDK under $PDK_ROOT | sg13_lv MOS, npn13G2, rppd and cap_cmim models |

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

Setup and hold times of phase against strobe will be given here once the register has been through
the flow. The flow must time phase with a minimum input delay of 0 ns, because a controller may
launch the next word from the same edge as the strobe, and phase[3] reaches neg_q with no decode
delay.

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

Known open points of this first cut:
- The loop starts without the start-up cell. The OTA has its own bias, so with the core dead its
  input pair is off and its output stage pulls vbp down, which turns the core on. A DC operating
  point of the core and OTA alone at typical, with vbp nodeset at vdd and va and vb at 0 V,
  converged to the running point.
  The startup bench therefore shows the generator starting, but it does not prove the start-up cell,
  which stays as a second path.
- Full scale spreads widely with mismatch. Over the 30 samples of the mismatch bench in the run
  above, the I full scale at word 0 has a mean of 10.23 uA and a sigma of 4.7%. One part is the
  OTA's offset, which a separate 30-sample run of the loop put near 1 mV sigma (1.8% of full scale
  a millivolt). The other parts have not been separated yet.
  No row judges absolute full scale under mismatch, and the phase rows are unaffected because I and
  Q share the reference, but the spread will set the range of the per-channel gain trim.

## Documents

- doc/design_review.rst: the review of the plan, with the case, fix and covering run of each finding.
- doc/failures.rst: every design failure met, with its cause and fix.

## Layout of the repository

| Folder | Contents |
|---|---|
| cells/ | one SPICE subcircuit a block, and the top nenbias.spice |
| benches/ | plain ngspice decks, one a bench, and the VGA load |
| rtl/ | phase_register.sv |
| nenbias/ | phase.py (phase and amplitude from delivered currents) and gmid.py |
| tests/ | pytest cases, with their input tables in tests/cases/ |
| signoff/ | the locked limits, the project's configuration and the pending list |
