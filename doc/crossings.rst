Crossings
=========

The sign-off corners move process, supply and temperature together: typical, slow_cold (ss,
1.08 V, -40 C, slow passives) and fast_hot (ff, 1.32 V, 85 C, fast passives). A block can also
fail where the specification's ranges cross the other way, for example slow MOS at the high
supply, or fast MOS against slow resistors. We run the shortest bench of each block once at those
crossings. CI does not run them.

extra/crossings.toml includes signoff/nenbias.toml and adds six corners, and ``make crossings``
runs the benches below on them and on the three sign-off corners, each row at the corners it
belongs to. In the run recorded here every row of those benches held.

Corners
-------

============  ===  ======  ======  ==================
Corner        MOS  vdd     temp    res, cap and hbt
============  ===  ======  ======  ==================
ss_cold_high  ss   1.32 V  -40 C   wcs
ff_hot_low    ff   1.08 V  85 C    bcs
ss_bcs_cold   ss   1.08 V  -40 C   bcs
ss_bcs_hot    ss   1.08 V  85 C    bcs
ff_wcs_cold   ff   1.32 V  -40 C   wcs
ff_wcs_hot    ff   1.32 V  85 C    wcs
============  ===  ======  ======  ==================

The passives-against-transistors crossings are run at both ends of the temperature range. Slow MOS
with fast passives runs the most core current through the least headroom, so it takes the low
supply. Fast MOS with slow passives runs the least core current against the strongest leaker in
the start-up cell, so it takes the high supply.

Benches
-------

==========  ==========================================  =========================================
Bench       Block                                       Figures
==========  ==========================================  =========================================
release     start-up and core                           start_us and started at -40 and 85 C
loop        OTA stability                               phase_margin_deg
compliance  arrays and their bias                       compliance_shift_pct, margin_sink_mv,
                                                        margin_cascode_mv
tempco      arrays and their bias, full scale           tracking_pct, fullscale_i_ua
states      whole generator with the register           worst_phase_deg, rms_phase_deg,
                                                        amplitude_pp_db, idd_ua
==========  ==========================================  =========================================

The release rows run at -40 and 85 C at every corner, and tempco sweeps its own temperature, so
the cold and hot entries of a passives crossing give the same figures for those two benches.

Run
---

* Date: 2026-12-23.
* Command: ``make crossings``, which is ``signoff sim extra/crossings.toml release loop
  compliance tempco states -j 5 --out build/crossings`` after ``make layout``.
* Tree: commit 05e574f, with all six blocks drawn and extracted in every bench.
* At ss_cold_high the settled start-up of tempco and compliance stopped on "timestep too small"
  with 100 ns steps. Those two benches were run again there (``signoff sim extra/crossings.toml
  tempco compliance --corner ss_cold_high``) with the second start-up of 20 ns steps that
  nenbias.settled now tries (commit 7118f4b), and their figures below come from that run.

Every row held at every corner. The margins of the output stack are tightest at ss_bcs_hot (54.5 mV
for the sink, 56.9 mV for the cascode), where slow MOS at the low supply drops the most across the
steering switch and the footer drops 4.2 mV, its most at any corner. Before the footer the sink kept
57.9 mV there, and the first drawing, with the sink at W 1 um L 8 um and a PTAT vr, had left it
4.0 mV. The footer's drop stays within its 5 mV budget everywhere.

Results
-------

=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========
Figure                         Limit               ss_cold_high  ff_hot_low   ss_bcs_cold  ss_bcs_hot   ff_wcs_cold  ff_wcs_hot
=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========
release start_us, -40 / 85 C   at most 50 us       8.04 / 7.78   5.79 / 6.16  6.16 / 6.48  6.16 / 6.48  7.33 / 7.08  7.33 / 7.08
release started, -40 / 85 C    at least 1          1 / 1         1 / 1        1 / 1        1 / 1        1 / 1        1 / 1
phase margin (deg)             at least 45         78.2          69.8         69.9         71.3         76.6         77.1
compliance shift (%)           at most 1           0.521         0.419        0.231        0.332        0.560        0.638
sink margin at 0.4 V (mV)      at least 50         92.6          57.7         89.1         54.5         94.7         63.1
cascode margin at 0.4 V (mV)   at least 50         125.8         57.9         121.2        56.9         123.8        59.8
switch drop at 0.4 V (mV)                          1.2           3.7          6.2          6.7          0.9          1.5
footer drop (mV)               5, its budget       1.31          3.77         2.30         4.17         1.29         2.50
vr (mV)                                            185.7         198.9        184.6        199.2        185.8        200.8
tracking (%)                   at most 3           0.263         0.430        0.352        0.352        0.352        0.352
full scale at 27 C (uA)        7 to 13             8.984         10.876       10.872       10.872       8.971        8.971
worst-state phase error (deg)  at most 5.625       0.0630        0.0731       0.0662       0.0759       0.0628       0.0677
RMS phase error (deg)          at most 1           0.0608        0.0625       0.0612       0.0631       0.0607       0.0613
amplitude peak to peak (dB)    at most 0.5         0.0891        0.0863       0.0868       0.0857       0.0876       0.0874
supply current (uA)            40 at typical only  24.08         39.59        27.24        38.98        24.67        34.23
=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========

The same run at the sign-off corners gave release start times (-40 / 85 C) of 6.89 / 6.63 us at
typical, 7.79 / 8.52 us at slow_cold and 5.63 / 5.83 us at fast_hot.

The first start-up cell at the crossings
----------------------------------------

The first start-up cell pulled vbp down with a small PMOS, against the OTA's output stage. Its
release from the zero-current state was run at the same four crossings with the release bench
alone, on the tree of the first cut with the release bench added and the array still schematic.
It never started at -40 C at any of them, so the rows release_start and release_started failed
there.

============  =====================  =====================
Crossing      start_us at -40 C      start_us at 85 C
============  =====================  =====================
ss_cold_high  100 (never started)    41.6
ff_hot_low    100 (never started)    16.3
ss_bcs        100 (never started)    47.2
ff_wcs        100 (never started)    15.9
============  =====================  =====================

The cell now feeds the 1x diode instead, which the OTA cannot oppose, and the results above show
every crossing started within 8.1 us.
