Crossings of the specification's ranges
=======================================

The specification's corners pair the slow process with low supply and cold,
and the fast process with high supply and heat. The short benches of the
channel were run once more, outside CI, where the ranges cross:

==================  =======  ======  =====  ================  =======================
Crossing            Process  Supply  Temp   Resistors, caps   Why
==================  =======  ======  =====  ================  =======================
ss_cold_high        ss       1.32 V  0 C    wcs               slow and cold at high
                                                              supply
ff_hot_low          ff       1.08 V  70 C   bcs               fast and hot at low
                                                              supply
ss_passive_bcs      ss       1.08 V  0 C    bcs               slow devices, fast
                                                              passives
ff_passive_wcs      ff       1.32 V  70 C   wcs               fast devices, slow
                                                              passives
==================  =======  ======  =====  ================  =======================

The corners stand in ``signoff/crossings/crossings.toml``, which includes the
channel's configuration, and ``make -j4 crossings`` runs
``signoff sim signoff/crossings/crossings.toml ac psrr noise stab leak startup trim
--corner C --samples 0 -j 1`` for each of them into ``build/crossings/``. The
figures below are from the run of commit 41eb094 ("Widen the REF buffer's
pair ..."), with ota, fb_gm and cap_array simulated from their extracted
netlists and the other blocks from their schematics. The recovery, function
and power benches were not run at the crossings: they take the whole channel
for 15 ms or more each, and the rows that they judge depend on the same
operating points as the short benches.

Results
-------

=====================================  ============  ==========  ==============  ==============  ===============
Figure                                 ss_cold_high  ff_hot_low  ss_passive_bcs  ff_passive_wcs  Limit
=====================================  ============  ==========  ==============  ==============  ===============
gain at 1 kHz (dB)                     34.07         34.03       34.07           34.04           32.5 to 34.3
input-referred noise (uVrms)           3.96          4.87        4.19            4.62            6 (4.5 stretch)
supply rejection, 100 Hz-5 kHz (dB)    50.7          48.8        52.1            49.8            40
supply rejection at 100 kHz (dB)       37.4          34.8        37.4            35.3            30 (stretch)
REF ripple at 5 kHz (dB of supply)     -51.6         -49.3       -53.8           -48.9           (plan: about -48)
phase margin, recording (deg)          88.8          88.4        88.3            88.8            60
phase margin, reset (deg)              55.1          51.1        50.7            55.4            45
trim code found                        17            7           9               14              1 to 30
corner after trim (Hz)                 108.6         90.5        104.5           93.2            75 to 125
corner at code 10, untrimmed (Hz)      90.6          98.2        107.6           83.7
start-up settling (ms)                 0.056         0.030       0.035           0.051           1
step on reff when FAST falls (mV)      0.027         0.030       0.024           0.034           1
pad leakage at 70 C (pA)               396           1250        371             1097            200
OUTP minus X at 70 C (mV)              0.93          0.43        0.37            0.94
=====================================  ============  ==========  ==============  ==============  ===============

Every row is met at every crossing except the two that also fail at the
specification's corners: pad leakage (the kit's pad cell, on the pending list
under ``pad_leakage``) and the 4.5 uVrms noise stretch row, missed at
ff_hot_low and ff_passive_wcs as at ff_hot. The trim search is run at 27 C and
1.2 V on each crossing's process and passives, so ss_cold_high finds the same
code as ss_cold.

With the pad guard
------------------

Once the kit's pad cell sat on the guard, the ``leak`` and ``stab`` benches
were run again at the crossings (``signoff sim
signoff/crossings/crossings.toml leak stab --corner C --samples 0 -j 1``,
leak on commit 67f4526 and the guard's margin on commit 012b7c3). The pad
leakage row is then met at every crossing.

=====================================  ============  ==========  ==============  ==============  =====
Figure                                 ss_cold_high  ff_hot_low  ss_passive_bcs  ff_passive_wcs  Limit
=====================================  ============  ==========  ==============  ==============  =====
pad leakage at 70 C (pA)               2.56          3.28        2.45            3.16            200
GUARD minus REF at 70 C (mV)           -4.53         -4.10       -3.17           -5.48
phase margin, guard follower (deg)     87.5          88.2        88.0            87.7            60
=====================================  ============  ==========  ==============  ==============  =====

What the crossings found
------------------------

The first run of the crossings (the circuit of commit c5934a4 with the
iteration limit of doc/notes/convergence.rst already raised, and hints chosen
by supply) found two faults, both mended before the run above:

1. REF carried -29.4 dB of the supply ripple at ss_passive_bcs, and -24.3 dB
   at ss_cold in the sign-off run: the REF buffer's tail had 9 mV across it at
   1.08 V. The buffer's pair was widened (doc/notes/ref_buffer_headroom.rst).
2. At ss_cold_high every bench but startup found a wrong operating point
   (gain -3 dB, OUTP railed), and the trim search none. The operating-point
   hints were chosen by supply alone, so the slow process at 1.32 V started
   from the fast corner's hints. One set of hints from ss_cold now serves
   every corner, and ``make nodeset`` checks that every corner of the
   specification and of the crossings converges from it
   (doc/notes/convergence.rst).

In the stab bench the reset mode with S_ser open (``reset_open``) fell back to
a transient operating point at ss_cold_high and ss_passive_bcs, as it does at
ss_cold: TOP then has no DC path but the switches' leakage. No other bench at
any crossing fell back to a transient operating point (``grep "Transient op"``
over the runs' logs).

No crossing case was added to the project's configuration as a row: no block
stopped working and no row but those already open was missed there. The
hint check of ``make nodeset`` keeps the crossings' operating points under
test whenever the hints are regenerated.
