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
compliance  arrays and their bias                       compliance_shift_pct
tempco      arrays and their bias, full scale           tracking_pct, fullscale_i_ua
states      whole generator with the register           worst_phase_deg, rms_phase_deg,
                                                        amplitude_pp_db, idd_ua
==========  ==========================================  =========================================

The release rows run at -40 and 85 C at every corner, and tempco sweeps its own temperature, so
the cold and hot entries of a passives crossing give the same figures for those two benches.

Run
---

* Date: 2026-12-21.
* Command: ``make crossings JOBS=7``, which is ``signoff sim extra/crossings.toml release loop
  compliance tempco states -j 7 --out build/crossings`` after ``make layout``. It took 3 min 34 s.
* Tree: this one, with sink_array drawn and extracted in every bench. The core, OTA, start-up and
  array_bias are schematic.

Every row held at every corner. The compliance bench also prints the saturation margin of the output
stack's sink and cascode at 0.4 V, and the drop of the steering switch, which is not held by a row.
The sink's margin is tightest at ss_bcs_hot (4.0 mV), where slow MOS meets the fast resistor that
sets vcas, and the compliance shift there is still 0.24%.

Results
-------

=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========
Figure                         Limit               ss_cold_high  ff_hot_low   ss_bcs_cold  ss_bcs_hot   ff_wcs_cold  ff_wcs_hot
=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========
release start_us, -40 / 85 C   at most 50 us       7.40 / 7.74   5.58 / 6.12  6.05 / 6.58  6.05 / 6.58  6.93 / 7.31  6.93 / 7.31
release started, -40 / 85 C    at least 1          1 / 1         1 / 1        1 / 1        1 / 1        1 / 1        1 / 1
phase margin (deg)             at least 45         83.7          74.8         75.5         76.0         82.6         81.8
compliance shift (%)           at most 1           0.326         0.284        0.153        0.235        0.356        0.374
sink margin at 0.4 V (mV)                          14.4          10.4         7.6          4.0          18.1         22.1
switch drop at 0.4 V (mV)                          1.9           6.0          10.3         11.1         1.4          2.3
tracking (%)                   at most 3           0.255         0.259        0.337        0.337        0.091        0.091
full scale at 27 C (uA)        7 to 13             9.154         11.19        11.16        11.16        9.173        9.173
worst-state phase error (deg)  at most 5.625       0.0619        0.0682       0.0639       0.0706       0.0618       0.0640
RMS phase error (deg)          at most 1           0.0606        0.0614       0.0609       0.0619       0.0605       0.0607
amplitude peak to peak (dB)    at most 0.5         0.0879        0.0884       0.0877       0.0877       0.0879       0.0888
supply current (uA)            40 at typical only  20.09         35.11        23.42        34.51        20.53        29.72
=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========

The same run at the sign-off corners gave the same figures as the whole sign-off run in the README,
and release start times (-40 / 85 C) of 6.45 / 6.90 us at typical, 7.80 / 8.01 us at slow_cold and
5.36 / 5.90 us at fast_hot.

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
every crossing started within 7.8 us.
