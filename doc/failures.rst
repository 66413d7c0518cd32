Design failures
===============

Each failure met while building nenbias, with its cause and the fix. The newest is at the end.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - What failed
     - Cause
     - Fix
   * - The phase register stayed unknown after a reset held low from time zero in the d_cosim run.
     - Icarus sees the asynchronous reset only on its falling edge, and the bridge hands over rst_n already
       low, so no edge ever reached the flip-flops.
     - Benches assert rst_n with a real falling edge 1 ns after the start, as a power-on reset controller does.
   * - The rppd instance of the core gave "unknown subckt".
     - The kit's rppd has a third terminal (bn) for the substrate.
     - Every rppd instance ties bn to vss.
   * - The core ran 0.805 uA a branch with a 264 um rppd sized by hand.
     - The simulated delta-VBE is 55.1 mV, a little above NF VT ln 8 from the card's NF.
     - The rppd is 268 um long, which gives 0.8005 uA in the closed loop at typical.
   * - The OTA drew 3.05 uA against its 2.8 uA budget.
     - Its output sinks sit at vbp and carry 13% more than the bias diode through channel-length
       modulation.
     - A longer bias resistor, which brings the OTA to 2.78 uA at typical.
   * - The OTA's systematic offset reached 159 uV at fast_hot (0.24% of full scale).
     - The output PMOS ran at another current density than the mirror, because of the extra sink current.
     - 21 output fingers against the mirror's 2, which keeps it under 51 uV at every corner.
   * - The OTA's random offset was 1.76 mV sigma (3.2% of full scale).
     - The input pair and mirror were too small.
     - Pair W 8 um L 8 um and mirror L 4 um, for 1.06 mV sigma over 30 samples.
   * - After that the loop kept only 31 to 41 degrees of phase margin.
     - The larger pair and mirror load the first stage, and the 15 um by 15 um Miller cap was too small.
     - A 25 um by 25 um cap_cmim, for 75 to 82 degrees (20 um by 20 um gave only 58 at fast_hot).
   * - The supply bench found no value at the nominal supply at fast_hot.
     - There the nominal supply is the end of the sweep, and a value saved at the operating point is
       lost after the sweep.
     - The nominal current is taken from the operating point into a control variable.
   * - The first driver pull-down (L 2 um) left only 0.2 ns of make-before-break margin.
     - The switch gate that turns off fell almost as fast as the other rose.
     - L 4 um on the pull-down, for about 0.5 ns of margin at mid-swing.
   * - A settle measure that took the last sample outside the 1% band read up to one time step low.
     - The sample grid, not the waveform, set the figure.
     - An interpolated crossing (meas when, fall=last) that fails loudly when it finds none.
   * - ngspice warned of a singular matrix in the vcas resistor made of four rppd in series.
     - The series nodes between the instances.
     - One rppd instance with b = 3.
   * - The DC operating point of the whole generator at slow_cold failed gmin and source stepping, and
       ngspice fell back to a transient operating point. The slow_cold tempco sweep showed a 0.05% step
       at its first point.
     - Nodes in the arrays and the segment drivers whose only DC paths are PSP channels and junctions,
       which add no gmin of their own, are nearly open at ss and -40 C. Ideal resistors in place of
       rppd, nodesets and more iterations did not help. 1 pS shunts on the array nodes together with the
       drivers' nodes did.
     - rshunt = 1e12 in the simulator options, 1 pS from every node to ground, as SPICE's gmin does for
       its own junctions. It draws at most 1.3 pA a node, a few ppm of the smallest unit current.
   * - Released from the zero-current state at full supply, the generator never started at -40 C at any
       corner or crossing, and took 54 us at slow_cold 85 C and 81 us at typical 27 C.
     - The start-up's 1 um by 1 um PMOS pulled on vbp against the OTA's output PMOS, which holds vbp at
       vdd while va and vb sit at 0 V, and lost.
     - The start-up feeds current into the 1x diode (va) instead. The OTA's input pair then wakes up
       unbalanced and pulls vbp down itself. Every corner and crossing starts within 8.5 us.
   * - After that change the slow_cold tempco sweep read 0.78% tracking and 9.091 uA at 27 C, against
       0.33% and 9.140 uA before.
     - Each point of the temperature sweep starts from the last one, and at reltol 1e-4 it stopped up to
       0.5% off the loop's solution with every node inside its tolerance.
     - reltol 1e-6 in the tempco deck alone, which gives 9.140 uA again.
   * - A DC operating point from a nodeset at the zero-current state gave no figure.
     - With source stepping and the transient operating point turned off, which ramp the supplies and
       never meet that state, Newton and gmin stepping find no solution, from that nodeset or from none.
       More iterations, more nodesets, the loop without the arrays and a continuation sweep did not help.
     - None yet. The release bench prints only its transient figures, and the point is listed as pending.
   * - No placement of the 8 x 8 map met the centroid limits with the dummies at the corners, the row ends
       and the row middles.
     - On a checkerboard every odd I segment needs equal x and y offset sums and every odd Q segment
       opposite ones, and that dummy set left totals that could not be split that way.
     - Dummies at the corners, at both ends of the second and third rows from the top and in the middle
       of the bottom row.
   * - DRC V2.c1 on the Metal2 stub from the tail_i0 bus to its steering pair.
     - The stub started at the bus centre, so in a row with no i0 unit it had no end cap over its Via2.
     - The stub starts 0.15 um beyond the bus.
   * - The first track order put 34 fF between tail_i0 and vbn.
     - That tail's Metal2 track ran beside the vbn line at minimum spacing.
     - The two tracks nearest vbn carry the tails that never move on a code change (the reference's and
       I segment 0's). A switching tail now puts at most 5.2 fF on vbn.
   * - The saturation margins of the output stack could not be read from the drawn array.
     - Extraction renumbers the devices, and the unit's middle nodes get no names, so neither the
       devices' VDSAT nor their VDS can be probed in the extracted netlist.
     - The compliance bench hangs a replica of I segment 1 (9 units on one switch) on the generator's own
       vbn and vcas with its output at 0.4 V, and prints the replica's margins.
   * - With reltol 1e-6 the slow_cold tempco sweep found its first point, -40 C, only through ngspice's
       transient operating point.
     - Gmin and source stepping both failed at ss and -40 C at that tolerance.
     - The sweep runs down from 85 C, where source stepping converges, and the slow_cold full scale is
       9.140 uA as before.
   * - In the model bench, the full-scale sweep over temperature found 3.29 uA at 27 C at typical, a
       third of full scale, when it ran after the level pairs' transient.
     - The sweep's first point started from the transient's last solution and settled on a wrong state
       of the loop.
     - The two DC sweeps run first and the transient last, which gives 10.07 uA as the tempco bench does.
   * - The first output step of the model bench gave a negative unit conductance.
     - The load supply was stepped inside the transient, and 0.6 us after the step vbn and vcas had not
       recovered from the charge coupled through the stack (time constant near 0.25 us).
     - The step is a DC sweep of a source in series with the load supply, which gives 290 MOhm a unit
       at typical, in line with the compliance bench.
   * - The model bench's runs took twice their CPU time.
     - The bench writes its own ngspice start-up file, and the first one left out set num_threads=1.
     - The start-up file adds that line ahead of the model's osdi line.
   * - The register testbench saw every output unknown until the first strobe.
     - rst_n was declared at 0, so the asynchronous reset never saw a falling edge.
     - rst_n starts unknown and falls at time 0, as a power-on reset does.
   * - The routed register's core shrank below the 100 um that the kit's power ring needs.
     - The floorplan snapped a core of 20 to 120 um onto the site grid, which gave 99.8 um by 94.5 um.
     - The core is given on the site grid (100.32 um by 102.06 um) inside a 140.64 um by 147.42 um die.
   * - With a hold margin of 0.1 ns, phase kept only 5 ps of hold slack at the pins at the fast corner.
     - The port budgets count from the clock's arrival at the flip-flops, which trails the strobe pin by
       the tree's latency (0.12 ns fast, 0.29 ns slow).
     - HOLD_SLACK_MARGIN of 0.25 ns, which adds one delay cell on each port and gives 0.30 ns of hold
       slack.
   * - Two of the 33 model bench runs of the first CI run hung, with the ngspice thread and the vvp thread
       of the register both waiting in ivlng's coroutine hand-over.
     - A lost wake-up in the d_cosim link to Icarus, met only in the model's deck, whose analog part (the
       model and two loads) runs so fast that the two threads hand over many times a second.
     - The model deck drives the segment and sign inputs from the code table by PWL sources and has no
       register. The register's decode is held by the logic bench, and the states and settle benches still
       run it with the transistors.
   * - With the unit resized near weak inversion, the reference stack could no longer be diode-connected
       through its own cascode.
     - A sink at gm/ID 24 to 35 needs only 0.10 V of VGS at fast_hot, while its drain must sit at vr, near
       0.20 V, for 50 mV of saturation margin. The reference's cascode drain (vbn) then lies below its
       source.
     - The reference is fed at its own node iref, and a long NMOS diode drops iref to vbn. A sink of a
       W 1 um at vbn carries the diode's current. The shift keeps the reference cascode
       saturated, and the loop keeps one dominant pole on vbn.
   * - A single long sink without a cascode could not hold the compliance row.
     - Near and below threshold, sg13_lv NMOS of L 8 to 30 um change their current by 3.5 to 12% between
       0.4 and 0.9 V at the drain (typical, fast_hot and slow_cold, at the unit current).
     - The cascode stays, and both devices move nearer weak inversion.
   * - The first weak-inversion stack (sink W 10 um L 5 um, cascode W 6 um L 1 um) shifted full scale by
       0.91% over the compliance range at fast_hot, against 0.42% before.
     - Near its knee the sink's output conductance is 0.5 to 0.7 of its current a volt, and the short
       cascode's gain in weak inversion is only about 30 (its source moved 15 mV for 0.44 V at its drain).
     - A cascode of W 4.5 um L 3 um, at W/L 1.5, which keeps its saturation voltage near the floor and
       gives 0.60% at fast_hot. A longer cascode at the same W/L grows the area with little gain.
   * - The small sink that carries the level shift's current is off the units' law by -3% at fast_hot and
       +6% at slow_cold (each device alone, at its share of the unit current).
     - Its drain sits at vbn, not at vr, so its VDS is 0.10 to 0.26 V where the units see 0.20 V, and in
       weak inversion and with DIBL that moves its current.
     - It is narrow (W 1 um against the unit's 7 um) and carries 1.6% of the reference current (mean of
       the 300 samples of ``make mismatch-long``), so its error reaches full scale as 1.6% of it. The
       tempco bench's tracking moved only from 0.33% to 0.38%.
   * - The README's tracking plot showed about 28% at every temperature.
     - The plot took the 27 C reference with np.interp on the tempco sweep, which runs down from 85 C,
       and np.interp on falling points returns an end value.
     - The sweep is sorted before the reference is taken, and the plot stops when its largest deviation
       differs from the bench's printed tracking figure.
   * - On a fresh machine `make states` stopped at "no file build/gds/sink_array.gds", and `make layout` at
       "No module named 'gdstk'".
     - Only .ci/run installed the Python packages, and the states and bench targets did not draw the
       array, whose layout every bench of the whole generator simulates.
     - A python target in the Makefile installs requirements.txt once a build folder, the layout depends
       on it, and states and bench depend on the layout.
   * - With the four reference units as a compact block at the centre of the 6 x 9 grid, no placement met
       the centroid limits.
     - On a 9-wide checkerboard every compact centre block leaves each colour's column offsets summing to
       plus or minus 1, while every segment needs a sum of exactly 0. 7 x 8 and 8 x 7 grids with two edge
       dummies and an S-shaped reference had no solution either.
     - The reference units sit point-symmetric about the centre, 1.8 pitch out, with their centroid on
       it. Their spread is then closer to that of the output segments.
   * - DRC M2.d (minimum Metal2 area) on 13 via stacks of the redrawn array.
     - The 0.3 um by 0.3 um Metal2 pads of the Via1 and Via2 stacks on the vss and vbn buses.
     - 0.3 um by 0.5 um pads.
   * - The first redrawn array still put 4.1 fF from tail_i1 onto vcas and 1.2 fF onto vbn.
     - The lowest track of each row faced the vcas and vbn lines of the row below with nothing
       between. Magic counts sidewall coupling out to 3.1 um. Swapping tail_i1 and tail_q1 moved the
       excess with the track, not the net.
     - A vss Metal2 cover over every vbn line and the rail above it. tail_i1 now couples 0.32 fF onto
       vcas and 0.085 fF onto vbn.
   * - The model bench read I segment 3 as 0.1% to 0.3% low at every corner, and the model agreed with the
       transistors only because it was fitted to the currents it was judged on.
     - The fit read each level 0.6 to 0.95 us after its code change, while vcas still recovered from a
       large Q change (I full scale with Q at level 3 read 9.8522 uA there and 9.8579 uA 3 us after the
       change, typical), and it took the unit's output resistance from a 0.2 V step down to 0.47 V, near
       the knee, where the unit conducts 2.6 times what it does from 0.65 to 0.8 V.
     - The fit holds both outputs at 0.65 V, reads every level 3 us after its change and takes the
       output resistance from 0.5 to 0.8 V. I segment 3 now reads +0.007% at typical, and the model is
       judged on the words into the loads and on 0 and 60 C, which it never sees.
   * - In 10 of 30 mismatch samples at slow_cold the model bench stopped with "the point held at 0.8 V
       has its outputs at 0.516 and 0.605 V".
     - The hold sweep took 0.15 V steps at reltol 1e-6. At -40 C Newton, gmin and source stepping all
       failed on the step to 0.8 V, and ngspice fell back to a transient operating point, which takes the
       sources' values at time zero and so opened the hold and put Q at level 3.
     - The hold sweep runs from 0.49 to 0.81 V in 10 mV steps. All 30 samples at slow_cold then ran, and
       the fit refuses any point whose outputs are not at the held voltage.

   * - Power-down with vbn and vcas held at vss, as planned, left 123 nA in each delivered current at
       typical and 85 C, 302 nA at fast_hot, and 329 to 896 nA from the supply.
     - The units run in weak inversion with vbn only 0.15 to 0.2 V above vss, so a gate at 0 V lowers
       a unit's current only 150 to 400 times. A unit stack leaks about 5.8 nA at typical 85 C and 12
       to 14 nA at fast_hot 85 C, and the drivers kept one switch of every segment closed.
     - Both switches of every segment open in power-down (the drivers' input inverters became NAND
       gates with pdb). Delivered current falls to 4.9 nA at typical and 22.7 nA at fast_hot, 85 C,
       now set by the open W 3 um L 0.13 um on switches. Sending every segment to the dump instead
       gave 0.1 nA delivered but 888 nA from the supply. Both rows stay open until the array's unit
       sources get their own rail with a footer, which needs the array redrawn.
   * - The wake overshot 10.1% at typical and -40 C.
     - The OTA's nbias rose through its 2.6 MOhm bias resistor alone, so the loop reached full current
       before the output sinks could hold vbp. A stronger vbn pull gave 9.8% and a capacitor from iref
       to vbn gave 8.1%. A PMOS from sense into nbias oscillated at W 0.3 um L 1 um, through a
       relaxation loop around sense.
     - A 14 um by 14 um cap_cmim from pdb to nbias lifts nbias on the falling pd edge. Overshoot is at
       most 1.1% at every corner and both temperatures.
   * - The first sleep time was set by the strobe at 66 us, not by pd.
     - The window ran to the end of power-down, so it took in the strobe's edge feedthrough, which
       crosses 1% of full scale.
     - Sleep is read up to 65.9 us, before the strobe.
   * - The power-down supply at fast_hot and 85 C was 303 nA, of which the segment drivers drew 161 nA
       and the OTA 38 nA.
     - The drivers' W 1 um L 0.13 um pull-ups leak 4.3 nA each with the supply across them, and their
       pull-downs (W 0.15 um L 4 um) pass 4.9 nA each through the gate oxide with their gates at vdd.
       The OTA's five output sinks leaked from out, which is held at vdd, with only nbias at vss to
       turn them off.
     - Pull-ups of W 1.5 um L 0.2 um, L 0.2 um on the drivers' pd NMOS, and a footer under the OTA's
       sinks that power-down opens: 258 nA, with the drivers at 140 nA and the OTA at 13 nA. The gate
       current of the pull-downs stays, because their gates must be high to hold the switches open.
   * - With power-down built, the start-up sense fault no longer failed its row cleanly: released at
       fast_hot and 85 C, the patched generator stopped with a time step too small in the core's npn.
     - The release bench starts by uic, which left pdb at 0 V, so the generator went through a wake
       in its first nanosecond, with the OTA's kick cap and the holds moving, instead of starting
       from the zero-current state with pd low.
     - The bench's initial state puts pdb at vdd and pdh at 0 V. The fault then leaves the generator
       dead at slow_cold and typical, -40 C, and the unpatched release stays under 8.6 us.
   * - The model bench missed its full-scale row at 0 and 60 C at slow_cold by 3.5%, and a planted
       driver fault broke its held sweep there.
     - Each DC sweep started from the last solution of the one before it. The judged sweep, started
       at 85 C with the loads from the held state at -40 C, settled 2.5% low with va and vb equal
       and a few nA in the npn substrate nodes. The held sweep jumped from 0.65 V to 0.49 V, which
       failed Newton with the fault in. A fresh start (ngspice's reset) cured both, but it redraws
       the mismatch values, so the fit and the judged figures would no longer come from one sample.
     - The judged sweep runs first, from the deck's own operating point, and the held sweep runs
       outward from 0.65 V in two halves. The slow_cold row reads 0.094% again.
   * - The first start-up layout failed DRC M1.d at the vss via of the bottom leaker row and at the
       hold gate's via.
     - Both Metal1 pads around the Via1 were under the 0.09 um2 minimum area.
     - The pads were enlarged (0.315 um by 0.30 um, and 0.33 um tall at the hold gate).
   * - The first start-up layout joined the hold gate to the leakers' gate sheet in poly, which left no
       way to draw the ungated-leaker fault as a slip of the drawn cell.
     - The hold gate must stay on pdb while the faulty leakers move to vdd, and one poly net cannot
       do both.
     - Each has its own contact, and the two join on Metal2.
   * - The core's branch PMOS split into two fingers of W 2 um (ABBA) took full scale to 9.38 uA,
       under the 9.5 uA row.
     - PSP's narrow-width effect: two W 2 um fingers carry 5.1% more than one W 4 um finger at the
       same gate voltage, and every copy on vbp is one W 4 um finger.
     - One W 4 um finger a branch, with an off dummy at each end of the row. A common-centroid pair
       would need every vbp copy split the same way.
   * - The first core layout failed DRC CntB.h1 (72) and nSDB.e (9) on the npn13G2 cells.
     - The layout scripts drop every label of the kit devices, including the text layer (63/0)
       labels "npn13G2" and "E" by which the rule deck recognises the device.
     - The core's floor plan puts the two texts back on each npn. A leg pitch of 1.2 um also broke
       EXTB.b and Sal.b, and a strap sat 0.20 um from the emitter metal (M1.e); the pitch is 1.4 um
       and the strap moved.
   * - The core bench's ideal amplifier, unbounded, let the extracted core solve at 85 C with vbp
       near 7.8 kV.
     - The extracted npn13G2 carry the kit's selft=1 again, and the bench's VCVS had no limit, so
       Newton found a self-heated solution far outside the supply.
     - The amplifier's output is a tanh bounded to the supply.
   * - With the extracted core in the whole generator, the tempco and model benches found
       no operating point at slow_cold ("temperature limiting function received NaN").
     - Extraction brings back selft=1 on every npn13G2 of the core, and Newton on the thermal nodes
       diverges from the zero start. gmin and source stepping and the transient operating point
       fail; gminsteps=200, srcsteps=200, noopiter, itl1=2000 and a first point at 27 C or at
       reltol 1e-4 did not help. A .nodeset of all nine thermal nodes at 0 V did, but eight of
       them carry names that extraction gives (X14 to X21).
     - Not fixed. The core is judged in its own configuration, and the whole generator keeps its
       schematic core (signoff/pending).
   * - With the OTA's input pair drawn between end dummies, the input offset reached -5.1 mV at
       fast_hot (-252 uV at typical).
     - The dummies shared diffusion with x and had their outer side at vss, so at fast_hot 85 C they
       leaked 30 nA from x with their gates at 0 V.
     - Both sides of each dummy are on x, with the gate at vss, so no voltage lies across it.
   * - The OTA's cut switch, widened to W 2 um at L 0.13 um for the ten times larger bias current,
       leaked 7.5 nA in power-down at fast_hot 85 C.
     - A minimum-length PMOS with the full supply across it leaks nA hot.
     - W 3 um L 0.3 um, which leaks 1.3 nA and drops under 7 mV when on.
   * - Once the OTA was drawn, the wake overshoot at 85 C rose to 4.6 to 4.8% with the 0.6 pF kick,
       against about 2% on the schematic.
     - vbp undershoots on the wake and vb - va reaches 21 mV. We did not isolate which extracted
       parasitic causes it. With ten times the bias current, nbias settles within 100 ns by itself, so
       the kick only shapes how fast vbp comes down (5.6% with no kick, 2.2% at 784 um2).
     - A kick of 30 um by 25 um (about 1.1 pF): 2.2 to 2.7% at 85 C, against the 10% row. It widened
       the block from 1,688 to 1,900 um2.
   * - The first OTA layout failed DRC on implant notches between the two resistors, on the substrate
       rail's pSD too close to the NMOS gates, on off-grid contacts and on pSD notches between the
       PMOS rows.
     - Drawing slips of a first floor plan.
     - 0.45 um more between the resistors, the rail's pSD pulled back, contacts on the 5 nm grid,
       and one pSD over all PMOS rows.
   * - With the drawn OTA and its new bias branch, the supply bench read a 62% supply shift at
       slow_cold.
     - Its DC sweep of vdd solved the first point (1.08 V) on a false solution at 11.3 uA, with va and
       vb equal, although the operating point just before it, at the same supply, read 6.98 uA.
     - The bench ramps vdd in a transient from 1.08 to 1.32 V at 1 mV/us, from the operating point,
       and reads the spread over the ramp: 0.18%, 0.31% and 0.30% at slow_cold, typical and fast_hot.
   * - The compliance bench lost its iref reading once iref became a port of the top's wiring.
     - The probe still named the net inside nenbias_open, which is now a net of nenbias.
     - The bench reads xdut.iref.
   * - The OTA's own loop bench stopped on "too few parameters for subcircuit nenbias_open".
     - iref became a port of the top's wiring for the reference step bench, and the OTA's bench, built
       on a branch at the same time, kept the old port list.
     - The OTA's bench passes iref like the generator's loop bench.
   * - With the unit sources on vsrc behind a W 10 um footer, the arrays drew 14.6 nA in power-down at
       fast_hot 85 C, against their 10 nA budget.
     - The footer's own off current, and the four reference stacks leaking backwards from vsrc into
       iref, which falls below vsrc in power-down while the reference switch replica stayed on.
     - A footer of W 6 um at minimum length (here a longer NMOS leaks more when off), and the replica's
       gate on pdb. The arrays draw 6.5 nA, and the footer drops at most 3.8 mV.
   * - The first segment drivers of seg_drivers drew 88 nA at fast_hot and left a 0.11 ns gap in which
       both switches of a segment were open.
     - Their W 0.15 um L 0.5 um pull-downs leak 5.5 nA when off (a long NMOS leaks more than a short one
       here), and the minimum-length inverters gave no delay between the two edges.
     - Each output is driven by its own complement of seg, slow to rise and fast to fall, with pairs of
       minimum NMOS in series: 9.8 nA at fast_hot and at least 0.36 ns of overlap at every corner and
       crossing.
   * - A crossing link of vr's divider in the drawn array_bias came out short, and LVS counted five rppd
       where the schematic has two.
     - The track was drawn from y0 - 0.15 to y1 + 0.15 with y0 above y1.
     - Every track is drawn from its lower to its higher end.
   * - With the footer in place, each delivered current still carried 2.8 nA in power-down at fast_hot
       85 C against 1 nA, while the drivers kept the word's levels.
     - The on switches stay closed onto tails near the outputs' 1.2 V, and each footed stack still
       passes about 130 pA there: 100 pA through the cascode's channel, whose gate is held at vss, and
       29 pA of gate-drain tunnelling across the same 1.2 V.
     - In power-down every driver steers its segment to the dump (seg_drivers takes pdb), which leaves
       0.12 nA in each output in a DC check. The tails then sit at the dump's level, not at vss, so the
       switches still close onto no empty tail when pd falls.
   * - ngspice found no DC operating point at slow_cold with the extracted core, whose npn13G2 have
       self-heating back, and the transient operating point with a supply ramp and Newton skipped
       (optran 0 0 0) then failed at fast_hot, where Newton with gmin stepping succeeds.
     - Newton from zero meets "temperature limiting function received NaN" in the self-heating model
       at slow_cold, and the ramped start-up does the same at 85 C.
     - The ramped start-up (20 us ramp, 200 us run) is ngspice's last resort after Newton, gmin and
       source stepping, for every bench of the whole generator.
   * - After an operating point from the ramped start-up, the tempco sweep at slow_cold either ran a
       start-up of 17 s at each of its 126 points, or, with the defaults restored, settled on the
       loop's zero-current state (full scale 1e-19 uA).
     - A DC sweep solves its first point afresh, and its points after a ramped start-up fall back to it
       again. Without the ramp, Newton from zero finds the state with no current.
     - nenbias.settled runs the bench twice: the start-up writes every node voltage, and the bench
       itself loads them as .nodeset, so the sweep's first point lands on the running loop and the
       others follow by Newton (tempco at slow_cold 0.31% in 2 minutes).
   * - The model bench's hold sweep at slow_cold read 0.5149 and 0.6054 V at its 0.65 and 0.8 V points,
       with the hold open and Q at level 3.
     - With the extracted core, Newton failed at each step of the sweep, and ngspice's transient
       fallback runs the sources' waveforms, which open the hold and change the code at 13.2 us.
     - Each held voltage is a sweep of a single point, solved afresh from the settled start-up's
       node voltages, which converges without the fallback.
   * - The start-up's four leaker rows (N+ Activ 30.74 um long) reached 21 um from the cell's only
       substrate tie, against the 20 um of LU.b, though the block's DRC passed.
     - The tie sat beside the NWell, near the rows' right ends. The kit's deck, which signoff runs,
       passes a diffusion of which any part lies within 20 um of a tie; the rule asks it of every part.
     - A second tie runs along the rows' left ends on vss, and the cell is 217 um2. Every floor plan
       checks, before it is written, that each part of its N+ Activ lies within 20 um of a tie.
