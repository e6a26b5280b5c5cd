Operating points of the picoamp nodes
=====================================

Failure
-------

The trim search, the ``leak`` bench and single mismatch samples of the
``psrr`` bench stopped on operating points that ngspice could not find.
Dynamic gmin, true gmin and source stepping all failed, and the transient
operating point that ngspice falls back to ended before the bias capacitors
had charged, with REF at 0.10 to 0.15 V and OUTP railed near 0 V. Later
runs read such a point as a figure (``psrr`` read -8 dB in one sample).

Cause
-----

The trim divider's ladder, the feedback transconductor's mirror and the
blanked TOP plate are nodes of picoamps, close to floating at DC. With
Newton's method started from zero, iterations ran the node voltages into
NaN. A diagnostic run that replaced the kit's rppd resistors with ideal ones
converged at once, so the r3_cmc resistor model at the extreme voltages of
early iterations is part of the cause. A run that replaced the feedback
transconductor with a 4 GOhm resistor also converged.

Fix
---

Every simulation runs with ``rshunt=1e15`` (``[spice]`` in the sign-off
configuration), a 1 POhm conductance from each node to ground, which carries
0.35 fA at 0.35 V. The ``leak`` bench moved by less than 1 pA between 1e13
and 1e15. The AC benches and the trim search start Newton's method from
``.nodeset`` values of the loop, bias and resistor-chain nodes, taken from a
converged operating point at tt.

Second round
------------

Moving the transconductor onto REF, the reference filter and the new bias
paths made the partial hints fail again, and differently for each corner:
the same deck converged or fell back to a transient operating point as gmin,
pivtol, rshunt or the hints changed. Newton's method started from zero runs
the first iteration into NaN, and it recovered only from a close start.

Complete hints now stand in benches/afe_nodeset.inc and
benches/stab_nodeset.inc, one set for each corner, chosen by the supply with
.if in the include. ``make nodeset`` (scripts/nodeset.py) solves the noise
bench's circuit at each corner, starting from the committed hints, then from
tt's, and where both fail from the end of a 15 ms power-up transient with
FAST high for 320 us and S_rst closed for 5 ms. It writes every node of the
afe and, renamed, every node of the stab bench, whose pad sits at REF. A
circuit change that moves a node needs ``make nodeset`` again.

Trim search
-----------

The trim search moves the code, and with it the picoamp nodes of the divider
and the transconductor, which the committed hints do not follow. From the last
operating point or from the hints, Newton's method failed at most new codes,
and at ss_cold at 0 C at every code but the nominal one. ``scripts/trim.py``
now finds each operating point in one ngspice run, so that a mismatch sample
is kept, in this order:

1. With FAST high, where the trim divider runs a hundred times faster, from
   the last operating point, then a DC sweep of a source that takes FAST down
   to zero, whose last point is the start of the operating point without it.
2. The same with 1 TOhm from every node to ground during the boost and the
   sweep, stepped back up to the configured shunt in three operating points
   with up to 1000 Newton iterations each. At ss_cold the reference filter's
   node of some TOhm moved REF by a millivolt from one sweep point to the next
   and stopped the sweep near FAST = 0.45 VDD without it, while at tt the
   shunt itself stopped the sweep.
3. Directly from the last operating point, then from the committed hints.

The way that worked last is tried first. The ``.nodeset`` values are deck
parameters, so that ``alterparam`` and ``reset`` move them, and a fall-back
to a transient operating point counts as a failure. Raising the iteration
limit for every operating point made the boost fail at tt, so it is raised
only where the shunt is released.

With this order ``signoff sim signoff/shoal_front.toml trim --corner C --samples 0``,
and ``--corner tt --samples 20`` for the samples (schematic),
converges everywhere:

=====================  ==========  ==============  ==============  ==========
Run                    Code        Trimmed         Untrimmed       CPU time
=====================  ==========  ==============  ==============  ==========
tt                     11          97.25 Hz        94.36 Hz        1 min 6 s
ss_cold                17          106.9 Hz        89.0 Hz         3 min 57 s
ff_hot                 7           94.65 Hz        102.0 Hz        1 min 9 s
tt, 20 samples         11 to 13    97.0-99.5 Hz    91.1-96.2 Hz    1 min 6 s
=====================  ==========  ==============  ==============  ==========

The codes lie well inside 1 to 30, so the divider was left as it is. The
CPU time of a sample is the average of the 20, taken with eight runs sharing
the machine. At ss_cold the ratio at one code moved by 0.3 % between runs
that reached the operating point by different ways, which is the size of the
reference filter's ill-conditioning at 27 C.

Third round
-----------

With the OTA simulated from its extracted netlist, the sign-off run of the
``stab`` bench at ss_cold fell back to a transient operating point in
recording mode, whose state had the reference filter's node at 5 mV and OUTP
railed at 24 mV, so the loop gain never crossed unity and the row gave no
value. The same deck, started from the same hints, converged by Newton's
method alone when the limit of iterations for an operating point was raised
from ngspice's 100 to 300. The ``[spice]`` options of the sign-off
configuration now carry ``itl1=1000``, a count and not a time. After it the
``stab`` bench converged at every corner and mode without a transient
operating point but one: in reset with S_ser open (``reset_open``) at ss_cold,
where TOP is held only by the switches' leakage and has no DC path.

The crossings then showed that hints chosen by supply alone sent the slow
process at 1.32 V into a wrong operating point (gain -3 dB, OUTP railed),
because it started from the fast corner's set. Every corner converges from
the slow and cold corner's solution, so ``make nodeset`` now writes that one
set and checks that each corner of the specification and of the crossings
converges from it. It keeps only nets that the schematic has as well: the
extracted blocks add nets such as an untied substrate, whose hints stopped
the trim search with a .nodeset syntax error when the blocks were simulated
from their schematics (``signoff sim ... --schematic``).

The new set moved the trim search's result at tt from code 12 (98.9 Hz) to
code 11 (96.5 Hz): code 12's ratio read 0.7124 from the old hints and 0.7102
from the new, on either side of the target 0.7106, and the search takes the
highest code whose ratio is not below the target. The recovery bench's own
search, in the whole channel's deck, still reads 0.7124 at code 12 and runs
tt at code 12. The 0.3 % is the reference filter's ill-conditioning named
above, and both results lie well inside 75 to 125 Hz.

Status
------

The ``ac``, ``noise``, ``psrr`` (with its ten samples), ``stab`` and ``leak``
benches converge at every corner without a transient operating point, except
the ``reset_open`` mode of ``stab`` at ss_cold named above. The trim search
converges at every corner and in all 20 samples, and so does the ``recovery``
bench, which runs the same search.
