Leakage of the kit's analog pad cell
====================================

Failure
-------

With the kit's ``sg13g2_IOPadAnalog`` placed between the electrode side and
PAD, its supplies tied as on the chip (IOVDD 3.3 V), the ``leak`` bench read
225.8, 396.4 and 1249.3 pA at tt, ss_cold and ff_hot (70 C) against the
specification's 200 pA, in the sign-off run of commit 5727e77. Without the
pad cell the channel alone draws 7.3 pA.

Cause
-----

The pad cell's clamps and diodes, sized for ESD, leak about 216 pA at tt and
70 C with the pad near REF, and 881 pA on the fast process. The plan had
budgeted 20 pA for them, a figure that no run had checked. Tying IOVDD to
1.2 V raised the total to 314 pA. The pad cell's DCNDiode uses the kit's
``dantenna`` model, which steps from 0.5 pA to 243 pA between 85 and 90 mV of
reverse bias at 70 C, so on a node near REF it always leaks at the upper
level.

Fix
---

The pad cell now sits on GUARD, a node that the block ``pad_guard`` holds at
REF, and reaches PAD only through two anti-parallel P+/n-well junctions
(``dpantenna``, 200 um2 each). A follower in ``pad_guard`` supplies the pad
cell's current, so the electrode sees only the junctions. At DC they carry
the electrode's 50 mV offset plus the follower's offset, and about 2 pA at
the ends of the REF +- 150 mV sweep. The follower is a PMOS-input
five-transistor amplifier in unity feedback with a 0.1 uA tail, biased by a
0.1 uA leg of the bias block, so it adds 0.2 uA to the supply.

The figures below are from the schematic of ``pad_guard``, the pad cell and
the other leaf blocks, with ota, fb_gm and cap_array from their extracted
netlists, from ``signoff sim signoff/shoal_front.toml leak --corner C -j 1``
on commit 67f4526 (C is tt, ss_cold or ff_hot).

==========  ==============  ================  ========================
Corner      Pad leakage     GUARD minus REF   Before the fix (5727e77)
==========  ==============  ================  ========================
tt          2.36 pA         -4.44 mV          225.8 pA
ss_cold     2.57 pA         -4.55 mV          396.4 pA
ff_hot      3.32 pA         -4.09 mV          1249.3 pA
==========  ==============  ================  ========================

The follower keeps 87.6 to 88.2 deg of phase margin with the pad cell as its
load (``stab --corner C`` on commit 012b7c3), and GUARD comes within 10 mV of REF
0.017 ms after the supply ramp starts at tt (``signoff sim
signoff/shoal_front.toml startup --corner tt -j 1`` on commit feeb622). A
one-off deck of the bias block, the guard and the pad cell (schematic, not a
sign-off bench) gives an offset of -4.7 mV mean and 1.0 mV sigma over 40
mismatch samples at tt and 70 C.

The junction whose n-well is PAD also forms a junction from that well to the
substrate, which the kit does not model, so its reverse current is not in
these figures. When the block is drawn, that well must be kept to the
junction's own area so that the current stays small.

With the pad cell in the macro, the whole-channel benches first held IOVDD at
3.3 V while VDD ramped from zero. The operating point at the start of the
ramp then had no solution at ss_cold, and the pad cell's diode stalled the
transient 4 us into the ramp at ff_hot, so function and startup gave no
figure there (sign-off run of commit 7f92bfa). IOVDD now ramps with VDD in
the fixture, and both benches pass at every corner (sign-off run of commit
ac4c724: start-up 0.040, 0.081 and 0.027 ms, gain from tissue to bus 33.32,
33.27 and 33.35 dB at tt, ss_cold and ff_hot).

Status
------

Closed. The ``pad_leakage`` row is met at every corner.
