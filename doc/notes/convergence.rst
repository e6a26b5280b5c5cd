Operating points of the picoamp nodes
=====================================

Failure
-------

The trim search, the ``leak`` bench and single mismatch samples of the
``psrr`` bench stopped on operating points that ngspice could not find.
Dynamic gmin, true gmin and source stepping all failed, and the transient
operating point that ngspice falls back to ended before the bias capacitors
had charged, with REF at 0.10 to 0.15 V and OUTP railed near 0 V. Later
runs read such a point as a figure (``psrr`` read -8 dB in one sample).

Cause
-----

The trim divider's ladder, the feedback transconductor's mirror and the
blanked TOP plate are nodes of picoamps, close to floating at DC. With
Newton's method started from zero, iterations ran the node voltages into
NaN. A diagnostic run that replaced the kit's rppd resistors with ideal ones
converged at once, so the r3_cmc resistor model at the extreme voltages of
early iterations is part of the cause. A run that replaced the feedback
transconductor with a 4 GOhm resistor also converged.

Fix
---

Every simulation runs with ``rshunt=1e15`` (``[spice]`` in the sign-off
configuration), a 1 POhm conductance from each node to ground, which carries
0.35 fA at 0.35 V. The ``leak`` bench moved by less than 1 pA between 1e13
and 1e15. The AC benches and the trim search start Newton's method from
``.nodeset`` values of the loop, bias and resistor-chain nodes, taken from a
converged operating point at tt.

Second round
------------

Moving the transconductor onto REF, the reference filter and the new bias
paths made the partial hints fail again, and differently for each corner:
the same deck converged or fell back to a transient operating point as gmin,
pivtol, rshunt or the hints changed. Newton's method started from zero runs
the first iteration into NaN, and it recovered only from a close start.

Complete hints now stand in benches/afe_nodeset.inc and
benches/stab_nodeset.inc, one set for each corner, chosen by the supply with
.if in the include. ``make nodeset`` (scripts/nodeset.py) solves the noise
bench's circuit at each corner, starting from the committed hints, then from
tt's, and where both fail from the end of a 15 ms power-up transient with
FAST high for 320 us and S_rst closed for 5 ms. It writes every node of the
afe and, renamed, every node of the stab bench, whose pad sits at REF. A
circuit change that moves a node needs ``make nodeset`` again.

Status
------

The ``ac``, ``noise``, ``psrr`` (with its ten samples), ``stab`` and ``leak``
benches converge at every corner without a transient operating point.
