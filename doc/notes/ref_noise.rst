Reference noise at the input
============================

Failure
-------

The first ``noise`` run of the whole front end at tt read 8.75 uVrms from
100 Hz to 5 kHz against the specification's 6 uVrms. The ranked device list
(``scripts/noise_table.py`` on the run's summary) put the REF mirror first:
5.6 and 3.6 uVrms from its two PMOS devices and 2.4 uVrms from the NMOS sink.

Cause
-----

The OTA's positive input and the electrode's tissue node both sit on REF, so
REF noise would cancel if the electrode coupled the pad to REF perfectly. It
does not: the 300 pF electrode and C1 (20 pF) divide, and REF noise reaches
the input at about C1/C_electrode, or 6.7 %. The REF current came from
weak-inversion mirror devices of 8 to 40 um2 with a 2.5:1 sink ratio, whose
flicker noise into the 0.7 MOhm load gave about 84 uVrms at REF.

Fix
---

The REF sink runs 1:1 at 0.5 uA, and both PMOS mirror devices are 40/10 um
(400 um2). The bias block's share fell from 7.2 to 3.2 uVrms and the channel
reads 5.99 uVrms at tt, 5.67 at ss_cold and 6.35 at ff_hot. The remaining
bias share is thermal noise of three mirror stages against the resistor's own,
and the next largest term (2.2 uVrms) is the OTA tail current, which moves the
tail node and couples into X through the input pair's 2.4 pF of gate-source
capacitance. The ``noise`` row stays open at ff_hot.
