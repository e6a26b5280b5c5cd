Gate current of thin-oxide devices on X
=======================================

Failure
-------

The first cut of ``blank_sw`` used a transmission gate for S_rst with
half-size thin-oxide dummies on X, and the first OTA used an sg13_lv_pmos
input pair. An operating-point run of the switch alone (``signoff sim``,
corner ff_hot, X at 0.40 V and OUTP at 0.45 V, recording mode) put 98 pA into
X, and 9.3 pA at tt. The OTA's input pair drew 51 pA at tt and 90 pA at
ff_hot, which pulled X to 0.47 V and railed OUTP at 0.01 V in the first run of
the ``ac`` bench. X must take less than 0.3 pA in all at 70 C, because every
picoamp shifts OUTP by 4 mV through the 250 pS feedback transconductor.

Cause
-----

Single devices at ff_hot showed the mechanism. An off sg13_lv_pmos of
0.5/0.13 um with its gate at VDD tunnels 1.9 pA into X, and an sg13_lv_nmos
dummy of 0.25/0.13 um held on at VDD tunnels 2.9 pA. An off sg13_lv_nmos with
its gate at 0 V leaks 0.1 pA. A thin-oxide PMOS of 50/2 um with 0.45 V from
gate to channel draws 374 pA at ff_hot and 48 pA at tt. The same device in
sg13_hv_pmos draws nothing that ngspice resolves.

Fix
---

S_rst is a minimum-size sg13_lv_nmos alone, and its dummy is an sg13_hv_nmos.
The OTA's input pair is sg13_hv_pmos, 3200/0.55 um each side in weak
inversion. Its larger gate-source voltage (about 0.56 V at ss, 0 C) left no
headroom for the tail with REF at 0.40 V, so REF was lowered to 0.35 V. The
gate current into X is now below 1e-7 pA at every corner, and the ``leak``
bench reports the offset between OUTP and X that any remaining current into X
produces (0.09 mV at tt and 70 C).

S_rst and S_ser have since become thick oxide as well, with dummies of their
own type (doc/notes/reset_switch_thick_oxide.rst and
doc/notes/held_plate_leakage.rst).
