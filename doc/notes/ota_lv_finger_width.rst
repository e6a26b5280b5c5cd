Finger width of the OTA's thin-oxide PMOS
=========================================

Failure
-------

The first draw of ``ota`` put the tail mirror XMT and XMB0 in 25 um fingers,
against 10 um in the schematic. DRC and LVS passed, but the extracted OTA
was not biased like the schematic. At ff_hot IB sat 24 mV lower, nbc 63 mV
higher, and n5 and n6 at 0.19 V instead of 0.145 V, which takes about 45 mV
from the room that the output stack leaves OUT. The gain at 1 kHz read
0.16 dB above the schematic.

Cause
-----

The lv PMOS model depends on the finger width, while LVS compares only the
total width. With 1 uA in 100u/4u at tt and 27 C, VSG is 0.315 V in ten
fingers of 10 um, 0.339 V in four of 25 um and 0.495 V in one of 100 um.
XMB1 is one finger of 12 um, so the current of the cascode gate generators
followed the finger width of XMB0. The hv devices do not show this: an
80u/10u hv NMOS differs by 0.14 mV between fingers of 16 um and 80 um.

Fix
---

Every lv PMOS is drawn with the schematic's finger width (w/ng), so XMT and
XMB0 became two rows of 10 um fingers and XM7C and XM8C three fingers of
10 um. The extracted operating point now agrees with the schematic within
0.3 mV at ff_hot, and the gain within 0.02 dB at every corner. Check the
finger width of every lv device you draw, because LVS will not.
