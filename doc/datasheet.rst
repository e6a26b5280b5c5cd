shoal-front datasheet
=====================

shoal-front amplifies the signal of one platinum microelectrode by C1/CF = 50
(34 dB) over 100 Hz to 5 kHz and drives it onto a shared 3 pF sampling bus.
You trim the high-pass corner with TRIM[4:0] once in production, and the
sequencer blanks the input around each stimulation pulse without a clock
edge being needed to start blanking.

Unless a figure names another run, it comes from ``signoff run
signoff/shoal_front.toml -j 8`` on commit c16d849, the run of the README's
results table, at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C,
resistors and capacitors at their worst-case edge) and ff_hot (1.32 V, 70 C,
best-case edge). The six drawn blocks (the OTA, the feedback transconductor,
the capacitor array, the trim divider, the series switch and the reset
switch) are simulated from their extracted layouts, every other block from
its schematic. Whole-channel figures run every analog block at transistor
level with the synthesised sequencer in Icarus and its last-stage cells on
transistors. Model figures come from the Python model with parameters from
block runs at the same corner. The crossings of the ranges (slow and cold at
1.32 V, fast and hot at 1.08 V, devices against passives) are in the table
of the crossings (doc/crossings.rst), from an earlier circuit (see Not
verified).

Block diagram
-------------

::

   PAD --[pad_guard]--[esd_in]-- IN --S_ser--+-- TOP ==C1== X --(-)[ota]-- OUTP --[buffer]--[mux_tg]-- OUT
          |                                  dummies      |  ==CF==   |                          (bus, 3 pF)
        GUARD, held at REF, to the kit's analog pad cell in the pad ring
                                                          +--S_rst----+
                                                          +--[fb_gm]--+   tail from [trim_div] <- TRIM[4:0]
   REF = 0.35 V: a mirrored current into rppd, filtered and buffered --> ota (+), fb_gm (-), tissue node, GUARD
   IBIAS --> [bias] --> ota, buffer, pad_guard, trim_div unit current (x100 while FAST), REF
   CLK, STIM, RST_N --> [blank_seq] --> SER, SER_B, RST, RST_B, FAST          SEL --> mux_tg

The preamplifier integrates the current of C1 onto CF, so its midband gain is
C1/CF. The feedback transconductor (fb_gm) senses OUTP against REF and feeds
X, which sets the high-pass corner at gm_f/(2 pi CF). Its tail comes from a
five-bit current divider, (25 + TRIM) steps of IUNIT/800, so the corner rises
by about 3 % a code.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - PAD
     - in
     - REF +- 150 mV
     - electrode; the kit's analog pad cell reaches it through the pad guard
   * - REF
     - out
     - 0.35 V at tt
     - channel reference, referred to VSS; the electrode's tissue node sits here
   * - OUT
     - out
     - 0.58 to 0.79 V
     - buffered output onto the shared bus (3 pF)
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
     - shared with the stimulator logic
   * - GUARD
     - inout
     - REF within a few mV
     - joins the pad pin of the kit's sg13g2_IOPadAnalog, which you place in the pad ring
   * - IBIAS
     - in
     - 1 uA, about 0.33 V
     - bias current into a diode-connected sg13_lv_nmos; must be present
       before RST_N rises
   * - CLK
     - in
     - 100 kHz
     - sequencer clock
   * - STIM
     - in
     - level
     - high while the stimulator drives; asynchronous
   * - RST_N
     - in
     - active low
     - power-on reset; rises only once IBIAS is present, and is asserted
       again if the bias is interrupted
   * - SEL
     - in
     - level
     - connects OUT to the bus
   * - TRIM[4:0]
     - in
     - static
     - high-pass trim code, 0 to 31

Operation
---------

After RST_N rises, INIT holds S_rst closed for 512 clocks with FAST high for
the first 32, which bypasses the reference filter and boosts the divider's
unit current so that REF and the picoamp nodes settle within 0.1 ms. In
RECORD, S_ser connects the pad to C1 and S_rst is open. A rising STIM opens
S_ser at once and closes S_rst (BLANK), so TOP holds the charge of C1 and the
output stays at its baseline during the pulse. RECONNECT closes S_ser while
CF is still shorted, so the pad's change during the pulse is absorbed into C1
and not amplified.

IBIAS must be present before RST_N rises; if the bias is interrupted, assert
RST_N again. The reference filter is bypassed only while FAST is high, in the
first 32 clocks of INIT. A bias that arrives after FAST has fallen brings the
reference generator up, but the filtered REF then charges only through the
subthreshold filter, whose pole lies below 6 Hz (a time constant above
25 ms, against INIT's 5.1 ms), so the OTA's reference, the tissue node and
GUARD stay off their levels and the channel does not record.

Sequencer
---------

.. list-table::
   :header-rows: 1

   * - State
     - S_ser
     - S_rst
     - Entered
     - Left
   * - INIT
     - closed
     - closed
     - RST_N low
     - 512 clocks after RST_N rises; FAST is high until the 32nd
   * - RECORD
     - closed
     - open
     - end of INIT or RECONNECT
     - STIM rises
   * - BLANK
     - open
     - closed
     - STIM rises, without a clock
     - 7 clock edges after STIM falls
   * - RECONNECT
     - closed
     - closed
     - end of BLANK
     - 2 clock edges later

A STIM pulse during INIT opens S_ser for its guard time while S_rst stays
closed and INIT keeps counting. A stopped clock leaves the channel blanked.

Performance
-----------

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - gain at 1 kHz, preamplifier (dB)
     - 34.03
     - 34.04
     - 34.00
     - 32.5 to 34.3
   * - gain at 1 kHz, tissue to bus, whole channel (dB)
     - 33.29
     - 33.24
     - 33.32
     - 31.0 to 34.3
   * - input-referred noise, 100 Hz to 5 kHz (uVrms)
     - 4.30
     - 3.98
     - 4.88
     - 6.0 (4.5 stretch)
   * - supply rejection, worst 100 Hz to 5 kHz, with a 50 Ohm source at the pad; lower with the electrode attached (dB)
     - 61.89
     - 62.17
     - 60.86
     - 40
   * - supply rejection at 100 kHz, with a 50 Ohm source at the pad (dB)
     - 36.7
     - 38.0
     - 35.5
     - 30 (stretch)
   * - REF ripple at 5 kHz, relative to the supply's (dB)
     - -50.9
     - -52.2
     - -49.0
     - -
   * - phase margin recording / reset (deg)
     - 88.5 / 53.5
     - 90.0 / 56.8
     - 88.4 / 51.3
     - 60 / 45
   * - phase margin of the guard follower (deg)
     - 87.7
     - 87.6
     - 88.2
     - 60
   * - start-up settling after RST_N (ms)
     - 0.040
     - 0.082
     - 0.027
     - 1.0
   * - recovery 1 ms after blanking (uV at the input)
     - 15.6
     - 15.9
     - 7.3
     - 100 (60 own row)
   * - output excursion after the pulse (mV)
     - 17.9
     - 10.7
     - 30.2
     - 200
   * - OUTP's step at the RECORD edge (mV)
     - 0.03
     - 0.13
     - 0.18
     - -0.5 to 0.5 (own row)
   * - step of the filtered reference when FAST falls (mV)
     - 0.028
     - 0.013
     - 0.046
     - 1.0 (own row)
   * - fixed part of the trim divider (code steps)
     - 24.98
     - 24.98
     - 24.91
     - 24 to 26 (own row)
   * - pad leakage at 70 C (pA)
     - 2.42
     - 2.54
     - 3.38
     - 200
   * - GUARD minus REF at 70 C (mV)
     - -4.44
     - -4.55
     - -4.09
     - -
   * - power (uW)
     - 20.64
     - -
     - -
     - 22

Supply rejection is measured at code 10 with a 50 Ohm source at the pad,
returned to REF. With the electrode attached the pad is no longer held at
REF, and the rejection is lower (see Not verified). The psrr bench takes its
worst over its points at 20 a decade, the last of which below 5 kHz is
4.47 kHz. Rejection still falls with frequency there, and the bench's curve
at 5.02 kHz reads 61.09, 61.55 and 60.01 dB at tt, ss_cold and ff_hot. Over
ten mismatch samples at tt the bench reads 61.78 to 61.96 dB.

The fixed part of the trim divider is a DC sweep of the divider alone from
a 2 nA unit current.

Recovery reads 8.3 to 50.3 uV over ten samples at tt and 1.3 to 49.3 uV over
ten at ff_hot, each at its own trimmed code, against the 60 uV of the own
margin row that keeps 40 uV of the limit for the macro's wiring. The worst
samples are set by the gap of -3.9 and -3.5 mV between OUTP during the reset
and before the pulse, which the offsets of the OTA and the transconductor and
the current into X set; their residual at OUTP is 55 and 59 % of that gap
1 ms later, and the RECORD step adds little. The recovery figure is divided by
the lowest allowed gain (42.2), so it is pessimistic by about 1 dB.

The noise stretch row of 4.5 uVrms is missed at ff_hot, where the OTA's
mirrors, the transconductor and the input pair each add more than at tt
(doc/notes/ota_noise.rst). The midband gain sits 0.02 to 0.06 dB above the
capacitor ratio (33.98 dB). Before the switches were extracted it sat 0.08 dB
above, which the transconductor's current, lagging at 1 kHz, sets; the
present figure was not taken apart. Four fifths of the power is the OTA's
current, which the noise row sets (both in
doc/notes/gain_and_power_margin.rst, from runs of commit 03bb72e).

.. image:: plots/gain.png

.. image:: plots/noise.png

.. image:: plots/psrr.png

High-pass corner and trim
-------------------------

The production trim is a binary search, at 27 C and 1.2 V, for the largest
code whose ratio of the response at 100 Hz to that at 1 kHz is at least
0.7106, the ratio of a first-order high-pass at 100 Hz. The code is then held
over supply and temperature. You run it against the part, and the model
bench runs the same search on the model.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
     - Limit
   * - corner at code 10, untrimmed, at the corner's supply and temperature (Hz)
     - 94.6
     - 88.6
     - 101.9
     -
   * - corner at codes 0, 16, 31, 1.2 V and 27 C (Hz)
     - 66.5, 109.5, 151.2
     - 58.4, 96.2, 133.1
     - 76.3, 125.8, 172.7
     -
   * - trim code found
     - 12
     - 17
     - 7
     - 1 to 30
   * - corner after trim, at the corner's supply and temperature (Hz)
     - 99.0
     - 106.6
     - 94.5
     - 75 to 125

Over twenty mismatch samples at tt, the search finds codes 10 to 13 and the
trimmed corner lies between 96.2 and 99.2 Hz. Code 12 at tt sits on a knife
edge: its ratio lies within 0.002 of the target, and the operating point of
the reference filter's TOhm node moves the ratio by about 0.3 %, so a run
from other hints can find code 11 (doc/notes/convergence.rst).

.. image:: plots/hp_corner.png

The model's trim yield (Trim yield of the model, doc/trim_yield.rst) draws
10000 parts at each process corner with the mismatch of 19 transistor
samples, trims each at 27 C and 1.2 V and holds it at 0 and 70 C and at
1.08 and 1.32 V. In its run (``make trim-yield`` on commit ee7e382, an
earlier circuit; see Not verified) every part passed at every corner: codes
9 to 14 at tt, 14 to 20 at ss and 5 to 9 at ff, and held corners from 81.1
to 115.2 Hz. Sample 5's block run found no operating point at 0 C and 1.32 V
and is listed there.

Model
-----

The Python model (Channel model, doc/model.rst) solves X and OUTP with
parameters from block runs at the corner. The model bench trims the model and
the transistors side by side and compares their trimmed corners, and it
prints the model's gain, noise and supply rejection beside the transistors'
at the transistors' code. Both noise columns use a 50 Ohm source, and the
model's noise with the bench electrode is given for the noise bench's row.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - trimmed corner, model / transistors (Hz)
     - 97.5 / 99.0
     - 107.1 / 106.6
     - 90.7 / 94.5
   * - difference (limit 10 %)
     - 1.54 %
     - 0.44 %
     - 4.08 %
   * - code, model / transistors
     - 11 / 12
     - 17 / 17
     - 6 / 7
   * - gain at 1 kHz, model / transistors (dB)
     - 34.12 / 34.03
     - 34.14 / 34.06
     - 34.07 / 34.02
   * - noise with 50 Ohm, model / transistors (uVrms)
     - 3.92 / 3.89
     - 3.74 / 3.71
     - 4.40 / 4.37
   * - noise with the electrode, model / noise bench (uVrms)
     - 4.35 / 4.30
     - 4.17 / 3.98
     - 4.82 / 4.88
   * - supply rejection with a 50 Ohm source, model / transistors (dB)
     - 63.1 / 61.1
     - 63.6 / 61.4
     - 61.7 / 59.8

By source, the model's noise at ff_hot is 3.72 uVrms from the OTA, 2.42 from
the transconductor, 1.75 from the electrode, 0.63 from REF and 0.30 from the
series resistance of the pad protection and S_ser. At tt and ff_hot the
model finds a code one below the transistors', at ss_cold the same code. Its
agreement at ff_hot read 1.65 % before the switches and the divider were
simulated from their extraction and the reset switch changed; the cause of
the move to 4.08 % was not looked into. The model's agreement over mismatch samples was last taken
before those changes and is not given here. The transistors' supply
rejection in this table is the model bench's, on the trim bench's circuit at
the transistors' code, with 5 kHz among its points; the performance table's
is the psrr bench's.


Recovery
--------

The plot shows OUTP at ff_hot around one biphasic pulse, less its level
before the pulse, at the code that the trim search finds for that corner.
The short spikes at the pulse's edges and at the start and end of RECONNECT
stay within 30.2 mV, against the 200 mV that the specification allows, and
1 ms after blanking OUTP is 0.31 mV from its earlier level (7.3 uV at the
input). When S_rst opens at the end of RECONNECT, OUTP moves by 0.18 mV.

.. image:: plots/recovery.png

Pad protection
--------------

The kit's analog pad cell (sg13g2_IOPadAnalog) is the primary protection. It
is a pad-ring cell of 80 by 180 um, so the macro ends at PAD and GUARD: you
place the pad cell in the pad ring on IOVDD and VSS and join its pad pin to
GUARD, and the electrode's bond pad to PAD. The pad cell leaks up to 1.3 nA
at 70 C, so it is not placed on PAD. GUARD is held at REF by a small
follower in the macro, and two anti-parallel P+/n-well junctions of 200 um2
each join PAD to GUARD. At DC the junctions see only the electrode's offset
and the follower's, a few tens of millivolts, and the follower supplies the
pad cell's current. A sixteen-channel array needs one pad cell, since every
GUARD sits at REF. The series resistor and clamps of esd_in protect the
input switches behind PAD. Every bench places the pad cell on GUARD with
IOVDD at 3.3 V, as the application circuit.

ESD robustness is not simulated. A positive zap on PAD is carried by the
junction from PAD to GUARD and then by the pad cell's diode and clamps to
IOVDD. A negative zap is carried from VSS by the pad cell's DCNDiode to
GUARD and then by the junction from GUARD to PAD. The n-well of that second
junction is PAD, and its junction to the substrate is not modelled by the
kit, so its reverse current is not in the leakage figures.

Layout
------

The OTA, the feedback transconductor, the capacitor array, the trim divider,
the series switch and the reset switch are drawn from the kit's PCells, each
by a short script of its own in layout/, and each passes DRC and LVS in its
own configuration (signoff/ota.toml, fb_gm.toml, cap_array.toml,
trim_div.toml, ser_sw.toml, rst_sw.toml). The channel's benches simulate all
six from their extraction.

Every part of N+Activ outside NWell lies within 20 um of a substrate tie
(LU.b), which ``make latchup`` checks part by part on the drawn layouts; the
kit's deck passes a whole diffusion once any part of it is that near. The
NMOS mirror units of the OTA (80 um wide) and of the feedback transconductor
(40.68 um long) have a tie column in each gap of their rows, beside their
whole length. On the present layouts ``make latchup`` reads a worst
distance of 16.50 um in the OTA (the top of its cascodes), 4.28 um in fb_gm,
12.00 um in ser_sw and rst_sw and 1.60 um in trim_div; cap_array has no
N+Activ.

The trim divider places all 57 of its 4/10 um units in one array of three
rows, with a dummy at each end of every row. Each leg's two units sit
point-symmetric about the centre unit, so every binary leg of both ladders has
its centroid there. Its own row holds ITAIL at 0.8 V and sweeps the code from
0 to 31 on the extraction:

.. list-table::
   :header-rows: 1

   * - Corner
     - Fixed part (code steps)
     - Least step (% of mean step)
   * - tt
     - 24.97
     - 92.1
   * - ss_cold
     - 24.97
     - 92.1
   * - ff_hot
     - 24.90
     - 72.2

The series switch (26.7 by 14.9 um) is one diffusion row of 30 fingers of
10/0.45 um, S_ser's 20 beside its dummy's 10, all gates contacted below the
row. TOP is joined on a wide Metal1 strap above the row and leaves at the
right edge, towards the capacitor array, while IN, SER, SER_B and the
substrate tie stay at the left and bottom. Its own rows on the extraction
(``signoff run signoff/ser_sw.toml``) are the on-resistance with 10 mV across
S_ser about 0.33 V, the pad's level at ss_cold where REF sits at 0.38 V and
the electrode holds the pad 50 mV below it, and the current out of TOP held at
0.3 V with IN at 0.33 V:

.. list-table::
   :header-rows: 1

   * - Corner
     - On-resistance (Ohm)
     - TOP leakage (pA)
   * - tt
     - 94
     - 0.08
   * - ss_cold
     - 1385
     - 0.03
   * - ff_hot
     - 41
     - 0.36

With the pad at REF, as the AC benches' low-impedance source holds it, the
on-resistance at ss_cold is 2.6 kOhm, which only adds a pole near 3 MHz with
C1.

The reset switch (115.5 by 59.2 um) holds S_rst with its X-side dummy on one
side and its OUTP-side dummy on the other, in one diffusion row at the left
edge, where X and OUTP leave towards the array and the OTA. S_rst's gate line
(RSTG) runs on Metal3 between the gate lines of the two dummies, 0.75 um from
each, so that it couples the same 4.5 fF to both. The dummies' drivers, the
transmission gate in front of S_rst's gate and the sample switch of VQ with
its delay sit in a row at the top right, the 5 pF hold capacitor of VQ fills
the middle and the 16 um delay capacitor sits at the bottom right, away from
X. On the extraction
(``signoff run signoff/rst_sw.toml``) X takes 1.02 fF of wiring to VSS,
1.30 fF to S_rst's gate and 1.22 fF to the X-side dummy's gate, which roughly
cancel at the edge, and 3.66 fF to OUTP from S_rst's own metal columns, which
adds about 0.9 % to CF; no net of the cell is left floating. Its own row is
VQ's step at the RECORD edge, with X and OUTP held at 0.35 V and RST and
RST_B driven by 0.3 ns edges: 0.39, 0.31 and 0.41 mV at tt, ss_cold and
ff_hot, against 1 mV.

.. image:: ota.png

.. image:: fb_gm.png

.. image:: cap_array.png

.. image:: trim_div.png

.. image:: ser_sw.png

.. image:: rst_sw.png

Not verified
------------

- ESD robustness is not simulated (see Pad protection).
- The channel at transistor level with the kit's logic cells: the whole
  channel runs the synthesised sequencer in Icarus, and the kit's cells at
  transistor level only as the netlist's last-stage cells on the switch
  lines, with an inverter in place of the blanking latch's output stage.
  The sequencer's timing comes from the stock flow instead.
- Noise is from .noise, which has no periodic analysis, so the noise of the
  clocked sequencer and of switch charge is not included.
- Supply rejection with the electrode on the pad: the psrr bench drives the
  pad from a 50 Ohm source, and no bench measures it with the electrode.
- A bias current that arrives after RST_N has risen: the channel's benches
  apply IBIAS from the start, and none runs a late bias.
- Mismatch is drawn at tt (and at ff_hot for recovery). At ss_cold, two of
  ten supply-rejection samples found no operating point in a one-off run
  (design review, S-10).
- The crossings were last run on commit 41eb094, before the reset dummy's
  sampled drive and the extraction of the switches and the divider. The
  recovery, function and power benches were never run at the crossings.
- The model's trim yield was last run on commit ee7e382, before the same
  changes.
- The channel's benches simulate the six drawn blocks (ota, fb_gm,
  cap_array, trim_div, ser_sw and rst_sw) from their extraction. The
  layouts of pad_guard, esd_in, bias, buffer and mux_tg are not drawn; those
  blocks are simulated from their schematics with estimated wire loads, and
  the wiring between the blocks waits for the macro's assembly.
- A run of the channel with every block from its schematic was not repeated
  for the present circuit.

The sequencer's Icarus bench reports no failure and no unknown output after
reset, and the stock flow on the kit's platform routes it with 9997.9 ns of
setup slack, 0.098 ns of hold slack and no violation.
