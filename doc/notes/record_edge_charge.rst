Charge on X at the RECORD edge
==============================

Failure
-------

With ser_sw, rst_sw and trim_div simulated from their extraction in the
channel's configuration, and the switch lines driven from the sequencer
netlist's own last-stage cells, the recovery bench at ff_hot read 126.1 uV
nominally and 97.1 to 152.3 uV over ten mismatch samples, nine of them above
the specification's 100 uV (``signoff sim signoff/shoal_front.toml recovery
--corner ff_hot --samples 10`` on commit dfe940a, the previous reset
switch); with the time step quartered the nominal part read 129.1 uV. OUTP
moved by -8.9 to -10.2 mV in the 50 us after S_rst opened at the end of
blanking, and the high-pass, whose time constant is about 1.7 ms at the
trimmed corner of 93 Hz, still held about 56 % of that step 1 ms later.

Cause
-----

The RECORD edge was taken apart on a one-off deck of the afe (every drawn
block from its extraction, the electrode on the pad, CF reset for 100 us,
OUTP read 50 us after S_rst opened), with the switch lines driven by the
sequencer netlist's own last-stage cells: an AND2 to RST_B, an inverter from
RST_B to RST, a buffer to SER_B and an inverter from SER_B to SER. With a
1 us and a 0.1 us largest step and with reltol 1e-5 and chgtol 1e-18 the
step agreed within 2 %.

- The previous cell took S_rst's gate from RST and the OUTP-side dummy's from
  RST_B, each through 10 kOhm of rppd, and the X-side dummy's from an
  inverter of RST. A dummy that turns on while S_rst still conducts draws
  its charge through S_rst from X, where the 20 pF of C1 stands behind it.
  RST_B leads RST by the inverter that makes RST, so the step at ff_hot read
  -7.9 mV with the netlist's cells and -2.6 mV with two equal buffers on RST
  and RST_B (both with ideal sources on SER and SER_B). The channel's
  co-simulation drove every switch line from such a buffer, which is why its
  recovery bench read less than the fault; it now drives them from the
  netlist's last-stage cells (doc/notes/sequencer_transistor_level.rst).
  The drawn cell added 8.4 fF from the RST trunk onto the dummy's gate line
  beside it, which slowed the dummy further (-7.1 mV on the schematic).
- The charge that S_rst leaves on X also depends on what holds TOP during
  the nanosecond of the edge. TOP swings by about 12 mV then and kicks SER
  and SER_B through S_ser's 200 um of gate. With kit cells on those lines
  instead of ideal sources the step of the cell below, in an earlier form,
  moved by -1.6 mV at ff_hot, so every figure below uses the cells.
- Both dummies driven only after S_rst was off balanced X within 0.25 mV at
  every corner, but S_rst's whole charge then sat on X and OUTP for 5 ns
  first, and OUTP dipped by 16 mV at ff_hot, which put the end of INIT
  outside the startup row's 10 mV.

Fix
---

S_rst's gate now follows RST through a transmission gate of some kOhm, and
both dummies turn on together from RST through inverters inside the cell,
the X-side one from VQ. They act while S_rst's gate is still falling, so X
and OUTP move together and no charge crosses S_rst between them, and the
sequencer's skew between RST and RST_B no longer reaches the switch. The
X-side dummy is half of S_rst in three of its 10 um fingers, with a gate
5 nm longer, which takes the step at ff_hot from 0.5 to 0.2 mV. The trunks
of DUMG and DUMO run 0.75 um on either side of S_rst's gate trunk, so that
each couples 4.5 fF to it: with one coupling taken out the step at ff_hot
moved by +2.1 or -0.9 mV. The cell holds no rppd any more, so its extraction
has no floating resistor body, and the sample delay of VQ is a transmission
gate into a 16 um MIM (0.28, 0.82 and 0.14 us at tt, ss_cold and ff_hot).

On the one-off deck with the drawn cell the step reads -0.02 to +0.21 mV
over the three corners and the four crossings, the same within 0.02 mV with
buffers on RST and RST_B, and OUTP dips by at most 6 mV. Ten mismatch
samples read -1.28 to +1.94 mV at ff_hot and -0.46 to +0.26 mV at tt, about
three times the spread of the drive that waited for S_rst to open, because
the charge now depends on the timing of the three gates.

In the channel (the sign-off run of this fix, commit 2ade0be,
``signoff run signoff/shoal_front.toml -j 8``) the RECORD step reads 0.03,
0.13 and 0.18 mV at tt, ss_cold and ff_hot, against -9.2 mV before, and the
recovery 15.8, 17.0 and 7.5 uV, 8.2 to 50.9 uV over ten samples at tt and 1.1
to 49.6 uV over ten at ff_hot. The worst samples are no longer set by the
step, which reads -0.93 to +0.94 mV over the samples at ff_hot, but by the
gap between OUTP during the reset and before the pulse, which the OTA's and
the transconductor's offsets and the current into X set and which the bench
prints as ``reset_gap_mv`` (-3.54 to +1.49 mV over the samples at ff_hot,
-3.92 mV in the worst sample at tt). With the time step quartered
(``make recovery-reference``) the nominal part at ff_hot reads 4.7 uV against
7.5 uV.

The bench
---------

The recovery bench now holds the switch lines in their INIT state during the
operating point, because FAST rising at the first step had kicked REF and the
tissue by 14 mV, and the electrode let the 0.6 mV that it kept go over about
7 ms, still drifting when the pulse came. The baseline's slope times the
interval to the check is its own row (at most 2 uV). The check is taken 1 ms
after S_ser closes, which is 980 us after S_rst opens, and the bench prints
the step and the gap. The startup bench no longer lowers the junction gmin,
which had served only the pad cell's floating ``sub!``; with that node tied,
the lower gmin left no operating point at ss_cold.
