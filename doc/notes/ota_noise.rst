OTA noise at ff_hot
===================

Failure
-------

With the transconductor moved onto REF and the reference filtered, the
``noise`` bench still read 5.16 uVrms at ff_hot against the 5.0 uVrms that the
schematic must keep for the extracted core. The grouped table of that run
gave the OTA's NMOS mirrors 2.76 uV, its input pair 2.06 uV and its PMOS
mirror 1.73 uV, mostly thermal noise.

Cause
-----

In a current-mirror OTA every output-branch device reaches the input in
proportion to 1/B, and with the output branches at half the pair's current
they carried more noise than the pair. At ff_hot every weak-inversion source
is about 14 % worse than at tt, because gm/ID falls with temperature while
4kT rises. Lower gm/ID in the mirrors is limited by headroom at both ends:

- at ff_hot REF is lowest (0.32 V) and the pair's VSG is smallest, so the
  tail sits at 0.61 V and the NMOS diode must stay below about 0.5 V to keep
  the pair saturated. Mirror units at L = 18u put the pair 33 mV into triode;
- at ss_cold d7 sits 0.2 V above VSS, which must hold XM5 and XMC5 together.

Attempts
--------

- Mirrors at L = 18u: 0.08 uV better at ff_hot, but the pair left
  saturation there and the reset-mode margin fell to 41.7 deg.
- Thin-oxide NMOS mirrors of 20u/40u near gm/ID 14: 4.78 uV at ff_hot, but
  the mirror node carried 34 pF and its pole at about 150 kHz took the
  reset-mode margin to 11 deg. Thick oxide stays for its smaller capacitance.
- A gate filter on the tail mirror: a resistor filter adds 4kTR at the gate,
  which beats the diode's own noise only with R C^2 above about 1e-12, and a
  subthreshold pseudo-resistor of that size stalled Newton's method and
  spread a thousandfold over the corners. Not kept.

Fix
---

The tail is 6 uA and each output branch carries 3 uA (B = 1), for the same
12 uA in all. Each input device is halved to 880 um2, which lowers X's
capacitance and so the noise gain of every other source, and halves the
tail's coupling into X. The tail mirror runs at 1:6 from 1 uA into a 400 um2
diode instead of 1:33 from 0.24 uA. The load grew to 10 pF to keep the
reset-mode margin above 51 deg. The ``noise`` bench reads 4.36, 4.05 and 4.96
uVrms at tt, ss_cold and ff_hot on the schematic.

Margin at ff_hot
----------------

With every block from its schematic (``signoff sim signoff/shoal_front.toml
... noise --schematic`` on commit 5727e77) the ``noise`` bench reads 4.95
uVrms at ff_hot, 1 % under the 5.0 uVrms that the schematic must keep, and
the extracted core reads 4.87 uVrms there (sign-off run of the same commit).
The ranked table puts the rise from tt to ff_hot in the same four groups: OTA
NMOS mirrors 2.27 to 2.60 uV, transconductor 2.13 to 2.52 uV, input pair 2.01
to 2.22 uV and PMOS mirror 1.39 to 1.62 uV, with the electrode at 1.68 to
1.79 uV. These are the weak-inversion sources whose noise current is 2qI
while the pair's gm, I/(n UT), falls with the temperature, and the
transconductor's, which also grows with its larger gm_f at ff_hot (the
untrimmed corner is 101 Hz there against 94 Hz at tt at code 10). No single
device carries the margin: the largest, the transconductor's output mirror
device, reads 1.74 uV. The stretch row of 4.5 uVrms is missed at ff_hot and
stays printed.
