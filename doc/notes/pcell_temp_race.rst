Two blocks drawn at once raced in the kit's temporary files
===========================================================

Failure
-------

``.ci/run`` on a clean clone of commit 14171c8 ended with ``SIGNOFF FAIL``
for the channel: 33 of 33 rows met, but the planted fault ``vq_tied_to_vdd``
counted as not caught, because its build stopped. KLayout, drawing rst_sw's
nmosHV PCell, reported ``FileNotFoundError: /tmp/bondpad_code_pre.py`` from
the kit's PCell library. The run of CI on the commit before it had passed
with the same sources.

Cause
-----

The kit's PCell library, as it loads, writes each preprocessed PCell module
to the temporary folder under a fixed name (``<module>_pre.py``), imports it
and deletes it. Signoff builds the two layout faults side by side (rst_sw
for ``vq_tied_to_vdd`` and trim_div for ``divider_fixed_leg_missing``), and
both KLayouts used ``/tmp``, so one could delete the file that the other was
about to import. ``make -j`` on the layouts can race the same way.

Eight processes each drawing one PCell at once, in eleven rounds, failed 2
times in 88 with the error above when each used ``/tmp``, and never in 88
once each block's folder had its own (a one-off script calling
``kit_pcell``, not kept).

Fix
---

``kit_pcell`` gives KLayout ``TMPDIR`` inside the block's own PCell folder
(``build/layout/pcells/<block>/tmp``). The six drawn blocks' GDS from
``layout/<block>.py`` hold the same polygons as before (compared polygon by
polygon). tests/test_kit_pcell.py checks that two block folders get two
temporary folders of their own.
