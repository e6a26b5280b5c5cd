Trim unit current rising when hot
=================================

Failure
-------

In the first bias block the trim divider's unit current read 2.92 nA at
ff_hot with FAST low, 46 % above its 2 nA at tt. The trim code is found at
27 C and held, so the trimmed corner at 70 C would have moved by the same
amount, and the trim bench then read 120.6 Hz at ff_hot against 125 Hz.

Cause
-----

The FAST boost branch, 99 times the unit, was cut off by thin-oxide
switches. Off at 70 C they leaked about 0.9 nA into the unit current.

Fix
---

The boost branch is cut by two thick-oxide NMOS switches in series. The unit
current is now 1.95 nA at 27 C and 2.01 nA at 70 C on ff, and the trim bench
reads 93.8 Hz at ff_hot after trim.
