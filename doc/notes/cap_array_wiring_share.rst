Wiring share of the capacitor array
===================================

Failure
-------

The first draw of ``cap_array`` (``layout/cap_array.py``) passed DRC and LVS,
but its wiring did not add to C1 and CF in the ratio of 50 to 1. Magic found
154 fF from X to TOP besides C1, 0.77% of C1, and 2.07 fF from X to OUTP,
0.52% of CF. C1/CF read 50.12 instead of 50. That is inside 49.5 to 50.5, but
the gain sits only 0.3 dB under its limit.

Cause
-----

TOP's Metal5 bridges ran between the bottom plates of every two neighbours
but CF. The X bridges above them gave each C1 unit some fringe to TOP that
CF did not have. The dummy ring, on TOP, also faces the X plates and stubs of
the edge units of C1 (28 fF). X leaves the array on TopMetal2 over a dummy
(1.7 fF). Both add to C1 and not to CF.

Fix
---

Every C1 and CF unit now has the same stubs on each side: X in the middle on
TopMetal1, and the bottom plate on Metal5 5.5 um to either side. Beside CF the
Metal5 stubs stop 0.3 um short of each other. With the dummies on a net of
their own, the wiring was then 125.6 fF to TOP and 2.51 fF to OUTP, 50.0 to 1.
For the ring and the TopMetal2 exit, CF's bottom plate reaches 2.2 um under
each of its four X bridges, which adds CF's 1/50 share (0.56 fF). The
extracted array now has 154.3 fF from X to TOP and 3.07 fF from X to OUTP,
and C1/CF reads 50.002 at tt, ss_cold and ff_hot. The wiring now adds in the
same ratio as the units, so the cap corners no longer move the ratio.
