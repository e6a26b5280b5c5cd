Leakage of the kit's analog pad cell
====================================

Failure
-------

With the kit's ``sg13g2_IOPadAnalog`` placed between the electrode side and
PAD, its supplies tied as on the chip (IOVDD 3.3 V), the ``leak`` bench reads
223 pA at tt and 70 C against the specification's 200 pA. Without the pad
cell the channel alone draws 7.3 pA.

Cause
-----

The pad cell's clamps and diodes, sized for ESD, leak about 216 pA at 70 C
with the pad near REF. The plan had budgeted 20 pA for them, a figure that no
run had checked. Tying IOVDD to 1.2 V raised the total to 314 pA.

Status
------

Open. The channel's own share is far inside its budget, so the fix lies in
the primary protection: a smaller analog pad cell, or a pad cell whose
clamps reach the pad through the channel's own rppd resistor. The row stands
in the pending list with its figure.
