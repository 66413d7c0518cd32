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
