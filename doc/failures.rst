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
