Supply coupling of the feedback transconductor
==============================================

Failure
-------

The ``psrr`` bench reads 40.7 dB at tt, 40.9 dB at ss_cold and 40.1 dB at
ff_hot against the specification's 40 dB. The OTA alone rejects 87 dB, so
the limit is met with almost no margin and the stretch figure at 100 kHz is
only 2 to 4 dB clear.

Cause
-----

An AC run with 1 V of supply ripple at 1 kHz puts 0.46 V on OUTP and only
0.42 mV on REF. For a current into X, OUTP = -i/(jw CF), so about 0.18 pF
links VDD to X. The feedback transconductor's output-side input device XM2
has its gate on X and its n-well on VDD, and in weak inversion 12 x 10 um of
thick oxide couples its gate to its well by about that much. With XM2's well
alone on a quiet 1.2 V source, a diagnostic run rose to 59.6 dB at 1 kHz.

Attempts
--------

An NMOS input pair left XM2 out of saturation at ff_hot (85 mV across it) and
let 0.48 pA into X. Wells that follow each gate through a replica source
follower removed the coupling (48.7 dB at ss_cold) but the whole channel then
had no DC operating point at tt, and 0.15 pA flowed into X at ff_hot. Wells on
the tail node would put about 0.18 pF across CF and cost about 3 dB of gain
by hand estimate, and were not simulated.

Fix
---

The transconductor now senses OUTP against REF and drives X, so no gate sits
on X and none of its n-wells faces X. The DC loop sign, the unity transfer
from REF to OUTP in band and the reset-mode loop are unchanged. With only
this connection changed the ``psrr`` bench read 58.4 dB at tt, and the gain
stayed at 34.05 dB.

Status
------

Closed for the transconductor. The S_rst dummy on X, whose gate is RST_B, now
couples the supply into X in the same way (see the note on the switch
coupling).
