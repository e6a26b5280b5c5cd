OTA gain at ff_hot
==================

Failure
-------

The first OTA gave 65.9 dB of open-loop gain at tt but only 47.5 dB at
ff_hot, so the preamplifier's gain at 1 kHz fell to 32.2 dB there, close to
the 32.5 dB limit.

Cause
-----

At ff_hot REF falls to about 0.32 V with the resistors at their low edge, and
OUTP sits at REF. The NMOS output mirror and its cascode, biased by a fixed
generator, left the output stack out of saturation there.

Fix
---

The NMOS cascode gate comes from a replica branch that tracks the output
mirror over the corners, and the cascodes are thick oxide. The open-loop gain
at 1 kHz is now 61.6, 61.5 and 61.2 dB at tt, ss_cold and ff_hot, and the
``ac`` bench reads 33.98 to 34.03 dB.
