Measurement slips in the benches
================================

Failure
-------

Three figures read wrong in the first runs. The ``noise`` bench printed
2882 uVrms at tt. The ``recovery`` bench printed an excursion of 0.06 mV
although the residual it printed 1 ms after blanking stood for a 1.45 mV
step. The ``startup`` bench printed a settling time of exactly 0 at every
corner.

Cause
-----

In ngspice-45 ``inoise_total`` is already in V rms, and the bench took its
square root. In ngspice's control language ``let x = a > 15.49m`` is not a
comparison: ``>`` redirects the output to a file named ``15.49m``, so the
mask and everything built on it were empty. The same happened to ``> 10m``
in the start-up bench. The recovery bench also took the last falling edge of
S_rst over the whole run, so a run without blanking would have measured
1 ms after INIT instead of failing.

Fix
---

The noise bench prints ``inoise_total`` as it is, and every comparison in a
control block uses ``gt`` and ``lt``. The blanking end is searched from the
pulse on. ``tests/test_bench_measures.py`` now runs the control block of
every bench, read from the bench file itself, on stub circuits with known
answers, and fails on any ``<`` or ``>`` outside a print. It caught 30 of 30
edited copies of the benches in a one-off mutation run.
