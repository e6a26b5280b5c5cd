Supply ripple through the reset dummy on X
==========================================

Failure
-------

The supply rejection of the signed-off channel was 47.97 dB at ff_hot and
49.8 dB at tt on the extracted core, against 40 dB and the plan's target of
58 dB. The X-side dummy of S_rst was held on from RST_B, which a kit buffer
drives from VDD while recording, so about 60 fF of gate carried the supply
ripple into X, 0.16 of CF. With only RST_B's high level made free of ripple,
the same channel read 61.9, 62.0 and 61.0 dB at tt, ss_cold and ff_hot.

Fix
---

``blank_sw`` is split into ``ser_sw`` and ``rst_sw``, and the X-side dummy
in rst_sw takes its gate from VQ through a thick-oxide inverter whose input
is RST. A 2/0.45 um thick-oxide PMOS joins VQ to VDD while RST is high. Its
gate comes from RST_B through a transmission gate into a 16 um MIM that two
inverters square up, so it opens 0.14 to 0.82 us after the RECORD edge, when
VQ has come back from the dummy's draw. VQ then holds on a 5 pF MIM. The
dummy's charge at that edge therefore comes from VDD, as S_rst's does. The
OUTP-side dummy's inverter runs from VDD, because the loop holds OUTP's
ripple.

Three more failures shaped the cell.

- A half-size PMOS dummy on VQ against the sample switch's release step
  left no operating point at ss_cold, and so did VQ held only by the
  switch's off current, which runs from 3 fA at ss_cold to 8 pA at ff_hot.
  The simulator's shunt of 1 POhm on each node and on each device's inner
  nodes draws more than that at ss_cold. A keeper, a 0.3/20 um thick-oxide
  PMOS whose gate sits on the trim divider's unit gate (IUNIT), carries about
  3 pA at every corner. In its linear region it is a conductance of that
  current over UT, so VQ sits within a few microvolts of VDD with a pole near
  3 Hz. The dummy is gone and the switch is 2 um wide, which keeps the
  release step below 0.4 mV.
- The operating-point hints of VQ, written as numbers at ss_cold's 1.08 V,
  failed at ss 0 C 1.32 V, and the trim search lost the operating point at
  1.08 V and 0 C when it started from its 1.2 V solution. VQ's hints are now
  offsets from the supply (``{vdd-0.001}``), and the trim search moves them
  with the supply that it sets.
- The whole-channel start-up at ff_hot stopped with timestep too small in
  the kit pad cell's DCNDiode as GUARD crossed 89 mV on the supply ramp,
  where the kit's model steps its reverse current. IOVDD now ramps in 10 us,
  ahead of VDD. The stall at tt on the pad cell's core-side node went once
  the cell's ``sub!`` was tied to ground (doc/notes/extracted_switches.rst).

Supply rejection on the schematic of every block but ota, fb_gm and
cap_array (``signoff sim signoff/shoal_front.toml psrr ac noise stab``,
commit 5918767) reads 61.6, 61.9 and 60.6 dB at tt, ss_cold and ff_hot, with
gain, noise and the loop margins as before.

The recovery step
-----------------

This drive left S_rst's charge at the RECORD edge unbalanced by several
millivolts at ff_hot, because the X-side dummy turned on late and the
OUTP-side one early. Both dummies are now driven from RST inside the cell
(doc/notes/record_edge_charge.rst).
