Single fingers of the extracted OTA
===================================

Failure
-------

With the drawn OTA in the channel, the ``startup`` bench read 5.1 ms at
ss_cold against 1 ms, because OUTP settled 11 mV from REF after INIT instead
of 2 mV. The ``leak`` bench read OUTP 3.5 to 5 mV below X at 70 C against
0.3 mV on the schematic, and the trim search moved the corner at code 0 from
67 to 58 Hz.

Cause
-----

Magic writes every finger as a device of its own: 276 in the OTA, 128 of them
the input pair's 25 um fingers with their gates on X. Swapping blocks between
schematic and layout one at a time put the shift on the extracted OTA, and
within it on the pair. The pair's devices carry no gate current in the kit's
thick-oxide model, their capacitances made no difference (a run without them
gave the same shift), and neither did gmin or rshunt. The result moved with
the solver's path: a 0 V probe in series with the pair's gates gave +0.75 mV
where the same netlist without it gave -3.8 mV, and 300 ms transients from
the two operating points ended 4.5 mV apart. The same fingers merged into
two devices of ng = 64 with the summed junction areas gave +0.72 mV, as the
schematic does. The shift is therefore taken as an artefact of ngspice with
many parallel instances on a picoamp node, not a property of the layout.

Fix
---

``scripts/merge_fingers.py`` merges the parallel fingers of Magic's netlist
into multi-finger devices (same per-finger width, summed areas and
perimeters, every parasitic capacitor kept), and the channel's configuration
simulates the OTA from that netlist through ``extracted``, which signoff
checks against the schematic. With it the ``startup`` bench reads 0.086 ms at
ss_cold and the ``leak`` bench 0.42 mV at ff_hot, as on the schematic.
