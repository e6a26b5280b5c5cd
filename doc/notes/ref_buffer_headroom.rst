REF buffer tail out of saturation at 1.08 V
===========================================

Failure
-------

The crossing runs (``make -j4 crossings``, doc/crossings.rst) printed REF's
own ripple at 5 kHz as -29.4 dB of the supply's at ss devices with bcs
passives and 1.08 V, and the psrr run at ss_cold of the full sign-off read
-24.3 dB, against about -47 dB at tt and ff_hot. The psrr row itself was met
(55.5 dB at ss_cold), because REF reaches the input only as common mode while
the pad's source and the tissue node return to REF, but the plan holds REF's
ripple near -48 dB at 5 kHz.

Cause
-----

An operating point of the stab bench's circuit at ss_cold put the buffer's
tail node nbt at 1.0707 V with VDD at 1.08 V: the tail XBT (lv PMOS 40/10 um)
had 9 mV across it and worked as a resistor, so supply ripple reached the
pair's common source and REF. The thick-oxide pair of 40/10 um at 0.25 uA
each ran near gm/ID 18 and needed 0.69 V from source to gate at ss and 0 C,
with reff at 0.38 V.

Fix
---

The pair is 400/2 um each (16 fingers), deeper in weak inversion, and needs
0.59 V there, which leaves the tail 0.11 V (about 4 UT at 0 C). REF's ripple
at 5 kHz is -52.0 dB at ss_cold, -50.6 dB at tt and -48.8 dB at ff_hot
(``signoff sim signoff/shoal_front.toml psrr`` at each corner, drawn blocks
from their extracted netlists, the rest schematic). The psrr row is unchanged
at tt and ff_hot (49.8 and 48.0 dB) and reads 56.2 dB at ss_cold; noise is
unchanged (4.30 uVrms at tt, 4.87 at ff_hot). A loop-gain run of the buffer
alone with a voltage probe in its feedback (one-off deck, outside CI) gives
unity gain at 213 kHz with 81 degrees at ss_cold, and 81 degrees at tt and
ff_hot, against 97 and 80 degrees before.
