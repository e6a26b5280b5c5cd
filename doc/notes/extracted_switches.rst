Drawn switches in the channel's benches
=======================================

Failure
-------

With ser_sw, rst_sw and trim_div simulated from their extraction in the
channel's configuration, a whole run of ``signoff run
signoff/shoal_front.toml`` failed three rows. The leak bench's blanking
setting, where TOP floats, found no operating point at tt and ss_cold and
fell back to a transient one, which read 9.1 nA and 0.75 nA of pad current.
The function bench at ss_cold and the recovery bench in mismatch sample 1 at
tt found no operating point either.

Cause
-----

Magic's netlist keeps every finger of a drawn device as its own device, as
it did for the OTA (doc/notes/extracted_ota_fingers.rst). With only ser_sw
extracted, the 30 single fingers of S_ser and its dummy on TOP were enough
to lose the blanking setting's operating point at tt and ss_cold, while
rst_sw or trim_div alone kept it.

Fix, and what is still open
---------------------------

``make extracted`` merges the parallel fingers of ser_sw and rst_sw as it
does the OTA's (MERGED_BLOCKS in the Makefile). With the merged netlists the
leak bench reads 2.41, 2.58 and 3.37 pA at tt, ss_cold and ff_hot, supply
rejection 60.9 dB at ff_hot, the reset-mode margin 51.35 deg and recovery
77 uV at ff_hot. The whole-channel benches that ramp the supply (function,
power) then stopped with timestep too small at tt, 13 us into the ramp, on
the pad cell's open core-side node, and a junction gmin of 1e-13 did not get
them past it. The channel's configuration therefore still simulates ser_sw,
rst_sw and trim_div from their schematics. Each of them passes its own
configuration (DRC, LVS and its own row on its extraction).
