Start of the recovery bench
===========================

The ``recovery`` bench (``scripts/recovery.py`` on ``benches/recovery.sp``)
runs in one ngspice run, so that a mismatch sample is the same throughout. It
loads the circuit with ``trimming=1``, where the afe records from a 50 Ohm pad
source, and runs the trim search of ``scripts/trim.py`` at 27 C and 1.2 V.
It then finds the operating point of INIT at the corner's own supply and
temperature in the same setting, switches to ``trimming=0`` (electrode,
sequencer in Icarus, clock and pulse) at the code found, and runs the
transient from the channel's DC solution with RST_N low. The analog
instances stand outside the ``.if`` and ahead of it, because ngspice draws the
mismatch of both branches in the order of the text, and the bench compares the
threshold shifts of three devices before and after the switch. A first
version with the afe inside each branch failed this check in every sample.

Failure
-------

The first runs of this bench read 560 uV at tt and 2124 uV at ss_cold, with a
pre-pulse drift of 61 uV and 121 uV.

Cause
-----

Icarus gives the sequencer's outputs only once the transient runs. At the
operating point every switch line was low, so S_ser was open and TOP floated
at 0.12 V, against 0.30 V on the pad. At the first step S_ser closed, and C1
shared its charge with the electrode's 300 pF, which kicked the pad down by
10.4 mV. The electrode brought the pad back with a time constant of tens of
milliseconds, and OUTP followed it with the preamplifier's gain, still 31 mV
off at the pulse.

Icarus also runs only once in an ngspice run. A separate operating point of
the channel before the transient left the sequencer dead in the transient
("This VVP simulation has already run and can not be reused").

Fix
---

An ``.ic`` holds TOP at the pad's level during the operating point, and the
transient's own operating point is the only analysis of the channel. It
starts from the INIT operating point of the trim setting, with the pad 50 mV
below REF as the electrode holds it and hints for the switch lines and the
electrode's inner nodes. The bench fails when ngspice falls back to a
transient operating point or when Icarus reports a mismatch of its ports.

With this start, ``signoff sim signoff/shoal_front.toml recovery --corner C
--samples 0``, and ``--samples 10`` at tt and ff_hot (schematic), reads:

===========  =======  ============  ============  ===============  ==========
Run          Code     Residual      Excursion     Pre-pulse drift  CPU time
===========  =======  ============  ============  ===============  ==========
tt           11       14.7 uV       16.7 mV       1.47 uV          4 min 58 s
ss_cold      17       12.2 uV       10.8 mV       1.11 uV          5 min 4 s
ff_hot       7        20.2 uV       28.0 mV       2.55 uV          4 min 55 s
tt, 10       10 - 12  2.4 - 49.0    14.0 - 19.5   1.42 - 1.77      4 min 39 s
ff_hot, 10   6 - 8    0.1 - 59.5    27.0 - 31.0   2.29 - 2.62      3 min 40 s
===========  =======  ============  ============  ===============  ==========

The sample rows give the range over the ten samples and the CPU time of one
sample, all taken with eight runs sharing the machine. The search and loading
take 30 to 45 s of the CPU time, and the 17.2 ms transient, with about 57,000
time points of which half fall on the clock's edges, the rest. The 23 runs of
the bench take 85 to 110 minutes of CPU, or 11 to 14 minutes on 8 cores.
