Thick-oxide reset switch
========================

Failure
-------

S_rst was a minimum thin-oxide NMOS with a thick-oxide dummy. A dummy of
S_rst's own type, as the switch network needs, would be thin oxide held on at
VDD on X, which tunnels about 1.7 pA into X at ff_hot and shifts OUTP by about
8 mV through the transconductor. S_rst and its dummy had to become
``sg13_hv_nmos``, which the plan sized for an on-resistance below 2 kOhm at
ss_cold.

Cause
-----

At ss_cold X sits at 0.38 V, so S_rst has 0.70 V of gate drive against a
thick-oxide threshold near 0.7 V. A 60/0.45 um device is 26 kOhm there and
0.37 kOhm at tt, and 2 kOhm would take about 800 um of width. Its channel
charge grows with the width, and what the half-size dummy leaves of it lands
on CF at the end of every reset as a step that the transconductor removes with
its own time constant.

The reset-mode margin depends less on the on-resistance than the plan
assumed. The worst reset case is BLANK (S_ser open), where X carries only
the OTA's input capacitance and CF, so the pole of S_rst and X lies near
2 MHz for 26 kOhm, against a loop crossing near 0.6 MHz. The ``stab`` bench
(``signoff sim signoff/shoal_front.toml stab --corner C --samples 0``,
schematic) read these reset-mode margins:

==========================  =========  ========  =========
S_rst width (L = 0.45 um)   ss_cold    tt        ff_hot
==========================  =========  ========  =========
5 um                        30.8 deg   55.6 deg  54.8 deg
20 um                       39.8 deg   56.6 deg  55.2 deg
60 um                       51.4 deg   56.2 deg  52.8 deg
==========================  =========  ========  =========

The rows of 5 and 20 um came from a one-off copy of the bench with the OTA and
bias block of the previous commit, and the 60 um row from the sign-off bench
on the present cells.

With the buffers' bare edge of about 0.3 ns on the 60 um gate, the whole
channel at ff_hot stopped at the end of INIT with timestep too small. The same
deck with the previous thin-oxide switch ran through, and so did the 60 um
switch with resistors in its gate lines, while 20 um without them stopped.

Fix
---

S_rst is 60/0.45 um of thick oxide. Both gates are driven through an rppd
resistor of about 10 kOhm, so that each edge takes about 1.5 ns, and the
switch has a dummy on each side, driven by RST_B.

Two more failures shaped the dummies. With only the X-side dummy, the half
of the channel charge that leaves towards OUTP dipped the OTA output by 12 mV
at tt and 18 mV at ff_hot for about 30 ns when INIT ended, which the
``startup`` bench counts against its 10 mV window (5.11 ms against 1 ms at tt
and ff_hot). A half-size dummy on OUTP takes that charge back. With half-size
dummies on both sides, the reset left OUTP about 3 mV low at every corner in
a one-off deck of the preamp alone, so the X-side dummy is 29 um instead of
30 um.

The ``stab`` bench reads a reset-mode margin of 51.4 deg at ss_cold, 56.2 deg
at tt and 52.8 deg at ff_hot. The ``startup`` bench settles in 0.087 ms at
ss_cold, 0.041 ms at tt and 0.029 ms at ff_hot. The residue of the channel
charge at the end of blanking, read from the ``recovery`` waveforms as the
jump of OUTP when S_rst opens, is -1.04 mV at tt, -1.44 mV at ss_cold and
+0.01 mV at ff_hot (doc/notes/recovery_step.rst). Slower gate edges push the
ff_hot residue up (9.2 mV with about 25 kOhm and the X-side dummy alone, in
the one-off deck, against 1.6 mV bare), so the resistors are kept small.

The current into X from S_rst and its dummy, from their junctions, is
0.10 pA at ff_hot and 0.02 pA at tt (same one-off deck as the held plate,
recording and blanking alike).

Supply rejection
----------------

The X-side dummy is held on while recording, with its gate on RST_B, which a
kit buffer drives from VDD. Its gate-to-channel capacitance, about 60 fF,
carries the supply ripple into X, which CF turns into 0.16 of the ripple at
OUTP. The ``psrr`` bench (``signoff sim signoff/shoal_front.toml psrr --corner
C --samples 0``, schematic) reads 49.8 dB at tt, 54.7 dB at ss_cold and
48.0 dB at ff_hot, and 49.7 to 49.8 dB in its ten samples at tt. The same
bench with the previous switches read 62.6 dB at tt and 62.0 dB at ff_hot, and
with only the X-side dummy taken out of the present cell 61.8 dB at tt (one-off
copies of the configuration). The specification's 40 dB and the 46 dB that
the schematic must keep are met, but the dummy sets the figure now. The wide
S_ser also raises REF's own ripple at 5 kHz from -56.5 to -47.8 dB at tt,
because its gate couples the supply into the pad and the bench's pad source
returns to REF, and this leaves the input-referred figure unchanged.

Status
------

Open in part. The on-resistance target of the plan is not met, and the reset
margin rests on the loop measurement instead. A smaller S_rst would shrink
the dummy and give back supply rejection, but only with more reset-mode
margin from the OTA.
