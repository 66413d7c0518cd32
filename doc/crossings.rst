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

* Date: 2026-12-22.
* Command: ``make crossings``, which is ``signoff sim extra/crossings.toml release loop
  compliance tempco states -j 8 --out build/crossings`` after ``make layout``.
* Tree: this one, with sink_array drawn and extracted in every bench. The core, OTA, start-up and
  array_bias are schematic.

Every row held at every corner, the two margin rows of the output stack among them. The margins are
tightest at ss_bcs_hot (57.9 mV for the sink, 57.6 mV for the cascode), where slow MOS at the low
supply drops the most across the steering switch. The first drawing, with the sink at W 1 um L 8 um
and a PTAT vr, had left the sink 4.0 mV there.

Results
-------

=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========
Figure                         Limit               ss_cold_high  ff_hot_low   ss_bcs_cold  ss_bcs_hot   ff_wcs_cold  ff_wcs_hot
=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========
release start_us, -40 / 85 C   at most 50 us       7.96 / 7.71   5.76 / 5.95  6.04 / 6.38  6.04 / 6.38  7.29 / 7.05  7.29 / 7.05
release started, -40 / 85 C    at least 1          1 / 1         1 / 1        1 / 1        1 / 1        1 / 1        1 / 1
phase margin (deg)             at least 45         79.6          71.0         71.3         72.5         78.1         78.3
compliance shift (%)           at most 1           0.523         0.417        0.236        0.330        0.559        0.636
sink margin at 0.4 V (mV)      at least 50         92.9          61.1         90.5         57.9         94.9         65.2
cascode margin at 0.4 V (mV)   at least 50         126.8         58.1         122.0        57.6         124.9        60.2
switch drop at 0.4 V (mV)                          1.2           3.7          6.2          6.8          0.9          1.5
vr (mV)                                            184.7         198.7        183.7        198.6        184.8        200.4
tracking (%)                   at most 3           0.310         0.314        0.405        0.405        0.179        0.179
full scale at 27 C (uA)        7 to 13             8.984         10.93        10.92        10.92        8.977        8.977
worst-state phase error (deg)  at most 5.625       0.0630        0.0731       0.0662       0.0759       0.0628       0.0677
RMS phase error (deg)          at most 1           0.0608        0.0624       0.0612       0.0631       0.0607       0.0613
amplitude peak to peak (dB)    at most 0.5         0.0877        0.0863       0.0867       0.0856       0.0876       0.0874
supply current (uA)            40 at typical only  20.96         36.53        24.45        36.03        21.36        30.93
=============================  ==================  ============  ===========  ===========  ===========  ===========  ===========

The same run at the sign-off corners gave the same figures as the whole sign-off run in the README,
and release start times (-40 / 85 C) of 6.82 / 6.57 us at typical, 7.73 / 8.42 us at slow_cold and
5.57 / 5.69 us at fast_hot.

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
every crossing started within 8.0 us.
