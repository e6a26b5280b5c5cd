shoal-front datasheet
=====================

shoal-front amplifies the signal of one platinum microelectrode by C1/CF = 50
(34 dB) over 100 Hz to 5 kHz and drives it onto a shared 3 pF sampling bus.
You trim the high-pass corner with TRIM[4:0] once in production, and the
sequencer blanks the input around each stimulation pulse without a clock
edge being needed to start blanking.

Every figure below comes from ``signoff run signoff/shoal_front.toml -j 8``
on commit 5727e77, at the corners tt (1.2 V, 27 C), ss_cold (1.08 V, 0 C,
resistors and capacitors at their worst-case edge) and ff_hot (1.32 V, 70 C,
best-case edge). The OTA, the feedback transconductor and the capacitor array
are simulated from their extracted layouts, every other block from its
schematic. Whole-channel figures run every analog block at transistor level
with the synthesised sequencer in Icarus. The crossings of the ranges (slow
and cold at 1.32 V, fast and hot at 1.08 V, devices against passives) are in
the table of the crossings (doc/crossings.rst).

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
   * - IOVDD
     - supply
     - 3.3 V
     - I/O supply of the pad ring, for the pad cell's clamps only
   * - IBIAS
     - in
     - 1 uA, about 0.33 V
     - bias current into a diode-connected sg13_lv_nmos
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
     - power-on reset
   * - SEL
     - in
     - level
     - connects OUT to the bus
   * - TRIM[4:0]
     - in
     - static
     - high-pass trim code, 0 to 31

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
     - 34.06
     - 34.07
     - 34.03
     - 32.5 to 34.3
   * - gain at 1 kHz, tissue to bus, whole channel (dB)
     - 33.33
     - 33.28
     - 33.36
     - 31.0 to 34.3
   * - input-referred noise, 100 Hz to 5 kHz (uVrms)
     - 4.30
     - 3.98
     - 4.87
     - 6.0 (4.5 stretch)
   * - supply rejection, worst 100 Hz to 5 kHz (dB)
     - 49.80
     - 56.15
     - 47.97
     - 40
   * - supply rejection at 100 kHz (dB)
     - 36.3
     - 37.9
     - 35.0
     - 30 (stretch)
   * - REF ripple at 5 kHz, relative to the supply's (dB)
     - -50.6
     - -52.0
     - -48.8
     -
   * - phase margin recording / reset (deg)
     - 88.5 / 53.4
     - 90.0 / 56.8
     - 88.4 / 51.2
     - 60 / 45
   * - high-pass corner at code 10, untrimmed (Hz)
     - 93.7
     - 88.4
     - 101.2
     -
   * - trim code found / corner after trim (Hz)
     - 11 / 96.5
     - 17 / 106.0
     - 7 / 93.9
     - 1 to 30 / 75 to 125
   * - corner at codes 0, 16, 31, 1.2 V and 27 C (Hz)
     - 66.6, 109.3, 150.6
     - 58.5, 96.1, 132.6
     - 76.3, 125, 172
     -
   * - start-up settling after RST_N (ms)
     - 0.040
     - 0.081
     - 0.027
     - 1.0
   * - recovery 1 ms after blanking (uV at the input)
     - 16.3
     - 11.2
     - 34.9
     - 100
   * - output excursion after the pulse (mV)
     - 16.4
     - 9.6
     - 27.6
     - 200
   * - pad leakage at 70 C, with the pad cell on the guard (pA)
     - 2.36
     - 2.57
     - 3.32
     - 200
   * - GUARD minus REF at 70 C (mV)
     - -4.44
     - -4.55
     - -4.09
     -
   * - phase margin of the guard follower (deg)
     - 87.7
     - 87.6
     - 88.2
     - 60
   * - power (uW)
     - 20.64
     -
     -
     - 22

The recovery figure is divided by the lowest allowed gain (42.2), so it is
pessimistic by about 1 dB. The trim code is found at 1.2 V and 27 C on each
corner's process and passives, and the corner after trim is measured at the
corner's own supply and temperature.

Over ten mismatch samples at tt, supply rejection is 49.75 to 49.87 dB.
Recovery reads 1.2 to 33.1 uV over ten samples at tt and 14.0 to 51.3 uV
over ten at ff_hot, each at its own trimmed code. Over twenty trim samples at
tt the untrimmed corner spreads from 89.1 to 96.9 Hz at code 10, and after
trim every sample lies between 96.4 and 99.1 Hz with codes 10 to 13.

The pad leakage, the guard offset and the power come from ``signoff sim
signoff/shoal_front.toml BENCH --corner C -j 1`` on commit 67f4526, after the
pad guard was added (BENCH is leak or power), and the guard's margin from
``stab`` on commit 012b7c3. Rerun on commit 67f4526, the gain at tt, the
noise and supply rejection at tt and ff_hot and the recording margins move
by at most 0.01 dB, 0.01 uVrms and 0.1 deg, and the reset margins read 53.7,
57.0 and 51.3 deg at tt, ss_cold and ff_hot. With the
guard, recovery at ff_hot reads 32.3 uV and the excursion 27.4 mV, and over
ten mismatch samples 5.8 to 49.7 uV and 25.6 to 29.2 mV (``signoff sim
signoff/shoal_front.toml recovery --corner ff_hot -j 1`` on commit 67f4526).

Pad protection
--------------

The kit's analog pad cell (sg13g2_IOPadAnalog) is the primary protection. It
leaks up to 1.3 nA at 70 C, so it is not placed on PAD. It sits on GUARD, a
node inside the macro that a small follower holds at REF, and two
anti-parallel P+/n-well junctions of 200 um2 each join PAD to GUARD. At DC
the junctions see only the electrode's offset and the follower's, a few tens
of millivolts, and the follower supplies the pad cell's current. The series
resistor and clamps of esd_in protect the input switches behind PAD. You
connect IOVDD to the 3.3 V supply of the pad ring.

ESD robustness is not simulated. A positive zap on PAD is carried by the
junction from PAD to GUARD and then by the pad cell's diode and clamps to
IOVDD. A negative zap is carried from VSS by the pad cell's DCNDiode to
GUARD and then by the junction from GUARD to PAD. The n-well of that second
junction is PAD, and its junction to the substrate is not modelled by the
kit, so its reverse current is not in the leakage figures.

The sequencer's Icarus bench reports no failure and no unknown output after
reset, and the stock flow on the kit's platform routes it with 9997.9 ns of
setup slack, 0.098 ns of hold slack and no violation.
