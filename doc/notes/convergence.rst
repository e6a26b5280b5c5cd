Operating points of the picoamp nodes
=====================================

Failure
-------

The trim search and the ``leak`` bench stopped on operating points that
ngspice could not find. Dynamic gmin, true gmin and source stepping all
failed, and the transient operating point that ngspice falls back to landed
in a false state (REF at 0.10 V, OUTP railed at 0.01 V) at code 0 and at
70 C. The ``ac`` bench converged at tt only by dynamic gmin stepping.

Cause
-----

The trim divider's ladder, the feedback transconductor's mirror and the
blanked TOP plate are nodes of picoamps or less, close to floating at DC.
Newton's method needs a conductance to every node to start from, and gmin
stepping alone did not give it one.

Fix
---

Every simulation runs with ``rshunt=1e15`` (``[spice]`` in the sign-off
configuration), a 1 POhm conductance from each node to ground. At 0.35 V it
carries 0.35 fA, a thousandth of the 0.3 pA budget for current into X, and
the ``leak`` bench moved by less than 1 pA between 1e13 and 1e15. Every
operating point of the benches then converges without stepping.
