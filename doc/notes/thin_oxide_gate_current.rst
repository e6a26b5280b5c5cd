Gate current of thin-oxide devices on X
=======================================

Failure
-------

The first cut of ``blank_sw`` used a transmission gate for S_rst with
half-size thin-oxide dummies on X. An operating-point run of the switch alone
(``signoff sim``, corner ff_hot, X at 0.40 V and OUTP at 0.45 V, recording
mode) put 98 pA into X, and 9.3 pA at tt. X must take less than 0.3 pA in
all at 70 C, because every picoamp shifts OUTP by 4 mV through the 250 pS
feedback transconductor.

Cause
-----

Separate runs of single devices at ff_hot showed where it comes from. An off
sg13_lv_pmos of 0.5/0.13 um with its gate at VDD tunnels 1.9 pA into X, and
an sg13_lv_nmos dummy of 0.25/0.13 um held on at VDD tunnels 2.9 pA. An off
sg13_lv_nmos with its gate at 0 V leaks 0.1 pA. A thin-oxide PMOS of
50/2 um with 0.45 V from gate to channel, which is how an OTA input pair sits,
draws 374 pA at ff_hot and 48 pA at tt. The same device in sg13_hv_pmos draws
nothing that ngspice resolves.

Fix
---

S_rst is a minimum-size sg13_lv_nmos alone, and its dummy is an sg13_hv_nmos.
Every gate that sits on X is thick oxide, which includes the OTA input pair
and the feedback transconductor. The leak bench reports the offset between
OUTP and X that any remaining current into X produces.
