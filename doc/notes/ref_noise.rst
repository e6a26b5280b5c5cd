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

Second round
------------

The first channel's grouped table put the REF path at 3.06 uV at tt: the two
mirror devices 1.58 uV each, the sink 1.29 uV and the resistor chain 0.4 uV.
Every weak-inversion source in that chain carries 2qI, which into the 0.69
MOhm load is about seven times the resistor's own 4kT/R.

Degenerating the mirror by 0.17 V (345 kOhm) cut its own noise but left the
sink's, and at ff_hot its cascode bias left the output device in triode, so
the cascodes' noise appeared instead. A gate filter on the mirror was not
possible, because its thin-oxide gates draw picoamps that a large resistor
would turn into volts.

The reference is now filtered after it is made and buffered: refgen, the old
REF node, feeds a pair of antiparallel subthreshold PMOS into 20 pF (a pole of
0.1 Hz at tt and below 6 Hz at ff_hot), and a unity-gain buffer of 0.5 uA with
a thick-oxide pair drives REF. The filter's own kT/C noise lies almost all
below the band. FAST closes a thick-oxide switch across the filter during
INIT, and the ``startup`` bench reads the step on the filtered node when FAST
falls (row fast_step, at most 1 mV). The REF group now reads 0.03 uV and the
buffer and filter 0.4 uV at tt.

The first filter of 0.15/10 um devices (9 TOhm at ss_cold) stalled Newton's
method at ss_cold, where a linear resistor of 10 TOhm did not. The devices are
0.5/10 um (about 3 TOhm at ss_cold).
