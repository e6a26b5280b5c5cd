Unreachable gm/ID in the tables
===============================

Failure
-------

``make build`` printed hv_pmos at L = 0.4 um with gm/ID 25 at VGS 0.075 V,
and at L = 10 um with gm/ID 20 at VGS 0.025 V. Neither is a bias point.

Cause
-----

The lookup took the row nearest the target anywhere above the first five
points. Below the peak the curve rises through the same values in deep
subthreshold, where junction leakage and DIBL shape it, so a target could be
matched on the wrong side of the peak.

Fix
---

``gmid.lookup`` searches only from the peak of gm/ID upward in VGS and returns
nothing where the target exceeds the peak, which the table prints as
unreachable. ``tests/test_gmid.py`` checks both on a curve with a known peak.
The sizing comments of the cells were read again. The two devices that run
near the peak quote simulated bias points, not a lookup: the fb_gm output
device at 9.7 pA (gm/ID 26 from the 257 pS that ``signoff sim
signoff/fb_gm.toml gm --corner tt`` reads) and the OTA pair (gm/ID 23 to 24
from the ``noise`` bench's operating point).
