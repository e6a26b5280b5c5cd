Leakage of the held plate
=========================

Failure
-------

The ``recovery`` bench of the first schematic read 90.3 uV at ff_hot. In its
waveform TOP rose 4.5 mV during the 0.58 ms blank, about 155 pA into C1, and
the pad settled with a 36 us time constant after S_rst had opened.

Cause
-----

S_ser was a thin-oxide NMOS and PMOS pair with thin-oxide dummies. While TOP
holds its charge, the off PMOS has its gate at VDD and the NMOS dummy is held
on at VDD, so about 0.85 V stood across thin oxide on TOP, which tunnels at
70 C. The fast pad came from the bench electrode: a plain diode model scales
IS with the simulation temperature, so its 400 pA became about 130 nA at 70 C
and the diode pair fell to about 110 kOhm.

Fix
---

S_ser is one ``sg13_hv_nmos`` of 200/0.45 um with a half-size dummy of the
same type on TOP. The NMOS alone passes the signal near 0.33 V, and at
ss_cold it has only 0.75 V of drive against a threshold near 0.7 V, so it is
wide. The bench electrode's diodes have XTI and EG at zero, so IS stays at
400 pA at every temperature.

An operating point of ``blank_sw`` alone with TOP held near REF and S_ser
open (a one-off deck, not a sign-off bench, schematic) gives:

=========  ==================  ==========================  ===================
Corner     TOP, pad at TOP     TOP, pad 100 mV below TOP   S_ser on-resistance
=========  ==================  ==========================  ===================
tt         0.07 pA             0.08 pA                     75 Ohm
ss_cold    0.03 pA             0.03 pA                     1.4 kOhm
ff_hot     0.29 pA             1.81 pA                     34 Ohm
=========  ==================  ==========================  ===================

The worst case is far below the 17 pA that the recovery budget allows. The
on-resistance was taken with 1 mV across the device and its source 50 mV below
REF, where the electrode holds the pad.

In the ``noise`` bench (``signoff sim signoff/shoal_front.toml noise --corner
C --samples 0``, schematic) S_ser contributes 0.32 uVrms at ss_cold, 0.08 at
tt and 0.06 at ff_hot from 100 Hz to 5 kHz, against 0.4 uVrms for the switch,
and no switch shows a negative contribution.
