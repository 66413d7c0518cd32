Design review
=============

The plan of nenbias was reviewed before any circuit was drawn, by reading and by hand arithmetic on the
kit's model cards. A second reading of the plan and the specification added findings 11 to 14, and a
review of the first cut and of the remaining plan added findings 15 to 21. A review of the built
specification added findings 22 to 25, a review of the plan beyond it 26 to 29, and a review of
the redrawn array and of the plan to draw the rest and to taper 30 to 36. Each finding is
kept here with the case that breaks the plan, its severity, what we changed and the bench or run that
now covers it. Findings marked open belong to work that has not been built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - 1
     - The supply-current figure counted the VGA mirror copies. At k = 1 with both 2x copies on the bench
       supply it read 54.2 uA against 40 uA.
     - serious
     - Each load's 2x copy has its own source and drain supply. idd_ua is the vdd pin current plus the two
       delivered currents, each read through a 0 V source.
     - states bench (idd_ua, and idd_spread_ua across the 16 words)
   * - 2
     - The drawn array did not match its schematic. The vcas generator and drivers sat in sink_array, which the
       layout did not draw, and the layout had dummies that the schematic lacked.
     - serious
     - Two leaf cells: sink_array (drawn, dummies in the schematic too) and array_bias (schematic).
     - LVS of sink_array in its analog configuration, and the layout fault
   * - 3
     - The OTA's output stage was biased from vbp, which cancels the Miller conductance and moves a pole into
       the right half plane when the input pair's gm/ID drops.
     - serious
     - The OTA has its own bias branch (rppd into an NMOS diode). Tian's probe sits at the OTA output, ahead of
       every vbp load.
     - loop bench at every corner
   * - 4
     - A cascode on the array's vbp copies alone keeps the core PMOS's supply error, which needs an Early
       voltage near 12 V for 2%.
     - serious
     - Every PMOS on vbp has the core PMOS's W and L and no cascode of its own, so their drains move alike.
     - supply bench at every corner
   * - 5
     - The startup bench began where npn13G2 self-heating stalls ngspice, and the CI budget left out fault
       reruns and the model's block runs.
     - serious
     - selft=0 on the core's npn instances, faults aimed at short benches, and the CI time recorded.
     - startup bench at -40 and 85 C at every corner, CI time in the README
   * - 6
     - Core values were off: NF = 1.018 needs 68.4 kOhm, not 67 kOhm, and tracking was over-estimated.
     - correction
     - R of 68.4 kOhm. Nothing is added to compensate the resistor. The 8x devices run below the card's stated
       VBE range, which the datasheet must state.
     - tempco bench, which also prints VBE of both sides at -40, 27 and 85 C, and the datasheet's Limits of
       the design
   * - 7
     - The output stack is tightest at fast_hot, not slow_cold.
     - correction
     - vcas tracks the corners so the sink, cascode and switch keep their margins down to 0.4 V.
     - compliance bench at every corner
   * - 8
     - Unit mismatch was under-estimated at gm/ID 10 instead of 13.5.
     - correction
     - sigma(I)/I near 1.9% a unit, still within the 3-sigma row by hand.
     - mismatch bench (30 fixed-seed samples)
   * - 9
     - Segments of 5, 9 and 7 units cannot be symmetric on an even grid.
     - correction
     - Each segment's centroid within 0.5/N pitch of the centre on each axis, which is the floor for an
       odd count on an even grid.
     - the layout script, which prints every offset and stops on one outside
   * - 10
     - The 3-sigma figure was said to read low.
     - not taken
     - The row reads mean plus 3 sigma of each sample's worst state, which is the specification's figure.
     - mismatch bench, which also prints the signed error of the (21, 14) pair
   * - 11
     - No figure held the absolute full scale. With one vbp copy instead of two on the array reference every
       relative row still passes while full scale is 5 uA.
     - serious
     - tempco prints both full scales at 27 C, and a project row holds them to 9.5 to 10.5 uA at typical.
     - tempco bench, rows fullscale_i_typical and fullscale_q_typical
   * - 12
     - A start-up figure taken against the end of its own transient passes when the core never starts, because
       the dead state is its own final value.
     - serious
     - The startup bench checks the final full scale against 10 uA times T/300 with the resistor's spread.
       Outside that window it prints started = 0 and the run length as its start time (finding 17).
     - startup bench, row startup_started
   * - 13
     - Settling was stepped only from k = 0 to 3, where the segment edges couple onto vbn in opposite
       directions and cancel. A step such as 0 to 1 does not cancel.
     - serious
     - The settle bench also steps 0 to 1, 0 to 2, 1 to 3 and 2 to 3 in both directions and reports the
       slowest output. The layout must keep net coupling onto vbn under 10 fF for any code change.
     - settle bench on the extracted array, and the coupling bench with row vbn_coupling
   * - 14
     - The register's hold row cannot fail if the 30% input budget also sets the minimum delay on phase, and
       a word launched with the strobe can split neg_q from the segments.
     - serious
     - The flow must set a minimum input delay of 0 ns on phase and repair hold. The resulting setup and hold
       times go into the port table.
     - flow bench (rows register_setup_slack and register_hold_slack, 0.30 ns of hold slack at the fast
       corner); setup 1.12 ns and hold -0.18 ns in the port table
   * - 15
     - The zero-current state survives at full supply. Held there (vbp at vdd, va, vb and the OTA's node x
       at 0 V) and released, the first cut had not started after 1 ms at slow_cold and took 81 us at
       typical, while the 10 us ramp never met that state.
     - serious
     - The start-up cell feeds current into the 1x diode (va) while its sense node is low, so the OTA's input
       pair wakes up unbalanced and its own output stage pulls vbp down. It no longer pulls on vbp against the
       OTA's output PMOS.
     - release bench at -40 and 85 C at every corner (rows release_start and release_started), the crossings
       run, and the start-up fault. A DC operating point from that state is not covered (see signoff/pending).
       Waking from power-down meets the same state, after a supply ramp, a 200 ns pulse and 24 us (rows
       powerdown_ramp_wake, powerdown_pulse_wake, powerdown_wake and powerdown_awake).
   * - 16
     - The compliance figure was the largest deviation from the 0.65 V value, which halves a monotonic
       shift (0.27% printed against 0.43% max minus min at fast_hot).
     - correction
     - Max minus min over 0.4 to 0.9 V, divided by the value at 0.65 V, as the supply figure is taken.
     - compliance bench at every corner
   * - 17
     - A bench that quits on a dead circuit voids the run, so a planted fault that kills the circuit is never
       counted as caught, and one voided corner hides the others.
     - serious
     - startup, release, tempco and loop print what the circuit did: the run length as start time with
       started = 0, a phase margin of 0 deg, and full scale under rows that hold it at every corner.
     - rows startup_started, release_started, fullscale_i_window and fullscale_q_window, and the start-up
       fault
   * - 18
     - Once the drawn array is put back, a patch to its schematic moves no figure.
     - serious
     - The layout fault patches the layout script. The fault that must move a model figure goes into a block
       simulated from its schematic.
     - layout fault (LVS), and the fault in array_bias that feeds I segment 1's driver from seg_i2, caught
       by the row on the model's own RMS phase error (10.2 deg at every corner)
   * - 19
     - Model agreement passes whatever the parameters are, because both figures sit at the quantisation floor.
     - serious
     - Parameters and reference from one deck, rows on the per-state difference and the model's full scale,
       and a known-answer test.
     - model bench with rows model_state_difference, model_fullscale and model_rms_phase at every corner,
       model_agreement_mismatch over 30 samples, and the known-answer test of the compiled model
       (1.20 deg)
   * - 20
     - A yield driver that draws the unit current per channel overstates the worst state's 3 sigma fourfold.
     - serious
     - The unit current is drawn once for both channels.
     - make yield, which prints 0.435 deg against the transistors' 0.501 deg (ratio 0.87, inside the
       15% of 30 samples), recorded in the datasheet, and the tests of nenbias/yield.py
   * - 21
     - Dummies tied wholly to vss drop out of LVS and leave the schematic's dummies unmatched.
     - serious
     - Each dummy is drawn as the schematic has it, a unit copy whose middle node floats.
     - LVS of sink_array, which matches all 173 devices with the 48 dummy devices of the ring among them
   * - 22
     - The unit stack worked at the edge of saturation. With the outputs at 0.4 V the sink kept 10.7 mV of
       VDS over VDSAT at fast_hot and 14 mV at slow_cold, so cascode and replica mismatch turned into unit
       current error.
     - serious
     - Both devices moved near weak inversion (sink W 7 um L 6 um, cascode W 4.5 um L 3 um) with a flat vr
       (finding 26). vbn then lies below vr, so the reference is fed at its own node and shifted down to
       vbn by an NMOS diode. The steering switches grew to W 3 um to take their drop off the cascode.
     - rows margin_sink and margin_cascode (at least 50 mV at every corner), ``make mismatch-corners``
       at slow_cold and fast_hot, and the crossings run
   * - 23
     - The drawn array had no dummy ring. 18 of its 54 active units sat on the grid's edge, unequally for
       I and Q (I segment 1 had 5 of 9 there, Q segment 1 had 3 of 9).
     - serious
     - A 6 x 9 grid of exactly the active units inside a ring of dummy stripes (a cascode on the left of
       each row, a sink on the right, short stubs of both above and below each column). The stripes are in
       the schematic.
     - the layout script's ring check beside its centroid check, and LVS of sink_array
   * - 24
     - Moving tracks ran beside vcas. The tracks of Q segments 0 and 1 put 42.5 and 61 fF onto vcas, vcas
       took about 0.3 us to recover, and the coupling figure counted the steering gates alone, which read
       0 fF whatever the tracks did.
     - serious
     - The tails that move take the tracks farthest from vcas and vbn, with a vss line between them and
       vcas and a vss cover over every vbn line. The coupling bench counts every net that moves on a code
       change (steering gates, tails, outputs) onto vbn and onto vcas.
     - rows vbn_coupling and vcas_coupling (at most 10 fF each), and the layout fault that puts tail_q1
       beside vcas
   * - 25
     - Model agreement is a copy, not a prediction. The parameters are fitted to the very level currents
       that give the transistors' figures, so agreement reads 0.000 at every corner.
     - serious
     - The model bench fits the model with both outputs held at 0.65 V (the level pairs, full scale at -40,
       27 and 85 C, and full scale at 0.5 and 0.8 V for the output resistance), and reads every level
       3 us after its code change. In the same deck and draw it judges the model on the 16 words into the
       VGA loads and on full scale into the loads at 0 and 60 C, which the fit never sees. The yield
       driver draws the segment errors with the covariance of the transistor samples.
     - rows model_agreement, model_agreement_mismatch (30 samples), model_state_difference,
       model_fullscale and model_fullscale_0_60 of the whole run, and the planted slip that refers the
       model's PTAT law to 0 C, which model_fullscale_0_60 catches
   * - 26
     - 50 mV on both devices cannot be met while vr is PTAT. PSP's VDSAT floor is 121 mV at 85 C, so vr must
       stay under about 0.20 V hot, while a PTAT vr falls to 0.13 V cold.
     - serious
     - vr = Rp (I + VBE/R2): a VBE share from an npn13G2 diode through rppd is added to the PTAT current, so
       vr rises only from 0.184 to 0.199 V over -40 to 85 C at typical and stays a ratio of rppd.
     - rows margin_sink and margin_cascode, vr printed by the compliance bench, and the fault that draws
       vr's lower resistor one leg short, which only margin_sink catches
   * - 27
     - The ring and the resize break the area budget by themselves, at 7,900 to 9,000 um2 with unit copies.
     - correction
     - Edge stripes instead of unit copies, and a grid of exactly the active units. The drawn array is
       7,269 um2. The generator's whole budget of 15,000 um2 is judged once the other blocks are drawn.
     - sink_array.area_um2 of the analog configuration, in the README
   * - 28
     - Drawing the core brings back the self-heating stall, because signoff rebuilds an extracted npn13G2
       with its emitter count only and selft=1 returns.
     - serious
     - Self-heating stays. Where Newton, gmin and source stepping fail, a bench reaches its operating
       point as the silicon does, through ngspice's transient operating point with a 20 us supply
       ramp and a 200 us run (the optran setting of the whole generator's configuration). The sweeping
       benches start from that settled state as a .nodeset (finding 41). Every whole-generator bench
       simulates the extracted core.
     - every row of the whole run, at slow_cold in particular tempco, model and loop_phase_margin
   * - 29
     - With every block drawn, circuit faults in their schematics move no figure.
     - serious
     - The start-up faults (sense gate on vss, leakers ungated) and the core's slip (one 8x unit's
       emitter open) patch the schematic and the floor plan alike and redraw the block before the run,
       so the block's LVS stays clean and the extracted netlist carries the fault. The array_bias
       fault stays on its schematic until array_bias is drawn.
     - the faults check of the whole run (release_started, powerdown_supply_cold, fullscale_i_typical)
   * - 30
     - The level shift from iref to vbn closes a second loop (iref, vbn, the reference units, iref) with
       its dominant pole on vbn, which no bench showed.
     - serious
     - A bench steps the reference current at iref by 16 nA (1% at typical) up and back down at word 0
       and reads the delivered current's overshoot and its settling to 1% of the step.
     - rows iref_step_overshoot (at most 20%) and iref_step_settle (at most 5 us) at every corner
   * - 31
     - The OTA's 2.6 MOhm bias resistor alone breaks its area budget, and the PTAT resistor (1 um wide)
       forms a ratio with vr's divider (0.5 um wide), whose width bias no corner shows.
     - serious
     - The OTA's bias is a tenth of the resistor at ten times the current in a ten-finger diode, which
       the tail and the output sinks copy finger for finger. The PTAT resistor is eight legs 0.5 um
       wide with a dummy leg at each end. Each drawn block's area is a row of its own configuration.
     - rows core_area, ota_area and startup_area, loop_phase_margin_60, and the full-scale and tracking
       rows of the whole run
   * - 32
     - vr's two resistors (14 legs of 99 um and 4 legs of 64 um) cannot be drawn from one leg, and a
       recut moves vr by a few mV against fast_hot margins of about 10 mV.
     - serious
     - R1 and R2 are cut from one leg of W 0.5 um L 85.9 um, 3 legs against 16, interleaved in one row
       with R1 at its centre and a dummy leg at each end. The leg length puts vr where the sink and
       cascode margins are equal at fast_hot.
     - rows margin_sink and margin_cascode with array_bias extracted, array_bias_margin of its own
       configuration, and the fault that straps one of R1's legs
   * - 33
     - The taper's gain decrease cannot settle: vbn's only pull-down is the W 1 um diode (26 nA).
     - serious
     - Open, for the taper mode.
     - not yet covered
   * - 34
     - At -7 dB the fixed vcas branch takes about 30 mV off the cascode's margin.
     - serious
     - Open, for the taper mode.
     - not yet covered
   * - 35
     - At low gain the coupling rows stop protecting the settling, and iref is not counted.
     - serious
     - Open, for the assembly and the taper mode.
     - not yet covered
   * - 36
     - The taper's copies spend the step accuracy and break the equal-device rule on vbp.
     - serious
     - Open, for the taper mode.
     - not yet covered
   * - 37
     - Neither driver state fits the drivers' 20 nA power-down budget, and the both-open state
       glitches the wake: W 0.15 um L 4 um pull-downs pass 4.9 nA through their oxide with the gate at
       vdd.
     - serious
     - The stacks are footed, and every driver is rebuilt from minimum NMOS pairs in series with slow
       and fast complements of seg, so no long NMOS holds vdd on its gate. In power-down the drivers
       steer every segment to the dump, because with the word's levels kept the closed switches still
       passed 2.8 nA of stack and gate-tunnelling current into each output at fast_hot 85 C. The tails
       then sit at the dump's level, not at vss.
     - drivers_leakage of seg_drivers' configuration, rows powerdown_supply and powerdown_delivered at
       -40 and 85 C, powerdown_overshoot and powerdown_wake_peak counted from pd falling, and the fault
       that ties the footer's gate to vdd
   * - 38
     - A gain-scaled vcas branch pulls vr down and takes the sink's margin at low gain.
     - serious
     - Open, for the taper mode.
     - not yet covered
   * - 39
     - The drivers belonged to array_bias in the netlist but to the array's gate edge in the floor
       plan.
     - serious
     - seg_drivers is a block of its own, drawn as a strip whose rows sit at the heights of the steering
       pairs they drive, in the same order, with their own configuration.
     - seg_drivers' configuration (drivers_overlap, drivers_leakage, drivers_area); the coupling rows
       of the assembly are still to come
   * - 40
     - The one-finger rule would make every vbp device minimum width.
     - serious
     - Open, for the taper mode. array_bias keeps W 4 um L 8 um for its five copies.
     - not yet covered
   * - 41
     - A supply-ramp transient gives the loop's AC analysis, a DC sweep and .noise no operating point.
     - serious
     - ngspice's own transient operating point is an operating point: the loop's AC runs and .noise
       linearise there. A DC sweep solves its first point afresh and then lands on the zero-current
       state, so nenbias.settled runs such a bench twice: the settled start-up writes its node voltages
       to a file at run time, and the bench loads them as .nodeset. No source names an extracted
       instance.
     - loop_phase_margin at slow_cold, tempco, compliance and model at every corner, all on the
       extracted blocks

Found while building power-down
-------------------------------

The review counted leakage in power-down at 85 C and overshoot on the wake among the things checked
and not found serious. Building the mode showed otherwise for both, and found one more hazard.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix or reason
     - Covered by
   * - P1
     - vbn and vcas at vss do not turn a unit off. The units run in weak inversion 0.15 to 0.2 V above
       their off state, so a stack leaks 5.8 nA at typical 85 C and 12 to 14 nA at fast_hot 85 C, and an
       open switch of W 3 um L 0.13 um 1.3 to 5.9 nA. With the drivers static the delivered currents
       were 123 nA (typical) and 302 nA (fast_hot) at 85 C. The drivers' W 1 um pull-ups leak 161 nA
       together at fast_hot 85 C, against the few nA that the review estimated.
     - serious
     - The unit sources sit on vsrc behind one footer that pdb opens, the drivers are rebuilt from
       minimum NMOS pairs (finding 37), and in power-down every segment is steered to the dump. At
       fast_hot 85 C the generator draws 39.8 nA and each output 0.098 nA.
     - rows powerdown_supply and powerdown_delivered at -40 and 85 C at every corner,
       array_powerdown_supply of sink_array's configuration with the fault that ties the footer's
       gate to vdd, powerdown_supply_cold with the fault that leaves the start-up's leaker on
   * - P2
     - On the wake the OTA's nbias rises through 2.6 MOhm alone, so the loop reaches full current before
       the output sinks hold vbp: 10.1% overshoot at typical -40 C.
     - serious
     - A cap_cmim from pdb to nbias lifts nbias on the edge, 0.3 pF on the first OTA and about 1.1 pF
       since its bias branch carries ten times the current and the OTA is drawn. At most 2.7% at
       every corner (85 C).
     - row powerdown_overshoot at -40 and 85 C at every corner
   * - P3
     - With both switches open the tails fall to vss, and closing them at the wake draws 2.1 to 3.8 pC
       from the pins within 100 ns, with peaks of 0.8 to 3.1 mA (the whole run of a11b0ac). Reading the
       overshoot from 100 ns after pd falls hid it.
     - serious
     - No tail sits at vss any more: in power-down every segment goes to the dump. Overshoot and the
       peak drawn from vdd and both outputs are counted from the edge of pd that starts each wake. The
       peak then came from pdb's rise and the drivers switching together (about 320 uA at fast_hot
       -40 C), so pdb's pull-up is W 0.3 um: 227 uA at worst.
     - rows powerdown_overshoot and powerdown_wake_peak (at most 300 uA), both at -40 and 85 C at every
       corner

Lesser remarks
--------------

The review of the built specification also left remarks below the level of a finding. Where each
stands now:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Remark
     - What covers it
   * - A code change drives a spike into the pin and dips the VGA copy for a few nanoseconds.
     - The settle bench prints each change's feedthrough charge, its peak and the VGA copy's excursion.
       The datasheet gives them at every corner (Code changes).
   * - Delivered noise, common and between I and Q.
     - The noise bench (``make noise``), in the datasheet (Noise).
   * - A 3-sigma OTA offset would take tracking past the 1.5% stretch at -40 C, and tracking is not run
       under mismatch.
     - ``make tempco-mismatch``: 1.31% mean + 3 sigma, no sample of 30 over the stretch, in the
       datasheet (Yield and temperature).
   * - The settle bench left out the change between words 1 and 2.
     - It now runs every change among words 0 to 3 in both directions.
   * - The loop bench copied the top's wiring and did not follow its edits.
     - The top's wiring is one subcircuit, nenbias_open, with the OTA output and the vbp loads on
       separate ports. nenbias ties them, and the loop bench simulates nenbias_open itself.
   * - The README's tracking plot showed 28%, and ``make states`` failed on a fresh machine.
     - Both mended, with their notes in the design failures list.
