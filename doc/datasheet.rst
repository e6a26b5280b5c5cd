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
     - electrode, through the kit's analog pad cell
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
   * - pad leakage at 70 C, with the pad cell (pA)
     - 226
     - 396
     - 1249
     - 200
   * - power (uW)
     - 20.4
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

Pad leakage misses its limit at every corner: the kit's analog pad cell
alone leaks about 216 pA at tt and 70 C, and the guard that the plan puts
between the pad and the electrode is not built yet. The row stands in the
pending list.

The sequencer's Icarus bench reports no failure and no unknown output after
reset, and the stock flow on the kit's platform routes it with 9997.9 ns of
setup slack, 0.098 ns of hold slack and no violation.
